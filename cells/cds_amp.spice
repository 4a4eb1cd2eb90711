* cds_amp: placeholder until its first cut lands (ports fixed here)
.subckt cds_amp VDDA VSS COL OUTR OUTS VCM VBP VBN VBNC VBPC AZ AZ_N SHR SHR_N SHS SHS_N
.ends
