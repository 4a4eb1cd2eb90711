// Bench wrapper of the sequencer for d_cosim
// vlnggen may reorder a module's ports, so the wrapper has one input vector and one output vector.
module powdcg_seq_cosim (
    input  wire [2:0] reset_mode_clk,
    output wire [6:0] phases
);
  wire rs, rst_n, dcg, tx, az, shr, shs;

  powdcg_seq seq (
      .clk      (reset_mode_clk[0]),
      .mode     (reset_mode_clk[1]),
      .reset_n  (reset_mode_clk[2]),
      .rs       (rs),
      .rst_n    (rst_n),
      .dcg      (dcg),
      .tx       (tx),
      .az       (az),
      .shr      (shr),
      .shs      (shs),
      .valid    (),
      .held_mode()
  );

  assign phases = {rs, rst_n, dcg, tx, az, shr, shs};
endmodule
