charge: the column's reads of charges taken off fd by an ideal current, with the row's timing
* Rows of 80 cycles from 0.8 us: HCG dark, HCG 4 ke-, LCG dark, LCG 16 ke-, HCG step. In the two
* packet rows the current takes exactly N q off fd while TX is high (cycles 42-47), so that fd's
* charge-to-voltage includes the transfer gate's channel, as in a transfer. The step row takes
* 6 ke- off fd in 20 ns at cycle 52, after TX has fallen, for the amplifier's settling.
* The first 0.8 us flushes the photodiode, which takes no packet.
.include circuit.spice
.param q_e = 1.602176634e-19
* trapezoids with 10 ns edges (5 ns in the step): area = I * (duration - edge)
.param i_hcg = '4000*q_e/490n'
.param i_lcg = '16000*q_e/490n'
.param i_step = '6000*q_e/15n'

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
* mode: HCG in rows 0-1, LCG in rows 2-3, HCG in row 4, each from cycle 1
Vdcg dcg_s 0 pwl(0 {vddd} 16.9u {vddd} 16.901u 0 32.9u 0 32.901u {vddd})
Rrs rs_s rs_in 1k
Rrstn rst_n_s rst_n_in 1k
Rtx tx_s tx_in 1k
Raz az_s az_in 1k
Rshr shr_s shr_in 1k
Rshs shs_s shs_in 1k
Rdcg dcg_s dcg_in 1k

* charges off fd: row 1 and row 3 at cycles 42-47, row 4 at cycle 52
Iref xcol.xcore.fd 0 pwl(0 0 13.0u 0 13.01u {i_hcg} 13.49u {i_hcg} 13.5u 0
+ 29.0u 0 29.01u {i_lcg} 29.49u {i_lcg} 29.5u 0
+ 38.0u 0 38.005u {i_step} 38.015u {i_step} 38.02u 0)

Xpd pd 0 qin 0 pd_model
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
tran 1n 40.8u 0 5n
wrdata charge_wave.txt v(xcol.xcore.fd) v(xcol.col) v(xcol.dcg) v(vdda) v(outr) v(outs)
.endc
.end
