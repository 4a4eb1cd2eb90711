* ota: placeholder until its first cut lands (ports fixed here)
.subckt ota VDDA VSS INP INN OUT VBP VBN VBNC VBPC
.ends
