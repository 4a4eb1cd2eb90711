* ota: single-ended folded-cascode OTA of the CDS amplifier. PMOS input pair (low 1/f noise, input
* common mode at VCM 0.9-1.0 V), NMOS folding sinks at low gm/ID (their noise is the OTA's largest
* after the pair's), NMOS cascodes, PMOS low-voltage cascode mirror load.
* Ports: VDDA (3.0-3.6 V), VSS, INP (+, at VCM), INN (-, at VCM), OUT (VCM - 0.2 V to VDDA - 0.55 V),
*   VBP (tail gate, from the bias block's 1 uA PMOS diode, ratio 18), VBN (sink gate, 1 uA NMOS
*   diode, ratio 18), VBNC, VBPC (wide-swing cascode gates from the bias block).
* Budget: <= 36 uA (tail 18 uA, each folding branch 9 uA = half the tail: no starved slew);
*   gm1 >= 130 uS; A0 >= 66 dB for OUT from VCM - 0.2 V to 2.4 V; slew 18 uA / 2.8 pF = 6.4 V/us;
*   noise factor gammaF = 2 gamma (1 + gm_sink/gm1 + gm_load/gm1) near 2.2 (R3).
* INP is the non-inverting input: the pair half on INP feeds the mirror's diode side.
.subckt ota VDDA VSS INP INN OUT VBP VBN VBNC VBPC
* tail: 18 uA, gm/ID 6 at L = 2 um (tables/pmos_hv_gmid.csv: 0.70 uA/um, Vdsat 0.23 V): W = 27 um;
* the bias block's VBP diode is the same device at 1.5 um (1 uA), ratio 18 by width
XMTAIL tail VBP VDDA VDDA sg13_hv_pmos w=28u l=2u ng=2
* input pair: 9 uA each, gm/ID 17 at L = 1 um (tables/pmos_hv_gmid.csv, between 16: 0.107 and
* 18: 0.067 uA/um): W = 96 um (8 fingers) -> gm1 ~ 150 uS; 96 um^2 of gate each for low 1/f noise
* and matching; drawn as two separate instances (common-centroid in layout)
XMINP foldd INP tail VDDA sg13_hv_pmos w=96u l=1u ng=8
XMINN foldo INN tail VDDA sg13_hv_pmos w=96u l=1u ng=8
* folding sinks: 18 uA each (9 from the pair, 9 for the cascode branch), gm/ID 5 at L = 8 um
* (tables/nmos_hv_gmid.csv, between 4: 1.57 and 6: 0.59 uA/um; Vdsat 0.33 V): W = 18 um -> gm 90 uS,
* gm/gm1 ~ 0.6 keeps gammaF low (R3) while leaving VCM - 0.2 V of output swing; L = 8 um for low 1/f
* noise and high output resistance. Bias diode: the same device at 1 um (1 uA), ratio 18.
XMSINKD foldd VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=2
XMSINKO foldo VBN VSS VSS sg13_hv_nmos w=16u l=8u ng=2
* NMOS cascodes: 9 uA, gm/ID 12 at L = 0.7 um (tables/nmos_hv_gmid.csv: 1.49 uA/um, Vdsat 0.16 V):
* W = 6 um -> gm 108 uS; a small source cap keeps the folding-node pole high (> 3x UGF)
XMCASND mird VBNC foldd VSS sg13_hv_nmos w=6u l=0.7u ng=1
XMCASNO OUT VBNC foldo VSS sg13_hv_nmos w=6u l=0.7u ng=1
* PMOS cascodes: 9 uA, gm/ID 10 at L = 0.7 um (tables/pmos_hv_gmid.csv: 0.64 uA/um, Vdsat 0.16 V):
* W = 14 um
XMCASPD mird VBPC mirs VDDA sg13_hv_pmos w=14u l=0.7u ng=2
XMCASPO OUT VBPC outs VDDA sg13_hv_pmos w=14u l=0.7u ng=2
* PMOS mirror load, gates on the diode side's cascode drain (low-voltage cascode mirror): 9 uA,
* gm/ID 6 at L = 1 um (tables/pmos_hv_gmid.csv: 1.49 uA/um, Vdsat 0.23 V): W = 6 um; gm 54 uS;
* L = 1 um keeps the mirror pole (gm / 2 Cgg ~ 200 MHz) far above the UGF
XMLOADD mirs mird VDDA VDDA sg13_hv_pmos w=6u l=1u ng=1
XMLOADO outs mird VDDA VDDA sg13_hv_pmos w=6u l=1u ng=1
.ends
