power: column power at typical, the sequencer as the kit's standard-cell transistors
* Two whole rows, one in each mode. RESET_N holds the sequencer idle from the operating point and
* is released before the first clock edge, so the first row starts on the third (250 ns); 0.1 pA
* into the photodiode gives each row about 5 ke-.
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.include $ROOT/build/seq/powdcg_seq_cells.spice
* trtol 20 needs a third of the iterations of trtol 1 and reads the sequencer's energy within 2 %
* of reltol 1e-5 and trtol 1. A step that jumps a clock edge can leave a counter bit behind, so the
* post checks every phase one row later. rshunt gives the sampled nodes a DC path (3.3 pA a node).
.option method=gear reltol=1e-4 trtol=20 rshunt=1e12 abstol=1e-10 vntol=1e-5 gmin=1e-12 klu
.param vrst=2.5

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* the sequencer's own VDDD, read apart
VDDD_SEQ vddd_seq 0 {vddd}
VRST vrst 0 {vrst}
* 5 uA into the IBIAS pin; its power is 5 uA times the pin voltage
IBIAS 0 ibias 5u

* row clock, 10 MHz through a kit buffer
* Its edges take 0.1 ns: along a 1 ns ramp the step grows until the buffer switches inside one
* step, and the run stops with 'timestep too small' at the buffer's inner node.
VCLK clk_src 0 PULSE(0 {vddd} 50n 0.1n 0.1n 49.9n 100n)
XCLKBUF clk clk_src vddd_seq 0 sg13g2_buf_1
* ngspice's PULSE drops the breakpoint at the end of a rising edge when a time point lands a few
* ulps before the period's start, and the step then jumps the edge. This copy, 0.1 ns later on its
* own load, puts a breakpoint there in every period.
VCLK_BKPT clk_bkpt 0 PULSE(0 {vddd} 50.1n 0.1n 0.1n 49.8n 100n)
RCLK_BKPT clk_bkpt 0 1meg
* MODE: LCG row, then HCG row; a PWL, whose breakpoints hold
VMODE mode 0 PWL(0 0 8.2u 0 8.201u {vddd} 16.201u {vddd} 16.202u 0)
* RESET_N released at 20 ns, through 1 kOhm
VRESET reset_src 0 PWL(0 0 20n 0 21n {vddd})
RRESET reset_src reset_n 1k

XSEQ vddd_seq 0 clk reset_n mode rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in valid held_mode
+ powdcg_seq_cells
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
XPD pd 0 qin 0 pd_model
* 5.0 ke- a row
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
* two whole rows from the third rising clock edge (250 ns), and 50 ns beyond; steps up to 25 ns
* between clock edges
tran 5n 16.3u 0 25n
* the post script (benches/post/power.py) checks the phases, finds the rows and averages; it fails
* on a run that ends before the third row starts
wrdata power_wave.txt v(rs_in) v(dcg_in) v(rst_n_in) v(tx_in) v(az_in) v(shr_in) v(shs_in) v(vdda) v(vddd) v(vddd_seq) v(vrst) v(ibias) i(vdda) i(vddd) i(vddd_seq) i(vrst)
.endc
.end
