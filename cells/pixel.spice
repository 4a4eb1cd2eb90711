* pixel: five-transistor DCG pixel
.subckt pixel VDDA VSS VRST PD TX RST_N DCG RS COL FD
* The photodiode is the source, so no n+ source junction is given.
* transfer gate, narrow, near Lmin
XMTX FD TX PD VSS sg13_hv_nmos w=0.3u l=0.5u ng=1 as=1e-18 ps=1e-9 ad=0.102p pd=1.28u

* Its drain edge on fd leaks into fd from the VDDA well, and that leakage grows with width.
* reset switch, least width, Lmin
XMRST FD RST_N VRST VDDA sg13_hv_pmos w=0.3u l=0.4u ng=1

* The gate-edge leakage of its diffusions on fd and its empty-channel overlap in HCG scale with W.
* DCG, least width, W*L from dcg_cv
XMDCG FD DCG FD VDDA sg13_hv_pmos w=0.3u l=6.4u ng=1

* follower, gm/ID 8, L 1u
* 2 um2 gate, low 1/f
XMSF VDDA FD src VSS sg13_hv_nmos w=2.0u l=1.0u ng=1

* row select, gm/ID 4, L 0.45u
XMRS src RS COL VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
