Column power at typical: the whole column, its sequencer as sg13g2 standard-cell transistors (R12)
* What it runs: the column (cells/column.spice: row drivers, switch level shifters, pixel, load,
* bias, CDS amplifier, with the array's row-line and column-line loads) driven by the sequencer
* synthesised to the kit's standard cells (build/seq/powdcg_seq_cells.spice, made by
* scripts/synth_seq.sh; the cells' transistor netlists are the kit's, supplied with the models), so
* the sequencer's own VDDD current is simulated, not left out as d_cosim would (R12).
* Stimulus: the 10 MHz row clock at the VDDD level through a kit clock buffer on the sequencer's
* supply; MODE flips every 8 us, between clock edges, so consecutive rows latch opposite modes; a
* constant 0.1 pA into the photodiode model gives each row a ~5 ke- packet. The sequencer has no
* reset pin and starts itself: the first row that starts after 0.5 us is the first one measured.
* Definition (specification, "Column power"): the mean power drawn from VDDA, VDDD, the 2.5 V
* reference and the bias pin (5 uA times the pin's voltage) over whole rows read in both modes.
* Printed: column_uw (two whole rows, one in each mode; limit <= 200 uW at tt), row_hcg_uw and
* row_lcg_uw (each row alone), vdda_uw, vddd_uw (all of VDDD: the sequencer and the level shifters'
* input inverters), seq_uw (the sequencer's own share of it, R12), vrst_uw, ibias_uw.
.include $ROOT/cells/column.spice
.include $ROOT/benches/lib/pd_model.spice
.include $ROOT/build/seq/powdcg_seq_cells.spice
* gear, reltol 1e-4 and trtol 1: with the default trtol the kit's standard cells stop at a clock edge
* with 'timestep too small' (at the clock buffer's inner node). rshunt 1 TOhm from every node gives
* the nodes that only capacitors hold (held outputs, sampled nodes) a DC path, so the operating point
* converges; it adds 3.3 pA a node, nothing next to the microwatts measured here.
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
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
save rs_in dcg_in vdda vddd vddd_seq vrst ibias i(vdda) i(vddd) i(vddd_seq) i(vrst)
* up to one row of start-up, then two whole rows
tran 5n 26u
* the first row that starts after 0.5 us: rs_in rises at its cycle 0
let half = v(vddd)[0] / 2
meas tran t_row_a when v(rs_in)=$&half rise=1 td=0.5u
let t_row_b = t_row_a + 8u
let t_row_end = t_row_a + 16u
* each row's mode, from dcg_in in the middle of the row (set at cycle 1)
let t_mid_a = t_row_a + 4u
let t_mid_b = t_row_b + 4u
meas tran dcg_a find v(dcg_in) at=$&t_mid_a
meas tran dcg_b find v(dcg_in) at=$&t_mid_b
* power drawn from each supply (a source's current flows into its + node)
let p_vdda = -v(vdda) * i(vdda)
let p_vddd = -v(vddd) * i(vddd) - v(vddd_seq) * i(vddd_seq)
let p_seq = -v(vddd_seq) * i(vddd_seq)
let p_vrst = -v(vrst) * i(vrst)
let p_ibias = 5e-6 * v(ibias)
let p_column = p_vdda + p_vddd + p_vrst + p_ibias
meas tran w_column avg p_column from=$&t_row_a to=$&t_row_end
meas tran w_row_a avg p_column from=$&t_row_a to=$&t_row_b
meas tran w_row_b avg p_column from=$&t_row_b to=$&t_row_end
meas tran w_vdda avg p_vdda from=$&t_row_a to=$&t_row_end
meas tran w_vddd avg p_vddd from=$&t_row_a to=$&t_row_end
meas tran w_seq avg p_seq from=$&t_row_a to=$&t_row_end
meas tran w_vrst avg p_vrst from=$&t_row_a to=$&t_row_end
meas tran w_ibias avg p_ibias from=$&t_row_a to=$&t_row_end
* both modes must have been read: one row HCG (dcg high), the other LCG
let hcg_a = dcg_a > half
let hcg_b = dcg_b > half
if hcg_a = hcg_b
  echo "Error: the two measured rows were read in one mode (dcg_in $&dcg_a V, $&dcg_b V)"
  quit 1
end
* figures: each from a vector its meas made (a failed meas leaves none, and the let stops the deck)
let column_uw = w_column * 1e6
let vdda_uw = w_vdda * 1e6
let vddd_uw = w_vddd * 1e6
let seq_uw = w_seq * 1e6
let vrst_uw = w_vrst * 1e6
let ibias_uw = w_ibias * 1e6
if hcg_a
  let row_hcg_uw = w_row_a * 1e6
  let row_lcg_uw = w_row_b * 1e6
else
  let row_hcg_uw = w_row_b * 1e6
  let row_lcg_uw = w_row_a * 1e6
end
print column_uw row_hcg_uw row_lcg_uw vdda_uw vddd_uw seq_uw vrst_uw ibias_uw
.endc
.end
