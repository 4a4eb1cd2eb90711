// Row sequencer of the powdcg column. A counter runs through the 80 cycles of a row and every
// phase is a flip-flop loaded from a decode of the counter's next value, so the phases change
// together one clock-to-Q after their edge, without glitches. MODE is sampled at the edge that
// starts cycle 0 and reaches dcg at cycle 1, while the reset holds fd.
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
