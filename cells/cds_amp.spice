* cds_amp: the column's switched-capacitor CDS amplifier, gain -Cs/Cf = -4, around the folded-cascode
* ota. Reset phase (AZ high): the OTA in unity feedback (vg = vo), Cs tracks COL, vp samples VCM onto
* C_P. At az falling vg and vp freeze (with the AZ kT/C, VCM noise and the OTA offset, all common to
* both samples, R2). Amplify phase: vo = VCM + 4 (V_COL at az falling - V_COL), so vo rises from VCM
* as COL falls; SHR then SHS hold vo on C_R and C_S: OUTS - OUTR = 4 (V_RST - V_SIG).
* Ports: VDDA (3.0-3.6 V), VSS, COL (the column line, ~1.2-2.0 V), OUTR, OUTS (held samples, VCM to
*   VDDA - 0.3 V, each loaded by the next stage's 1 pF), VCM (0.9-1.0 V from the bias block), VBP, VBN,
*   VBNC, VBPC (OTA bias), AZ, SHR, SHS (0/VDDA, on high) and their complements AZ_N, SHR_N, SHS_N.
* Inner nets: vg (OTA - input, summing node), vp (OTA + input, on C_P), vo (the OTA output net).
* Budget: beta = Cf / (Cs + Cf + C_in) ~ 0.17 in the amplify phase with C_L ~ C_S + 1 pF + Cf;
*   phase margin >= 65 deg in both phases; each sample settles to 0.1 % within 2 us.
* Loop-gain probe (the probe point, Tian's method): the OTA's OUT pin drives vo through Vprobe (0 V)
*   and Iprobe injects into vo; their AC magnitudes pm_vac, pm_iac are 0 unless a bench sets them,
*   so the circuit and its operating point are the same in every bench.
.subckt cds_amp VDDA VSS COL OUTR OUTS VCM VBP VBN VBNC VBPC AZ AZ_N SHR SHR_N SHS SHS_N
+ pm_vac=0 pm_iac=0
XOTA VDDA VSS vp vg vota VBP VBN VBNC VBPC ota
Vprobe vota vo DC 0 AC {pm_vac}
Iprobe VSS vo DC 0 AC {pm_iac}
* Cs = 4 units COL -> vg, Cf = 1 unit vg -> vo; unit 12.9 x 12.9 um cap_cmim = 250 fF
* (1.5 fF/um^2 + perimeter), each unit its own instance for the common-centroid array; top plate
* (PLUS) on vg, the sensitive node, bottom plates on the driven nodes COL and vo
XCS1 vg COL cap_cmim w=12.9u l=12.9u
XCS2 vg COL cap_cmim w=12.9u l=12.9u
XCS3 vg COL cap_cmim w=12.9u l=12.9u
XCS4 vg COL cap_cmim w=12.9u l=12.9u
XCF1 vg vo cap_cmim w=12.9u l=12.9u
* AZ switch vg - vo: hv NMOS, vg and vo both at VCM (~0.95 V) when it is on, gate at VDDA: >= 1.4 V
* overdrive, Ron ~ 10 kOhm (reset settles in ns); minimum width keeps its charge injection (common to
* both samples) small
XMAZ vg AZ vo VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* second AZ switch VCM -> vp onto C_P (R2): the OTA's + input and VCM's noise freeze at az falling
XMAZP vp AZ VCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* C_P >= 1 pF: 26 x 26 um cap_cmim = 1.02 pF; its kT/C (64 uV at 27 C) is frozen for both samples
XCP vp VSS cap_cmim w=26u l=26u
* hold switches: hv transmission gates over vo's range (VCM - 0.2 V to VDDA - 0.55 V); NMOS 2/0.45,
* PMOS 4/0.45: Ron <= 5 kOhm over the range, 12 ns into 2.5 pF, far under the 2 us window
XMSHRN vo SHR OUTR VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMSHRP vo SHR_N OUTR VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMSHSN vo SHS OUTS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMSHSP vo SHS_N OUTS VDDA sg13_hv_pmos w=4u l=0.45u ng=1
* C_R = C_S = 1.5 pF (R3): 31.6 x 31.6 um cap_cmim; top plate on the held output
XCR OUTR VSS cap_cmim w=31.6u l=31.6u
XCSH OUTS VSS cap_cmim w=31.6u l=31.6u
.ends
