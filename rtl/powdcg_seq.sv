// Row sequencer of the powdcg column. A counter of 80 cycles, started two edges after RESET_N is
// released, registers the pixel and CDS phases of each row from the cycle it enters. MODE is
// latched at cycle 0 and set on DCG at cycle 1, while the reset holds fd. VALID flags the held
// pair from its SHS sample to the next SHR window, once a flush has run since the release.
module powdcg_seq (
    input  logic clk,
    input  logic reset_n,
    input  logic mode,
    output logic rs,
    output logic rst_n,
    output logic dcg,
    output logic tx,
    output logic az,
    output logic shr,
    output logic shs,
    output logic valid,
    output logic held_mode
);
  localparam int unsigned RowCycles = 80;

  logic [1:0] reset_sync;
  logic       run_n;
  logic [6:0] count;
  logic [6:0] count_next;
  logic       mode_latched;
  logic       exposed;

  // RESET_N clears every flip-flop at once, and its release reaches the row logic two clock
  // edges later, through this synchroniser.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Counter: 0..79, then 0; any value outside the row wraps to 0 at once. In reset it waits at
  // 79, so the first edge after the release enters cycle 0.
  always_comb begin
    if (count >= 7'(RowCycles - 1)) count_next = 7'd0;
    else count_next = count + 7'd1;
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) count <= 7'(RowCycles - 1);
    else count <= count_next;
  end

  // MODE is sampled once a row, on the edge that starts cycle 0.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) mode_latched <= 1'b0;
    else if (count_next == 7'd0) mode_latched <= mode;
  end

  // DCG takes the latched MODE on the edge that starts cycle 1, while rst_n is low (cycles 0-9),
  // and holds it for the rest of the row. A reset clears it to LCG at once, even mid-row with fd
  // floating, since nothing else gives it a known level while the reset holds the sequencer
  // before the clock runs. The row it cuts, and the next, are never flagged valid.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) dcg <= 1'b0;
    else if (count_next == 7'd1) dcg <= mode_latched;
  end

  // Phase outputs, registered from the decode of the cycle being entered. In reset they take
  // their levels of cycle 79.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      rs    <= 1'b0;
      rst_n <= 1'b1;
      az    <= 1'b0;
      shr   <= 1'b0;
      shs   <= 1'b0;
      tx    <= 1'b0;
    end else begin
      rs    <= (count_next <= 7'd77);
      rst_n <= !((count_next <= 7'd9) || (count_next >= 7'd71 && count_next <= 7'd76));
      az    <= (count_next <= 7'd18);
      shr   <= (count_next >= 7'd20 && count_next <= 7'd38);
      shs   <= (count_next >= 7'd40 && count_next <= 7'd69);
      tx    <= (count_next >= 7'd40 && count_next <= 7'd49) ||
               (count_next >= 7'd72 && count_next <= 7'd75);
    end
  end

  // The first row after a release reads whatever the photodiode gathered during the reset, so
  // its pair is not flagged. A pair counts once a flush since the release (tx falling with fd
  // held, entering cycle 76) has started the exposure it reads.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) exposed <= 1'b0;
    else if (count_next == 7'd76) exposed <= 1'b1;
  end

  // The held pair is valid from the SHS sample (entering cycle 70) until the next SHR window
  // opens (entering cycle 19), and held_mode gives the mode it was read in.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      valid     <= 1'b0;
      held_mode <= 1'b0;
    end else if (count_next == 7'd70 && exposed) begin
      valid     <= 1'b1;
      held_mode <= mode_latched;
    end else if (count_next == 7'd19) begin
      valid <= 1'b0;
    end
  end
endmodule
