* level_shifter: 1.2 V to 3.3 V shifter for the amplifier's switch phases, both polarities
.subckt level_shifter VDDA VDDD VSS IN OUT OUT_N
* complement of IN on VDDD
XMINV_P in_n IN VDDD VDDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMINV_N in_n IN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1

* The pull-downs must beat the latch PMOS with VDDD at 1.08 V against VDDA at 3.6 V, slow NMOS
* and fast PMOS.

* pull-downs, gm/ID 4, L 0.45u
XMN_SET lat_n IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN_CLR lat in_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* weak latch, 10 uA
XMP_SET lat lat_n VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1
XMP_CLR lat_n lat VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u ng=1

* output inverters, PMOS 3:1
XMOUT_P OUT lat_n VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMOUT_N OUT lat_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMOUTN_P OUT_N lat VDDA VDDA sg13_hv_pmos w=1.5u l=0.45u ng=1
XMOUTN_N OUT_N lat VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends
