* core: the drawn part of the column
.subckt core VDDA VSS VRST PD TX RST_N DCG RS COL VBN_LOAD VCM VBP VBN VBNC VBPC AZ AZ_N SHR SHR_N
+ SHS SHS_N OUTR OUTS
XPIX VDDA VSS VRST PD TX RST_N DCG RS COL fd pixel
XLOAD COL VBN_LOAD VSS col_load
XAMP VDDA VSS COL OUTR OUTS VCM VBP VBN VBNC VBPC AZ AZ_N SHR SHR_N SHS SHS_N vo vo vg vp cds_amp
.ends
