read: the column's HCG reads of 0 and 5 ke- through the bench's photodiode model
* Rows of 80 cycles from 0.8 us: HCG 0, 0, 5 ke-, 5 ke-. Each measured read follows a read of the
* same packet, because the photodiode model's state after a transfer depends on the packet before
* it. The first 0.8 us flushes the photodiode so that the first row starts empty.
.include circuit.spice
.param q_e = 1.602176634e-19
* 5 ke- over an equal-area trapezoid of 500 ns
.param i_pkt = '5000*q_e/500n'

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* reference buffer and bond wire, as in the cg bench
VREF vref 0 2.5
RREF vref vrst 50
IBIAS vdda ibias 5u

* phases at the VDDD level, 1 ns edges, each through 1 kOhm: one row from 0.8 us, repeated
Vrs rs_s 0 pwl(0 0 0.8u 0 0.801u {vddd} 8.6u {vddd} 8.601u 0 8.8u 0) r=0.8u
Vrstn rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vddd} 0.8u {vddd} 0.801u 0 1.8u 0 1.801u {vddd}
+ 7.9u {vddd} 7.901u 0 8.5u 0 8.501u {vddd} 8.8u {vddd}) r=0.8u
Vtx tx_s 0 pwl(0 0 0.05u 0 0.051u {vddd} 0.4u {vddd} 0.401u 0 0.8u 0 4.8u 0 4.801u {vddd} 5.8u {vddd}
+ 5.801u 0 8.0u 0 8.001u {vddd} 8.4u {vddd} 8.401u 0 8.8u 0) r=0.8u
Vaz az_s 0 pwl(0 0 0.8u 0 0.801u {vddd} 2.7u {vddd} 2.701u 0 8.8u 0) r=0.8u
Vshr shr_s 0 pwl(0 0 0.8u 0 2.8u 0 2.801u {vddd} 4.7u {vddd} 4.701u 0 8.8u 0) r=0.8u
Vshs shs_s 0 pwl(0 0 0.8u 0 4.8u 0 4.801u {vddd} 7.8u {vddd} 7.801u 0 8.8u 0) r=0.8u
Vdcg dcg_s 0 {vddd}
Rrs rs_s rs_in 1k
Rrstn rst_n_s rst_n_in 1k
Rtx tx_s tx_in 1k
Raz az_s az_in 1k
Rshr shr_s shr_in 1k
Rshs shs_s shs_in 1k
Rdcg dcg_s dcg_in 1k

* 5 ke- in rows 2 and 3, cycles 2-7
Iq 0 qin pwl(0 0 17.0u 0 17.01u {i_pkt} 17.5u {i_pkt} 17.51u 0
+ 25.0u 0 25.01u {i_pkt} 25.5u {i_pkt} 25.51u 0)

Xpd pd 0 qin 0 pd_model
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
save v(xcol.col) v(xcol.dcg) v(vdda)
tran 1n 32.8u 0 10n
wrdata read_wave.txt v(xcol.col) v(xcol.dcg) v(vdda)
.endc
.end
