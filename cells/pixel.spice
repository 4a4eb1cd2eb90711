* pixel: placeholder until its first cut lands (ports fixed here)
.subckt pixel VDDA VSS VRST PD TX RST_N DCG RS COL
.ends
