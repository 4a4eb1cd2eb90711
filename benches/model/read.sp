read: the column's HCG reads through the bench's photodiode model, dark and 5 ke- in both orders
* The rows, their phases, packets and the photodiode's restore come from read_stimulus.spice,
* which the model bench writes from its row table. The first 0.8 us flushes the photodiode.
.include circuit.spice
.include read_stimulus.spice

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
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
Cnextr outr 0 1p
Cnexts outs 0 1p

* tolerances of the cg bench
.option method=gear reltol=1e-3
* The sampled nodes float while their switches are open, so the operating point starts them at VCM.
.ic v(xcol.xcore.vg)=0.95 v(xcol.xcore.vp)=0.95 v(outr)=0.95 v(outs)=0.95
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcol.col) v(xcol.dcg) v(vdda) v(outr) v(outs) v(xpd.ne) v(xpd.gathered)
tran 1n $&t_stop 0 10n
wrdata read_wave.txt v(xcol.col) v(xcol.dcg) v(vdda) v(outr) v(outs) v(xpd.ne) v(xpd.gathered)
.endc
.end
