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
save v(col) v(xpix.fd)
tran 0.5n 31.9u 0 2n
* SHR at T + 3.9 us, SHS at T + 7.0 us, rows at T = 0.8, 8.8, 16.8, 24.8 us.
* Each figure starts as a sentinel; a meas that fails leaves it there and voids the figures.
let shr0 = 1e30
let shs0 = 1e30
let shr1 = 1e30
let shs1 = 1e30
let shr2 = 1e30
let shs2 = 1e30
let shr3 = 1e30
let shs3 = 1e30
let fdtx1 = 1e30
meas tran shr0 find v(col) at=4.7u
meas tran shs0 find v(col) at=7.8u
meas tran shr1 find v(col) at=12.7u
meas tran shs1 find v(col) at=15.8u
meas tran shr2 find v(col) at=20.7u
meas tran shs2 find v(col) at=23.8u
meas tran shr3 find v(col) at=28.7u
meas tran shs3 find v(col) at=31.8u
* fd at the end of TX high with the HCG packet: it must stay 0.2 V above the TX channel (R5)
meas tran fdtx1 find v(xpix.fd) at=13.79u
let worst = max(abs(vecmax(shr0)), abs(vecmax(shs0)))
let worst = max(worst, max(abs(vecmax(shr1)), abs(vecmax(shs1))))
let worst = max(worst, max(abs(vecmax(shr2)), abs(vecmax(shs2))))
let worst = max(worst, max(abs(vecmax(shr3)), abs(vecmax(shs3))))
if worst > 1e29
  echo "hcg_uv_per_e = none"
  echo "lcg_uv_per_e = none"
  echo "gain_ratio = none"
else
  let hcg_uv_per_e = ((shr1 - shs1) - (shr0 - shs0))/5000*1e6
  let lcg_uv_per_e = ((shr3 - shs3) - (shr2 - shs2))/5000*1e6
  let gain_ratio = hcg_uv_per_e/lcg_uv_per_e
  let col_dark_v = shr0
  print hcg_uv_per_e lcg_uv_per_e gain_ratio col_dark_v
end
if fdtx1 > 1e29
  echo "fd_tx_hcg_v = none"
else
  let fd_tx_hcg_v = fdtx1
  print fd_tx_hcg_v
end
.endc
.end
