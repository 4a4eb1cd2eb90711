cg: conversion gain at the column line in each mode, through the column's own drivers
* rows from 0.8 us: HCG 0, HCG 5 ke-, LCG 0, LCG 5 ke-
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.param q_e = 1.602176634e-19
* 5 ke- in 500 ns
.param i_pkt = '5000*q_e/500n'

* The 2.5 V reference reaches the column through 50 Ohm, a reference buffer with its pad and bond
* wire at the row's frequencies.

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.5
RREF vref vrst 50
IBIAS vdda ibias 5u

* phases at VDDD, one row repeated
Vrs rs_s 0 pwl(0 0 0.8u 0 0.801u {vddd} 8.6u {vddd} 8.601u 0 8.8u 0) r=0.8u
Vrstn rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vddd} 0.8u {vddd} 0.801u 0 1.8u 0 1.801u {vddd}
+ 7.9u {vddd} 7.901u 0 8.5u 0 8.501u {vddd} 8.8u {vddd}) r=0.8u
Vtx tx_s 0 pwl(0 0 0.05u 0 0.051u {vddd} 0.4u {vddd} 0.401u 0 0.8u 0 4.8u 0 4.801u {vddd} 5.8u {vddd}
+ 5.801u 0 8.0u 0 8.001u {vddd} 8.4u {vddd} 8.401u 0 8.8u 0) r=0.8u
Vaz az_s 0 pwl(0 0 0.8u 0 0.801u {vddd} 2.7u {vddd} 2.701u 0 8.8u 0) r=0.8u
Vshr shr_s 0 pwl(0 0 0.8u 0 2.8u 0 2.801u {vddd} 4.7u {vddd} 4.701u 0 8.8u 0) r=0.8u
Vshs shs_s 0 pwl(0 0 0.8u 0 4.8u 0 4.801u {vddd} 7.8u {vddd} 7.801u 0 8.8u 0) r=0.8u
* HCG rows 0-1, LCG rows 2-3
Vdcg dcg_s 0 pwl(0 {vddd} 16.9u {vddd} 16.901u 0)
* 1 kOhm source impedance
Rrs rs_s rs_in 1k
Rrstn rst_n_s rst_n_in 1k
Rtx tx_s tx_in 1k
Raz az_s az_in 1k
Rshr shr_s shr_in 1k
Rshs shs_s shs_in 1k
Rdcg dcg_s dcg_in 1k

* photodiode emptied in cycle 71
Vrestore restore 0 pwl(0 0 0.8u 0 7.92u 0 7.925u 1 7.975u 1 7.98u 0 8.8u 0) r=0.8u

* 5 ke- in rows 1 and 3
Iq 0 qin pwl(0 0 9.0u 0 9.01u {i_pkt} 9.5u {i_pkt} 9.51u 0
+ 25.0u 0 25.01u {i_pkt} 25.5u {i_pkt} 25.51u 0)

* photodiode, column, next stage
Xpd pd 0 qin restore pd_model
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
Cnextr outr 0 1p
Cnexts outs 0 1p

* At reltol 1e-3 a mismatch sample stopped with 'timestep too small' in the bias block's pnp.
.option method=gear reltol=1e-4
* The sampled nodes float while their switches are open, so the operating point starts them at VCM.
.ic v(xcol.xcore.vg)=0.95 v(xcol.xcore.vp)=0.95 v(outr)=0.95 v(outs)=0.95
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xcol.col) v(xcol.xcore.fd) v(xcol.dcg) v(vdda) v(xpd.ne) v(xpd.gathered)
tran 1n 31.9u 0 10n
wrdata cg_wave.txt v(xcol.col) v(xcol.xcore.fd) v(xcol.dcg) v(vdda) v(xpd.ne) v(xpd.gathered)
.endc
.end
