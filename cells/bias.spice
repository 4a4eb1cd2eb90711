* bias: column bias currents and cascode gates from IBIAS, and VCM from a scaled bandgap
.subckt bias VDDA VSS IBIAS VBN_LOAD VBN VBNC VBP VBPC VCM
* reference diode, gm/ID 6.5, L 4u
XMREF IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=4u ng=1

* The 10 kOhm strap and the line's 2 pF (8 MHz) keep column-line kicks through the load's Cgd off
* the reference.
XRLOAD IBIAS VBN_LOAD VSS rppd w=0.5u l=20u
XCLOAD VBN_LOAD VSS cap_cmim w=36u l=36u

* 1 uA sinks, 1:5
XMN_P VBP VBN_LOAD VSS VSS sg13_hv_nmos w=1u l=4u ng=1
XMN_PC VBPC VBN_LOAD VSS VSS sg13_hv_nmos w=1u l=4u ng=1

* PMOS reference, gm/ID 6, L 2u
XMPREF VBP VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1
XCVBP VBP VDDA cap_cmim w=18u l=18u

* 1 uA sources
XMP_N VBN VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1
XMP_NC VBNC VBP VDDA VDDA sg13_hv_pmos w=1.5u l=2u ng=1

* VBN diode, gm/ID 5, L 8u
XMNBN VBN VBN VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XCVBN VBN VSS cap_cmim w=18u l=18u

* VBNC: sink Vdsat plus cascode VGS
XMNBNC VBNC VBNC VSS VSS sg13_hv_nmos w=0.4u l=10u ng=1
XCVBNC VBNC VSS cap_cmim w=18u l=18u

* Deep in strong inversion (past gm/ID 4 at L 4u), the VBPC diode's VSG tracks the cascode's VSG
* plus the load's Vdsat over process and temperature. A longer or narrower diode wastes output swing.

* VBPC: load Vdsat plus cascode VSG
XMPBPC VBPC VBPC VDDA VDDA sg13_hv_pmos w=0.9u l=4u ng=1
XCVBPC VBPC VDDA cap_cmim w=18u l=18u

* VCM = 2 (dVEB / R1) (RCM || RBE) + VEB RCM / (RCM + RBE). Only ratios of like rhigh resistors and
* pnp junction voltages enter it, so the passives' corner cancels against the transistors'. RBE / R1
* sets the temperature slope to zero and RCM / RBE the level.

* PTAT core, pnp 1:24
* sources gm/ID 6, L 10u
XMPA va pgate VDDA VDDA sg13_hv_pmos w=2.2u l=10u ng=1
XMPB vb pgate VDDA VDDA sg13_hv_pmos w=2.2u l=10u ng=1
XQA VSS VSS va pnpMPA a=2p p=6u
XQB1 VSS VSS e24 pnpMPA a=2p p=6u
XQB2 VSS VSS e24 pnpMPA a=2p p=6u
XQB3 VSS VSS e24 pnpMPA a=2p p=6u
XQB4 VSS VSS e24 pnpMPA a=2p p=6u
XQB5 VSS VSS e24 pnpMPA a=2p p=6u
XQB6 VSS VSS e24 pnpMPA a=2p p=6u
XQB7 VSS VSS e24 pnpMPA a=2p p=6u
XQB8 VSS VSS e24 pnpMPA a=2p p=6u
XQB9 VSS VSS e24 pnpMPA a=2p p=6u
XQB10 VSS VSS e24 pnpMPA a=2p p=6u
XQB11 VSS VSS e24 pnpMPA a=2p p=6u
XQB12 VSS VSS e24 pnpMPA a=2p p=6u
XQB13 VSS VSS e24 pnpMPA a=2p p=6u
XQB14 VSS VSS e24 pnpMPA a=2p p=6u
XQB15 VSS VSS e24 pnpMPA a=2p p=6u
XQB16 VSS VSS e24 pnpMPA a=2p p=6u
XQB17 VSS VSS e24 pnpMPA a=2p p=6u
XQB18 VSS VSS e24 pnpMPA a=2p p=6u
XQB19 VSS VSS e24 pnpMPA a=2p p=6u
XQB20 VSS VSS e24 pnpMPA a=2p p=6u
XQB21 VSS VSS e24 pnpMPA a=2p p=6u
XQB22 VSS VSS e24 pnpMPA a=2p p=6u
XQB23 VSS VSS e24 pnpMPA a=2p p=6u
XQB24 VSS VSS e24 pnpMPA a=2p p=6u
XR1 vb e24 VSS rhigh w=0.5u l=94u

* VCM output, two core units
XMPCM1 VCM pgate VDDA VDDA sg13_hv_pmos w=2.2u l=10u ng=1
XMPCM2 VCM pgate VDDA VDDA sg13_hv_pmos w=2.2u l=10u ng=1
XRCM VCM VSS VSS rhigh w=0.5u l=1160u
XRBE VCM ecm VSS rhigh w=0.5u l=256u
XQCM VSS VSS ecm pnpMPA a=2p p=6u
XCVCM VCM VSS cap_cmim w=36u l=36u

* The error amplifier's offset reaches VCM about five times over, hence the large pair (gm/ID 17,
* L 8u) and the long mirror (gm/ID 14, L 10u). Its tail comes from VBP, so it runs whenever IBIAS
* does.

* error amplifier, 0.2 uA tail
XMTCM tailcm VBP VDDA VDDA sg13_hv_pmos w=0.3u l=2u ng=1
XMINA mirror va tailcm VDDA sg13_hv_pmos w=10u l=8u ng=1
XMINB amp vb tailcm VDDA sg13_hv_pmos w=10u l=8u ng=1
XMMA mirror mirror VSS VSS sg13_hv_nmos w=2u l=10u ng=1
XMMB amp mirror VSS VSS sg13_hv_nmos w=2u l=10u ng=1
* dominant pole, 3 pF
XCAMP amp VSS cap_cmim w=44u l=44u

* gate line driver
XMDRV pgate amp VSS VSS sg13_hv_nmos w=2u l=10u ng=1
XMPG pgate pgate VDDA VDDA sg13_hv_pmos w=2.2u l=10u ng=1

* With no core current the sink pulls sense low and XMSTART feeds va, so the amplifier drives the
* core on. XMSENSE (the W/L of two core units) then outruns the 0.12 uA sink at every corner and
* XMSTART is cut off.

* start-up
XMSENSE sense pgate VDDA VDDA sg13_hv_pmos w=0.9u l=2u ng=1
XMSINK1 sense VBN sink VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMSINK2 sink VBN VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1
XMSTART va sense VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1
.ends
