cg: conversion gain of the pixel at the column line in each mode, and the LCG/HCG gain ratio
* Definition (specification, "Definitions that every bench keeps"): conversion gain is volts at the
* column line per electron moved onto fd, from the column's reset and signal levels at the SHR and
* SHS instants. Here CG = [(V_COL(SHR) - V_COL(SHS)) at 5 ke- minus the same at 0 e-] / 5000 e-,
* in each mode; gain_ratio = hcg / lcg (rows hcg_conversion_gain and gain_ratio).
* Circuit: the pixel, the photodiode model, the column load (gate from a 5 uA diode-connected hv
* NMOS w=5u l=4u, as in the bias block), the column line's 2 pF for the other rows and the CDS
* input Cs (4 x 250 fF cap_cmim to an ideal 0.95 V VCM). Phases are ideal sources at the corner's
* rails: RS, RST_N and DCG swing 0 to VDDA, TX 0 to VRST = 2.5 V (design review R5).
* Rows of 80 cycles of 100 ns (architecture, row timing), each starting at T = 0.8 us + 8 us * r:
*   c0 rs up, rst_n down | c1 dcg <- mode | c2-c7 packet into the photodiode (TX low, fd held)
*   c10 rst_n up | c39 SHR instant | c40 tx up | c50 tx down | c70 SHS instant
*   c71 rst_n down, c72 tx up, c76 tx down, c77 rst_n up: flush | c78 rs down
* The first 0.8 us is the previous row's flush, so the photodiode starts its first row empty.
* Rows: r0 HCG 0 e-, r1 HCG 5 ke-, r2 LCG 0 e-, r3 LCG 5 ke-.
* Figures (computed by the post script benches/post/cg.py from the deck's cg_wave.txt):
*   hcg_uv_per_e, lcg_uv_per_e, gain_ratio; col_dark_v, the column line at the SHR instant of the
*   dark HCG row; fd_tx_hcg_v, fd at the end of TX high in the 5 ke- HCG row (it must stay 0.2 V
*   above the TX channel, R5). Each row's mode is read from the DCG line at its SHR instant.
* The transfer gate's sub-threshold emission from the empty photodiode (pd_model bench) makes a
* 5 ke- row read about 30 e- less than the dark row before it: CG here is about 0.6 % low.
.include $ROOT/benches/lib/pd_model.spice
.param vrst = 2.5
.param q_e = 1.602176634e-19
* packet current: 5000 e- over an equal-area trapezoid of 500 ns (10 ns edges)
.param i_pkt = '5000*q_e/500n'

Vdda vdda 0 {vdd}
Vrst vrst 0 {vrst}
Vvcm vcm 0 0.95
Ibias vdda vbn_load 5u
* load reference: the bias block's diode-connected NMOS (mirror 6:5 by width into col_load)
XMREF vbn_load vbn_load 0 0 sg13_hv_nmos w=5.0u l=4.0u ng=1

* phases: one row (0.8 us to 8.8 us) repeated from 0.8 us; 5 ns edges
Vrs rs 0 pwl(0 0 0.8u 0 0.805u {vdd} 8.6u {vdd} 8.605u 0 8.8u 0) r=0.8u
Vrstn rst_n 0 pwl(0 0 0.5u 0 0.505u {vdd} 0.8u {vdd} 0.805u 0 1.8u 0 1.805u {vdd}
+ 7.9u {vdd} 7.905u 0 8.5u 0 8.505u {vdd} 8.8u {vdd}) r=0.8u
Vtx tx 0 pwl(0 0 0.05u 0 0.055u {vrst} 0.4u {vrst} 0.405u 0 0.8u 0 4.8u 0 4.805u {vrst} 5.8u {vrst}
+ 5.805u 0 8.0u 0 8.005u {vrst} 8.4u {vrst} 8.405u 0 8.8u 0) r=0.8u
* mode: HCG (DCG at VDDA, the DCG channel empty) for rows 0-1, LCG (DCG at 0) from row 2's c1
Vdcg dcg 0 pwl(0 {vdd} 16.9u {vdd} 16.905u 0)
* packets: 5 ke- in rows 1 and 3, at c2-c7 (TX low)
Iq 0 qin pwl(0 0 9.0u 0 9.01u {i_pkt} 9.5u {i_pkt} 9.51u 0
+ 25.0u 0 25.01u {i_pkt} 25.5u {i_pkt} 25.51u 0)

Xpd pd 0 qin pd_model
Xpix vdda 0 vrst pd tx rst_n dcg rs col pixel
Xload col vbn_load 0 col_load
Ccol col 0 2p
* Cs: four separate 250 fF units (each its own mismatch draw), 1.5 fF/um2: 12.91 um square
XCS1 col vcm cap_cmim w=12.91u l=12.91u
XCS2 col vcm cap_cmim w=12.91u l=12.91u
XCS3 col vcm cap_cmim w=12.91u l=12.91u
XCS4 col vcm cap_cmim w=12.91u l=12.91u

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* the column line at each SHR and SHS instant, fd at the end of TX high, and the DCG line and VDDA
* from which the post tells each row's mode; the post fails on a run that ends early
save v(col) v(xpix.fd) v(dcg) v(vdda)
tran 0.5n 31.9u 0 2n
wrdata cg_wave.txt v(col) v(xpix.fd) v(dcg) v(vdda)
.endc
.end
