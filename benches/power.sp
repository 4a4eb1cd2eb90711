Column power at typical: the whole column, its sequencer as sg13g2 standard-cell transistors (R12)
* What it runs: the column (cells/column.spice: row drivers, switch level shifters, pixel, load,
* bias, CDS amplifier, with the array's row-line and column-line loads) driven by the sequencer
* synthesised to the kit's standard cells (build/seq/powdcg_seq_cells.spice, made by
* scripts/synth_seq.sh; the cells' transistor netlists are the kit's, supplied with the models), so
* the sequencer's own VDDD current is simulated, not left out as d_cosim would (R12).
* Stimulus: the 10 MHz row clock at the VDDD level through a kit clock buffer on the sequencer's
* supply; MODE flips every 8 us, between clock edges, so consecutive rows latch opposite modes; a
* constant 0.1 pA into the photodiode model gives each row a ~5 ke- packet. The sequencer has no
* reset pin and starts itself; the bench starts its row counter at 79, the last cycle of a row, by
* initial conditions on the counter's flip-flops, so the first whole row starts at the first rising
* clock edge (50 ns) and no warm-up row is simulated.
* Definition (specification, "Column power"): the mean power drawn from VDDA, VDDD, the 2.5 V
* reference and the bias pin (5 uA times the pin's voltage) over whole rows read in both modes.
* Printed by benches/post/power.py: column_uw (two whole rows, one in each mode; limit <= 200 uW at
* tt), row_hcg_uw and row_lcg_uw (each row alone), vdda_uw, vddd_uw (all of VDDD: the sequencer and
* the level shifters' input inverters), seq_uw (the sequencer's own share of it, R12), vrst_uw,
* ibias_uw. The post fails unless the two rows were read in opposite modes.
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.include $ROOT/build/seq/powdcg_seq_cells.spice
* gear, reltol 1e-4, trtol 1, abstol 100 pA, vntol 10 uV and gmin 1e-12 S: with looser settings
* (reltol 1e-3, trtol 3 or 7, the trapezoidal method) the kit's standard cells stop at a clock edge
* with 'timestep too small' (at the clock buffer's inner node). In runs with the clock shifted by
* -0.3 to +0.5 ns or given 1.2 ns edges, one of four stopped without abstol and vntol, none of
* twenty-odd with them; gmin 1e-12 ran about 20 % faster at the same load, and column_uw agreed
* within 0.01 uW (docs/design-notes.md, "Power bench too slow for CI"). 100 pA, 10 uV and 1 pS (the
* pixel's fd leak of docs/design-notes.md, "fd and PD drift", is no matter here) are nothing against
* the microwatts measured. rshunt 1 TOhm from every node gives the nodes that only capacitors hold
* (held outputs, sampled nodes) a DC path, so the operating point converges; it adds 3.3 pA a node.
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12 abstol=1e-10 vntol=1e-5 gmin=1e-12
.param vrst=2.5

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* the sequencer's own VDDD source, at the same voltage, so that its share is read apart
VDDD_SEQ vddd_seq 0 {vddd}
VRST vrst 0 {vrst}
* the bench's 5 uA into the IBIAS pin, from an ideal source: its power is 5 uA times the pin voltage
IBIAS 0 ibias 5u

* row clock: 10 MHz, rising edges at 50 ns + k * 100 ns, through a kit buffer on the sequencer supply
VCLK clk_src 0 PULSE(0 {vddd} 50n 1n 1n 49n 100n)
XCLKBUF clk clk_src vddd_seq 0 sg13g2_buf_1
* MODE: high for 8 us, low for 8 us; its edges at whole microseconds never meet a clock edge
VMODE mode 0 PULSE(0 {vddd} 8u 1n 1n 8u 16u)

* the counter at 79 at the operating point (.ic on each counter flip-flop's output and slave latch,
* written by scripts/synth_seq.sh for this XSEQ); every other flip-flop is loaded at the first edge
.include $ROOT/build/seq/powdcg_seq_start79.spice
XSEQ vddd_seq 0 clk mode rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in powdcg_seq_cells
XCOL vdda vddd 0 vrst ibias pd rs_in rst_n_in dcg_in tx_in az_in shr_in shs_in outr outs column
XPD pd 0 qin pd_model
* ~5 ke- a row: 0.1 pA for 8 us is 5.0 ke-
IPH 0 qin 0.1p
* the next stage's input on each held output
CNEXT_R outr 0 1p
CNEXT_S outs 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save rs_in dcg_in vdda vddd vddd_seq vrst ibias i(vdda) i(vddd) i(vddd_seq) i(vrst)
* two whole rows from the first rising clock edge (50 ns), and 0.25 us beyond
tran 5n 16.3u
* the post script (benches/post/power.py) finds the rows and averages; it fails on a run that ends
* before the second whole row does
wrdata power_wave.txt v(rs_in) v(dcg_in) v(vdda) v(vddd) v(vddd_seq) v(vrst) v(ibias) i(vdda) i(vddd) i(vddd_seq) i(vrst)
.endc
.end
