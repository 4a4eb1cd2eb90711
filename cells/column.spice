* column: drivers, bias and the drawn core of one column (the level above the blocks)
.subckt column VDDA VDDD VSS VRST IBIAS PD RS_IN RST_N_IN DCG_IN TX_IN AZ_IN SHR_IN SHS_IN OUTR OUTS
* phase buffers on VDDD
XBUF_RS   rs_d    RS_IN    VDDD VSS sg13g2_buf_2
XBUF_RST  rst_n_d RST_N_IN VDDD VSS sg13g2_buf_2
XBUF_DCG  dcg_d   DCG_IN   VDDD VSS sg13g2_buf_2
XBUF_TX   tx_d    TX_IN    VDDD VSS sg13g2_buf_2
XBUF_AZ   az_d    AZ_IN    VDDD VSS sg13g2_buf_2
XBUF_SHR  shr_d   SHR_IN   VDDD VSS sg13g2_buf_2
XBUF_SHS  shs_d   SHS_IN   VDDD VSS sg13g2_buf_2

* row drivers, TX on VRST
XDRV_RS   VDDA VDDD VSS VDDA rs_d    rs    row_driver
XDRV_RST  VDDA VDDD VSS VDDA rst_n_d rst_n row_driver
XDRV_DCG  VDDA VDDD VSS VDDA dcg_d   dcg   row_driver
XDRV_TX   VDDA VDDD VSS VRST tx_d    tx    row_driver

* row lines, DCG 160 gates
CROW_RS  rs    VSS 0.5p
CROW_RST rst_n VSS 0.5p
CROW_DCG dcg   VSS 3p
CROW_TX  tx    VSS 0.5p

* switch phases
XLS_AZ  VDDA VDDD VSS az_d  az  az_n  level_shifter
XLS_SHR VDDA VDDD VSS shr_d shr shr_n level_shifter
XLS_SHS VDDA VDDD VSS shs_d shs shs_n level_shifter

* bias and core
XBIAS VDDA VSS IBIAS vbn_load vbn vbnc vbp vbpc vcm bias
XCORE VDDA VSS VRST PD tx rst_n dcg rs col vbn_load vcm vbp vbn vbnc vbpc az az_n shr shr_n shs shs_n
+ OUTR OUTS core
* other rows on COL
CCOL col VSS 2p
.ends
