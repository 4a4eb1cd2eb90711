// powdcg_seq: the row sequencer of the powdcg column readout.
//
// One row is 80 cycles of the 10 MHz row clock (8.0 us). Cycle n is the clock period that
// starts at the rising edge on which the row counter enters n; every output is a flip-flop
// loaded on that same edge from a decode of the counter's next value, so the outputs change
// together, one clock-to-Q after the edge, and carry no decoding glitch.
//
//   cycle  event (architecture, section "Row timing")
//   0      rs up, rst_n down (fd hard reset to VRST), az up; MODE latched
//   1      dcg <- latched MODE (DCG changes only while the reset holds fd)
//   10     rst_n up
//   19     az down, shr up (SHR window opens)
//   39     shr down (SHR sample)
//   40     tx up, shs up
//   50     tx down (SHS window opens)
//   70     shs down (SHS sample)
//   71-77  flush: rst_n down 71, tx up 72, tx down 76, rst_n up 77
//   78     rs down
//
// Ports (all at the VDDD level, 1.2 V): clk, the row clock; mode, 1 = HCG (dcg high turns the
// PMOS DCG off), 0 = LCG, sampled only at the edge that starts cycle 0. Outputs are active high
// except rst_n (low = the PMOS reset on).
//
// Self-starting, no reset pin: the 7-bit counter counts 0..79 and its next value is 0 from 79
// and from every out-of-range value (80..127), so any start state enters cycle 0 within one
// row, and every row from then on is clean.
module powdcg_seq (
    input  logic clk,
    input  logic mode,
    output logic rs,
    output logic rst_n,
    output logic dcg,
    output logic tx,
    output logic az,
    output logic shr,
    output logic shs
);
  localparam int unsigned RowCycles = 80;

  logic [6:0] count;
  logic [6:0] count_next;
  logic       mode_latched;

  // Counter: 0..79, then 0; any value outside the row wraps to 0 at once.
  always_comb begin
    if (count >= 7'(RowCycles - 1)) count_next = 7'd0;
    else count_next = count + 7'd1;
  end

  always_ff @(posedge clk) count <= count_next;

  // MODE is sampled once a row, on the edge that starts cycle 0.
  always_ff @(posedge clk) begin
    if (count_next == 7'd0) mode_latched <= mode;
  end

  // DCG takes the latched MODE on the edge that starts cycle 1, while rst_n is low (cycles 0-9),
  // and holds it for the rest of the row.
  always_ff @(posedge clk) begin
    if (count_next == 7'd1) dcg <= mode_latched;
  end

  // Phase outputs, registered from the decode of the cycle being entered.
  always_ff @(posedge clk) begin
    rs    <= (count_next <= 7'd77);
    rst_n <= !((count_next <= 7'd9) || (count_next >= 7'd71 && count_next <= 7'd76));
    az    <= (count_next <= 7'd18);
    shr   <= (count_next >= 7'd20 && count_next <= 7'd38);
    shs   <= (count_next >= 7'd40 && count_next <= 7'd69);
    tx    <= (count_next >= 7'd40 && count_next <= 7'd49) ||
             (count_next >= 7'd72 && count_next <= 7'd75);
  end
endmodule
