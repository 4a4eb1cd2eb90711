settle: settling of each CDS sample, HCG 0, 1, 10 ke- and LCG 1, 40 ke-, with long windows
* Rows of 160 cycles from 0.8 us keep the row's order with both windows held 6 us: az 0-18, shr
* 20-78, tx 80-89, shs 80-149, flush 151-157.
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.param q_e = 1.602176634e-19
* packets in 500 ns
.param i_1k = '1000*q_e/500n'
.param i_10k = '10000*q_e/500n'
.param i_40k = '40000*q_e/500n'

* supplies, reference behind 50 Ohm
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.5
RREF vref vrst 50
IBIAS vdda ibias 5u

* phases at VDDD, one row repeated
Vrs rs_s 0 pwl(0 0 0.8u 0 0.801u {vddd} 16.6u {vddd} 16.601u 0 16.8u 0) r=0.8u
Vrstn rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vddd} 0.8u {vddd} 0.801u 0 1.8u 0 1.801u {vddd}
+ 15.9u {vddd} 15.901u 0 16.5u 0 16.501u {vddd} 16.8u {vddd}) r=0.8u
Vtx tx_s 0 pwl(0 0 0.05u 0 0.051u {vddd} 0.4u {vddd} 0.401u 0 0.8u 0 8.8u 0 8.801u {vddd} 9.8u {vddd}
+ 9.801u 0 16.0u 0 16.001u {vddd} 16.4u {vddd} 16.401u 0 16.8u 0) r=0.8u
Vaz az_s 0 pwl(0 0 0.8u 0 0.801u {vddd} 2.7u {vddd} 2.701u 0 16.8u 0) r=0.8u
Vshr shr_s 0 pwl(0 0 0.8u 0 2.8u 0 2.801u {vddd} 8.7u {vddd} 8.701u 0 16.8u 0) r=0.8u
Vshs shs_s 0 pwl(0 0 0.8u 0 8.8u 0 8.801u {vddd} 15.8u {vddd} 15.801u 0 16.8u 0) r=0.8u
* HCG rows 0-2, LCG rows 3-4
Vdcg dcg_s 0 pwl(0 {vddd} 48.9u {vddd} 48.901u 0)
* 1 kOhm source impedance
Rrs rs_s rs_in 1k
Rrstn rst_n_s rst_n_in 1k
Rtx tx_s tx_in 1k
Raz az_s az_in 1k
Rshr shr_s shr_in 1k
Rshs shs_s shs_in 1k
Rdcg dcg_s dcg_in 1k

* photodiode emptied in cycle 151
Vrestore restore 0 pwl(0 0 0.8u 0 15.92u 0 15.925u 1 15.975u 1 15.98u 0 16.8u 0) r=0.8u

* packets: 1, 10, 1, 40 ke- in rows 1-4
Iq 0 qin pwl(0 0 17.0u 0 17.01u {i_1k} 17.5u {i_1k} 17.51u 0
+ 33.0u 0 33.01u {i_10k} 33.5u {i_10k} 33.51u 0
+ 49.0u 0 49.01u {i_1k} 49.5u {i_1k} 49.51u 0
+ 65.0u 0 65.01u {i_40k} 65.5u {i_40k} 65.51u 0)

* photodiode, column, next stage
Xpd pd 0 qin restore pd_model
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
save v(outr) v(outs) v(xcol.xcore.fd)
tran 1n 80.8u 0 2n
wrdata settle_wave.txt v(outr) v(outs) v(xcol.xcore.fd)
.endc
.end
