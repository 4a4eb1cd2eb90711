* column: one powdcg column, the level above the leaf blocks (not a leaf: decks .include it).
* One pixel row live, its four row drivers, the three switch level shifters, the column load,
* the bias mirror and the CDS amplifier; with the array loads the column sees.
* Ports: VDDA (3.0-3.6 V), VDDD (1.08-1.32 V), VSS, VRST (2.5 V reset drain and TX high, R5),
*   IBIAS (5 uA into the pin), PD (the photodiode node, to the bench's PD model),
*   RS_IN RST_N_IN DCG_IN TX_IN AZ_IN SHR_IN SHS_IN (the sequencer's phases at the VDDD level;
*   DCG_IN high = HCG), OUTR OUTS (held samples, VCM to VDDA - 0.3 V; each loaded by the next
*   stage's 1 pF in the benches).
* Inner nets benches probe: col (the column line), rs rst_n dcg tx (row lines), az shr shs (and _n),
*   vcm, xpix.fd, xamp.vo.
.subckt column VDDA VDDD VSS VRST IBIAS PD RS_IN RST_N_IN DCG_IN TX_IN AZ_IN SHR_IN SHS_IN OUTR OUTS
* row drivers (R8): latch then buffer; TX's last stage on VRST so TX high is 2.5 V at every corner (R5)
XDRV_RS   VDDA VDDD VSS VDDA RS_IN    rs    row_driver
XDRV_RST  VDDA VDDD VSS VDDA RST_N_IN rst_n row_driver
XDRV_DCG  VDDA VDDD VSS VDDA DCG_IN   dcg   row_driver
XDRV_TX   VDDA VDDD VSS VRST TX_IN    tx    row_driver
* row lines of the array: DCG carries 160 DCG gates (3 pF), the others 0.5 pF
CROW_RS  rs    VSS 0.5p
CROW_RST rst_n VSS 0.5p
CROW_DCG dcg   VSS 3p
CROW_TX  tx    VSS 0.5p
* local switch phases: a level shifter alone drives each (both polarities for the gates)
XLS_AZ  VDDA VDDD VSS AZ_IN  az  az_n  level_shifter
XLS_SHR VDDA VDDD VSS SHR_IN shr shr_n level_shifter
XLS_SHS VDDA VDDD VSS SHS_IN shs shs_n level_shifter
* the live pixel; the column line carries 2 pF for the other rows
XPIX VDDA VSS VRST PD tx rst_n dcg rs col pixel
CCOL col VSS 2p
XLOAD col vbn_load VSS col_load
XBIAS VDDA VSS IBIAS vbn_load vbn vbnc vbp vbpc vcm bias
XAMP VDDA VSS col OUTR OUTS vcm vbp vbn vbnc vbpc az az_n shr shr_n shs shs_n cds_amp
.ends
