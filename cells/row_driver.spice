* row_driver: placeholder until its first cut lands (ports fixed here)
.subckt row_driver VDDA VDDD VSS VHI IN OUT
.ends
