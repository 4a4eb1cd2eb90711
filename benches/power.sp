power: column power at typical, the sequencer as the kit's standard-cell transistors
* two whole rows, LCG then HCG, about 5 ke- each
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.include $ROOT/build/seq/powdcg_seq_cells.spice
* trtol 20 needs a third of the iterations of trtol 1 and reads the sequencer's energy within 2 %.
* A step that jumps a clock edge can leave a counter bit behind, so the post checks every phase one
* row later.
.option method=gear reltol=1e-4 trtol=20 rshunt=1e12 abstol=1e-10 vntol=1e-5 gmin=1e-12 klu
.param vrst=2.5

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* sequencer's own VDDD
VDDD_SEQ vddd_seq 0 {vddd}
VRST vrst 0 {vrst}
* bias pin
IBIAS 0 ibias 5u

* The clock's edges take 0.1 ns: along a 1 ns ramp the step grows until the buffer switches inside
* one step, and the run stops with 'timestep too small' at the buffer's inner node.

* row clock through a kit buffer
VCLK clk_src 0 PULSE(0 {vddd} 50n 0.1n 0.1n 49.9n 100n)
XCLKBUF clk clk_src vddd_seq 0 sg13g2_buf_1
* ngspice's PULSE drops the breakpoint at the end of a rising edge when a time point lands a few
* ulps before the period's start, and the step then jumps the edge. This copy, 0.1 ns later on its
* own load, puts a breakpoint there in every period.
VCLK_BKPT clk_bkpt 0 PULSE(0 {vddd} 50.1n 0.1n 0.1n 49.8n 100n)
RCLK_BKPT clk_bkpt 0 1meg
* MODE, LCG then HCG
VMODE mode 0 PWL(0 0 8.2u 0 8.201u {vddd} 16.201u {vddd} 16.202u 0)
* RESET_N released at 20 ns
VRESET reset_src 0 PWL(0 0 20n 0 21n {vddd})
RRESET reset_src reset_n 1k

XSEQ vddd_seq 0 clk reset_n mode rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in valid held_mode
+ powdcg_seq_cells
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
XPD pd 0 qin 0 pd_model
* photodiode current
IPH 0 qin 0.1p
* next stage
CNEXT_R outr 0 1p
CNEXT_S outs 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save rs_in dcg_in rst_n_in tx_in az_in shr_in shs_in vdda vddd vddd_seq vrst ibias i(vdda) i(vddd) i(vddd_seq) i(vrst)
* two rows from 250 ns
tran 5n 16.3u 0 25n
wrdata power_wave.txt v(rs_in) v(dcg_in) v(rst_n_in) v(tx_in) v(az_in) v(shr_in) v(shs_in) v(vdda) v(vddd) v(vddd_seq) v(vrst) v(ibias) i(vdda) i(vddd) i(vddd_seq) i(vrst)
.endc
.end
