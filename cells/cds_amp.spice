* cds_amp: switched-capacitor CDS amplifier of gain 4 around the folded-cascode OTA
* VOTA is the OTA's output and VO the node it drives; the level above joins them, and the loop-gain
* bench puts its probe between them.
.subckt cds_amp VDDA VSS COL OUTR OUTS VCM VBP VBN VBNC VBPC AZ AZ_N SHR SHR_N SHS SHS_N VOTA VO VG VP
XOTA VDDA VSS VP VG VOTA VBP VBN VBNC VBPC ota

* Cs 4 units, Cf 1 unit, top plate on vg
XCS1 VG COL cap_cmim w=12.9u l=12.9u
XCS2 VG COL cap_cmim w=12.9u l=12.9u
XCS3 VG COL cap_cmim w=12.9u l=12.9u
XCS4 VG COL cap_cmim w=12.9u l=12.9u
XCF1 VG VO cap_cmim w=12.9u l=12.9u
* dummies
XCD1 VSS VSS cap_cmim w=12.9u l=12.9u
XCD2 VSS VSS cap_cmim w=12.9u l=12.9u
XCD3 VSS VSS cap_cmim w=12.9u l=12.9u
XCD4 VSS VSS cap_cmim w=12.9u l=12.9u
* border strips
XCB1 VSS VSS cap_cmim w=43.1u l=2.5u
XCB2 VSS VSS cap_cmim w=43.1u l=2.5u
XCB3 VSS VSS cap_cmim w=2.5u l=43.1u
XCB4 VSS VSS cap_cmim w=2.5u l=43.1u

* amplifier reset, least injection
XMAZ VG AZ VO VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* The + input is sampled from VCM too, so VCM's noise freezes with the reset.
XMAZP VP AZ VCM VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* C_P 1.02 pF
XCP VP VSS cap_cmim w=26u l=26u

* hold gates, Ron under 5 kOhm
XMSHRN VO SHR OUTR VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMSHRP VO SHR_N OUTR VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMSHSN VO SHS OUTS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMSHSP VO SHS_N OUTS VDDA sg13_hv_pmos w=4u l=0.45u ng=1
* hold capacitors, 1.5 pF
XCR OUTR VSS cap_cmim w=31.6u l=31.6u
XCSH OUTS VSS cap_cmim w=31.6u l=31.6u
.ends
