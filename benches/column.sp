powdcg column: the whole column read by its own sequencer (d_cosim with Verilator), both modes
* What it runs: the column (cells/column.spice: row drivers, level shifters, pixel, load, bias, CDS
* amplifier, with the array's row-line and column-line loads) fed by the sequencer rtl/powdcg_seq.sv
* co-simulated through d_cosim, the bench's photodiode model on PD, the next stage's 1 pF on each
* output. The rows are benches/column_rows.csv (stimulus generated into
* benches/lib/column_stimulus.spice): an LCG sweep 0-60 ke- in 5 ke- steps, a bright LCG row then
* a dark HCG row (lag, R5), reads in both mode orders, an over-full HCG row then a dark LCG row
* (flush, R6).
* What it prints (benches/post/column.py, by the specification's definitions): lcg_range_ke (the
* largest LCG packet within 2 % INL after CDS, no calibration), lag_e, flush_e, the mode-order
* differences, the CDS output of every row, and vcm_v (R10).
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.include $ROOT/benches/lib/seq_cosim.spice
.include $ROOT/benches/lib/column_stimulus.spice
.option method=gear reltol=1e-4

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VRST vrst 0 2.5
* the bench's 5 uA bias current, into the IBIAS pin
IBIAS vdda ibias 5u
* 10 MHz row clock at the VDDD level; the first rising edge at 50 ns
VCLK clk 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)

XSEQ vddd 0 clk mode rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in seq_cosim
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
XPD pd 0 qin pd_model
* the next stage's input on each held output
CNEXT_R outr 0 1p
CNEXT_S outs 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(outr) v(outs) v(xcol.col) v(xcol.vcm) v(rs_in) v(xcol.xpix.fd)
* 22 rows from t_row0 (benches/lib/column_stimulus.spice: t_end = 183.95 us)
tran 10n 184.5u
wrdata column_wave.txt v(outr) v(outs) v(xcol.col) v(xcol.vcm) v(rs_in) v(xcol.xpix.fd)
.endc
.end
