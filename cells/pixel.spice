* pixel: five-transistor dual-conversion-gain pixel, all sg13_hv. The transfer gate moves the
* photodiode's packet onto the floating diffusion fd; a PMOS hard reset sets fd to VRST; the DCG
* PMOS, source and drain on fd, adds its inverted channel to fd in LCG; a source follower with a
* row-select switch drives the column line.
* Ports and levels:
*   VDDA   3.3 V (3.0-3.6): source-follower drain, n-wells of the reset and DCG PMOS
*   VSS    0, substrate
*   VRST   2.5 V: reset drain (fd's reset level, about 2.55 V after the reset opens)
*   PD     the pinned photodiode (0.8 V pin; the bench's pd_model): the transfer gate's source
*   TX     0 / VRST (2.5 V high, design review R5): transfer gate
*   RST_N  0 (reset on) / VDDA: reset PMOS gate
*   DCG    VDDA for HCG (DCG channel empty), 0 for LCG (DCG channel inverted)
*   RS     0 / VDDA: row select
*   COL    column line, loaded by col_load (6 uA); 1.3-1.5 V dark
* Budget (architecture, pixel): C_FD(HCG) <= 5.2 fF with wiring, source-follower gain >= 0.80,
* so CG(HCG) >= 24.6 uV/e- at COL; LCG/HCG ratio centred near 3.9 (R1); fd >= 2.05 V while TX is
* high and >= 1.9 V over the LCG range; COL dark level >= 1.2 V at ss_cold.
* Measured on this schematic (dcg_cv and cg benches, tt): C_FD 4.8 fF HCG, 19.0 fF LCG,
* source-follower gain 0.82, CG(HCG) 27.3 uV/e- at COL, ratio 3.97.
.subckt pixel VDDA VSS VRST PD TX RST_N DCG RS COL
* transfer gate: narrowest practical width, near-minimum length (Lmin 0.45 um): its overlap is
* what an empty photodiode keeps emitting through after a transfer (about 30 e- of lag per decade
* of TX-high time at 0.3 um), and it adds its drain side to fd (0.1 fF overlap, 0.1 um2 junction).
* The photodiode is its source: no n+ source diffusion (as, ps near zero), drain as the kit draws it.
XMTX fd TX PD VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=1e-18 ps=1e-9 ad=0.102p pd=1.28u
* reset: a switch, minimum hv PMOS (Lmin 0.4 um): on at VSG = 2.5 V it sets fd well within the
* 1 us reset; small so that its drain junction, overlap and channel charge add little to fd
XMRST fd RST_N VRST VDDA sg13_hv_pmos w=0.4u l=0.4u ng=1
* DCG: W*L = 2.4 um2, from the dcg_cv C-V sweep: 15.2 fF inverted (DCG = 0, fd 2.5 V; 14.3-15.5 fF
* over fd 1.9-2.7 V), 0.95 fF empty (DCG = VDDA); ratio C_FD(LCG)/C_FD(HCG) 3.9-4.0 on the
* schematic. Narrow and long so that its empty-channel overlap and junctions stay small in HCG.
XMDCG fd DCG fd VDDA sg13_hv_pmos w=1.0u l=2.4u ng=1
* source follower: gm/ID 8 at L = 1 um (tables/nmos_hv_gmid.csv: 2.73 uA/um, Vdsat 0.21 V):
* 6 uA in 2 um -> gm 49 uS (gm/ID 8.1 measured at tt). Gate area 2 um2 keeps its 1/f noise low;
* its gate capacitance is bootstrapped by the follower's gain (0.82), so it adds about 1 fF to fd.
* Vth 0.91 V with body effect: COL dark level 1.29 V at ss_cold (fd at 2.5 V).
XMSF VDDA fd src VSS sg13_hv_nmos w=2.0u l=1.0u ng=1
* row select: a switch, gm/ID 4 at L = 0.45 um (tables/nmos_hv_gmid.csv: 34 uA/um, 0.2 uA/um
* needed): at VGS about 1.9 V it drops 16 mV at 6 uA
XMRS src RS COL VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
* wiring estimate of the fd net (Metal1 joining four devices, about 10 um): 1.0 fF, to be replaced
* by the extracted value once the pixel is drawn
Cwire fd VSS 1.0f
.ends
