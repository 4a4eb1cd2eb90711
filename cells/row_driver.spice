* row_driver: drives one row line of the pixel array (RS, RST_N, DCG or TX) from a sequencer phase,
* non-inverting (R8: a small level-shifter latch, then a two-stage buffer, so the row line never
* loads the latch).
* Ports: VDDA (3.0-3.6 V), VDDD (1.08-1.32 V), VSS; VHI, the last stage's high rail: VDDA for RS,
*   RST_N and DCG, VRST = 2.5 V for TX (R5; VHI <= VDDA + 0.3 V); IN (0/VDDD, 1-2 ns edges);
*   OUT (0/VHI, high when IN is high) into the row line: DCG 3 pF, the others 0.5 pF.
* Budget: delay <= 50 ns into 3 pF at ss_cold and sf_cold (sized for ~10 ns, so one cell serves
*   all four lines); no static current; the row line's C V VHI is most of the energy of an edge.
.subckt row_driver VDDA VDDD VSS VHI IN OUT
* --- latch: as cells/level_shifter.spice (lv complement, hv pull-downs, weak cross-coupled PMOS);
* it drives only the first buffer stage (~10 fF)
XMINV_P in_n IN VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMINV_N in_n IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* gm/ID 4 at L = 0.45 um (tables/nmos_hv_gmid.csv): 34 uA/um at VGS 1.1 V; wins over the latch PMOS
* by over 3x at sf_cold (VDDD 1.08 V against VDDA 3.6 V)
XMN_SET lat_n IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN_CLR lat in_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* weak latch PMOS: narrow and L = 1.5 um, ~10 uA at VSG 3.6 V
XMP_SET lat lat_n VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1
XMP_CLR lat_n lat VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1
* --- buffer stage 1 on VDDA: drv = not lat. Drives stage 2's 13 um of gate (~60 fF with overlap
* and Miller) in ~2 ns; PMOS 3:1 over the NMOS for equal edges (hv PMOS ~4x weaker per um)
XMB1_P drv lat VDDA VDDA sg13_hv_pmos w=3u l=0.45u ng=1
XMB1_N drv lat VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* --- buffer stage 2 on VHI: OUT = not drv = lat. 3 pF at 3.0 V (ss_cold) in ~10 ns needs ~0.5 mA:
* hv PMOS in strong inversion (VSG 2.5-3.6 V) ~60-100 uA/um at L = 0.45 um, so 10 um; NMOS 3 um
* (VGS = VDDA). Its n-well sits on VHI, the source, so TX's last stage has no body effect; the
* gate swings to VDDA >= VHI, which holds the PMOS off when drv is high.
XMB2_P OUT drv VHI VHI sg13_hv_pmos w=10u l=0.45u ng=2
XMB2_N OUT drv VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
.ends
