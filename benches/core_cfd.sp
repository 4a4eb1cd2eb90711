core_cfd: floating-diffusion capacitance of the drawn core in HCG
.include $ROOT/cells/bias.spice
.param vrst = 2.5

* supplies; the bias block's 5 uA reference diode also biases the column load
Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Ibias vdda ibias 5u
Xbias vdda 0 ibias vbn_load vbn vbnc vbp vbpc vcm bias

* pixel in HCG: row selected, reset and transfer gate off, photodiode at its 0.8 V pin
Vrs rs 0 {vdd}
Vrstn rst_n 0 {vdd}
Vtx tx 0 0
Vdcg dcg 0 {vdd}
Vpd pd 0 0.8

* CDS amplifier held in its reset phase with both hold gates on
Vaz az 0 {vdd}
Vazn az_n 0 0
Vshr shr 0 {vdd}
Vshrn shr_n 0 0
Vshs shs 0 {vdd}
Vshsn shs_n 0 0

Xcore vdda 0 vrst pd tx rst_n dcg rs col vbn_load vcm vbp vbn vbnc vbpc az az_n shr shr_n shs shs_n
+ outr outs core

* fd held at the reset level through 10 TOhm, some 250 times its reactance at 1 kHz; 1 A into it
Ranchor xcore.fd fdref 1e13
Vfdref fdref 0 {vrst}
Iac 0 xcore.fd dc 0 ac 1

* A second core for Cs and Cf, its vg held at VCM, vo held at VCM and COL at 1.6 V, the amplifier
* reset open and both hold gates on. A volt on COL drives Cs into vg's source, then one on vo Cf.
Xcap vdda 0 vrst pd tx rst_n dcg rs col2 vbn_load vcm vbp vbn vbnc vbpc 0 vdda vdda 0 vdda 0
+ outr2 outs2 core
Rcapanchor xcap.fd fdref 1e13
Rvp xcap.vp vcm 1e12
Vcol2 col2 0 dc 1.6 ac 0
Evg xcap.vg vgs vcm 0 1
Vvg vgs 0 dc 0 ac 0
Evo xcap.vo vos vcm 0 1
Vvo vos 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
ac dec 1 1k 10k
let fd_im = imag(v(xcore.fd))
wrdata core_cfd.txt fd_im

* The current that vg's source takes in is negated, as a source's own node would give it.
alter @iac[acmag] = 0
alter @vcol2[acmag] = 1
ac dec 1 1k 10k
let cs_im = -imag(i(vvg))
wrdata core_cs.txt cs_im
alter @vcol2[acmag] = 0
alter @vvo[acmag] = 1
ac dec 1 1k 10k
let cf_im = -imag(i(vvg))
wrdata core_cf.txt cf_im
.endc
.end
