* row_driver: level-shifting latch and two-stage buffer for one row line
.subckt row_driver VDDA VDDD VSS VHI IN OUT
* input inverter
XMINV_P in_n IN VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMINV_N in_n IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1

* pull-downs, gm/ID 4, L 0.45u
XMN_SET lat_n IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN_CLR lat in_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* weak latch, 10 uA
XMP_SET lat lat_n VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1
XMP_CLR lat_n lat VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1

* stage 1 on VDDA, PMOS 3:1
XMB1_P drv lat VDDA VDDA sg13_hv_pmos w=3u l=0.45u ng=1
XMB1_N drv lat VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* The last stage's n-well is on VHI, so the TX driver on VRST has no body effect. Its gate swings
* to VDDA, which is at least VHI, so the PMOS stays off while drv is high.

* stage 2 on VHI, 3 pF in 10 ns
XMB2_P OUT drv VHI VHI sg13_hv_pmos w=10u l=0.45u ng=2
XMB2_N OUT drv VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
.ends
