fd_cap: fd's capacitance against its level in each mode, from a slow ramp down and back up
* A source drives fd, so its current is C dv/dt plus whatever leaks; half the difference of the
* two ramps' currents at one level leaves the capacitance alone.
.include circuit.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.5
RREF vref vrst 50
IBIAS vdda ibias 5u
Von on 0 {vddd}
Voff off 0 0
* photodiode at its empty level, transfer gate off
Vpd pd 0 1.28
* mode at the VDDD level, 1 = HCG; the deck alters it to 0 for LCG
Vdcg dcg_in 0 {vddd}

* row selected, reset open, amplifier reset with both hold gates on
XCOL vdda vddd 0 vrst ibias pd on on dcg_in off on on on outr outs column
Cnr outr 0 1p
Cns outs 0 1p

* 0.4 V/us between 2.9 and 1.1 V
Vfd xcol.xcore.fd 0 pwl(0 2.9 1u 2.9 5.5u 1.1 6.5u 1.1 11u 2.9 12u 2.9)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcol.xcore.fd) i(vfd) v(xcol.dcg) v(vdda)
tran 2n 12u 0 10n
wrdata fd_cap_hcg.txt v(xcol.xcore.fd) i(vfd) v(xcol.dcg) v(vdda)
alter vdcg dc = 0
tran 2n 12u 0 10n
wrdata fd_cap_lcg.txt v(xcol.xcore.fd) i(vfd) v(xcol.dcg) v(vdda)
.endc
.end
