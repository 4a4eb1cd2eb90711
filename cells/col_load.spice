* col_load: column current sink
.subckt col_load COL VBN_LOAD VSS
* gm/ID 6.5, L 4u, Vdsat 0.27 V
* mirror 6:5
XMLOAD COL VBN_LOAD VSS VSS sg13_hv_nmos w=6.0u l=4.0u ng=1
.ends
