* bias: the column's bias from the bench's 5 uA (IBIAS): the column-load reference, the OTA's tail,
* sink and wide-swing cascode gates, and the CDS common-mode level VCM.
* Ports: VDDA (3.0-3.6 V), VSS, IBIAS (5 uA pushed into the pin, ~0.9 V), VBN_LOAD (col_load gate,
*   the reference diode's gate), VBN, VBNC (OTA NMOS sink and cascode gates), VBP, VBPC (OTA PMOS
*   tail and cascode gates), VCM (0.9-1.0 V at every corner, R10; drives only capacitors).
* Budget: <= 25 uW at tt with the 5 uA branch: four 1 uA branches and the 1.45 uA VCM branch
*   (18 uW) + 5 uA at ~0.9 V on the pin (4.5 uW). Each gate line is decoupled with cap_cmim (~1.5 fF/um^2).
.subckt bias VDDA VSS IBIAS VBN_LOAD VBN VBNC VBP VBPC VCM
* reference diode: 5 uA, gm/ID 6.5 at L = 4 um (tables/nmos_hv_gmid.csv: 1.0 uA/um); col_load is the
* same device at w = 6 um (mirror 6:5)
XMREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* strap from the diode to the VBN_LOAD line, with the line's decoupling: a ~10 kOhm / 2 pF low-pass
* (~8 MHz) keeps column-line kicks through the load's Cgd off the reference
XRLOAD IBIAS VBN_LOAD VSS rppd w=0.5u l=20u
XCLOAD VBN_LOAD VSS cap_cmim w=36u l=36u
* 1 uA sinks mirrored from the reference (1:5 by width, same L): the PMOS reference and VBPC branches
XMN_P VBP VBN_LOAD VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMN_PC VBPC VBN_LOAD VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* PMOS reference diode: 1 uA, gm/ID 6 at L = 2 um (tables/pmos_hv_gmid.csv: 0.70 uA/um): W = 1.5 um;
* the OTA tail is the same device at 28 um (18 uA)
XMPREF VBP VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1
XCVBP VBP VDDA cap_cmim w=18u l=18u
* 1 uA PMOS sources from VBP (same device as the reference) into the VBN and VBNC diodes
XMP_N VBN VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1
XMP_NC VBNC VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1
* VBN diode: 1 uA, gm/ID 5 at L = 8 um (tables/nmos_hv_gmid.csv, ~1.0 uA/um): W = 1 um; the OTA
* sinks are the same device at 18 um (18 uA)
XMNBN VBN VBN VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XCVBN VBN VSS cap_cmim w=18u l=18u
* VBNC diode: a long device at 1 uA whose VGS (~1.4 V) is the sink's Vdsat + 0.1 V plus the cascode's
* VGS with body effect: W/L = 0.5/12 (sized by the OTA's operating point: sink VDS - Vdsat >= 0.1 V)
XMNBNC VBNC VBNC VSS VSS sg13_hv_nmos w=0.5u l=12u ng=1
XCVBNC VBNC VSS cap_cmim w=18u l=18u
* VBPC diode: 1 uA, a long PMOS whose VSG (~1.2 V) is the load's Vdsat + 0.1 V plus the PMOS
* cascode's VSG: W/L = 0.5/3 (sized by the OTA's operating point)
XMPBPC VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.5u l=3u ng=1
XCVBPC VBPC VDDA cap_cmim w=18u l=18u
* VCM: an rhigh resistor from VDDA into an NMOS diode (1.45 uA at tt, gm/ID ~7 at L = 4 um). A fixed
* current would leave the NMOS threshold's whole spread on VCM (0.88 V at ff_cold to 0.99 V at
* ss_cold): the resistor's current rises with VDDA (3.6 V at ff) and falls with rhigh's corner and
* its negative temperature coefficient, which cancels most of it: 0.94-0.99 V over the five corners.
* VCM drives only the CDS stage's C_P (through the AZ switch) and its own 2 pF decoupling.
XRCM VDDA VCM VSS rhigh w=0.5u l=500u
XMNCM VCM VCM VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XCVCM VCM VSS cap_cmim w=36u l=36u
.ends
