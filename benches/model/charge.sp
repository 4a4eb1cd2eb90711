charge: the column's reads of charges taken off fd by an ideal current, with the row's timing
* In the packet rows a current takes exactly N q off fd while TX is high, so that fd's
* charge-to-voltage includes the transfer gate's channel, as in a transfer. The step row takes its
* charge after TX has fallen, for the amplifier's settling. Rows, phases and currents come from
* charge_stimulus.spice, which the model bench writes from its row table.
.include circuit.spice
.include charge_stimulus.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* reference buffer and bond wire, as in the cg bench
VREF vref 0 2.5
RREF vref vrst 50
IBIAS vdda ibias 5u

* phases through 1 kOhm
Rrs rs_s rs_in 1k
Rrstn rst_n_s rst_n_in 1k
Rtx tx_s tx_in 1k
Raz az_s az_in 1k
Rshr shr_s shr_in 1k
Rshs shs_s shs_in 1k
Rdcg dcg_s dcg_in 1k

Xpd pd 0 qin restore pd_model
Iq 0 qin 0
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
Cnextr outr 0 1p
Cnexts outs 0 1p

.option method=gear reltol=1e-4
* The sampled nodes float while their switches are open, so the operating point starts them at VCM.
.ic v(xcol.xcore.vg)=0.95 v(xcol.xcore.vp)=0.95 v(outr)=0.95 v(outs)=0.95
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcol.xcore.fd) v(xcol.col) v(xcol.dcg) v(vdda) v(outr) v(outs)
tran 1n $&t_stop 0 5n
wrdata charge_wave.txt v(xcol.xcore.fd) v(xcol.col) v(xcol.dcg) v(vdda) v(outr) v(outs)
.endc
.end
