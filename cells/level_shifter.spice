* level_shifter: placeholder until its first cut lands (ports fixed here)
.subckt level_shifter VDDA VDDD VSS IN OUT OUT_N
.ends
