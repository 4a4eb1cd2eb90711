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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
ac dec 1 1k 10k
let fd_im = imag(v(xcore.fd))
wrdata core_cfd.txt fd_im
.endc
.end
