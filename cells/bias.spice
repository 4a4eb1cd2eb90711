* bias: placeholder until its first cut lands (ports fixed here)
.subckt bias VDDA VSS IBIAS VBN_LOAD VBN VBNC VBP VBPC VCM
.ends
