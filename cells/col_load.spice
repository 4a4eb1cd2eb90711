* col_load: the column's current sink, 6.0 uA from VBN_LOAD (the bias block's 5 uA diode, mirror 6:5).
* Ports: COL (0.3-2.5 V, the column line), VBN_LOAD (gate bias from the bias block), VSS.
* Budget: 6.0 uA +-5 % over corners, L >= 2 um, Vdsat <= 0.35 V so the column keeps >= 0.9 V of
* swing above it at tt; its noise stays below the source follower's (low gm/ID).
.subckt col_load COL VBN_LOAD VSS
* gm/ID 6.5 at L = 4 um (tables/nmos_hv_gmid.csv, L = 4, gm/ID 6: 1.2 uA/um, Vdsat 0.27 V):
* 6 um at 1.0 uA/um; the bias block's diode is the same device at w = 5 um (ratio by width 6:5)
XMLOAD COL VBN_LOAD VSS VSS sg13_hv_nmos w=6.0u l=4.0u ng=1
.ends
