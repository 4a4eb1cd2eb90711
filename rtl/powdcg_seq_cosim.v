// Bench wrapper of the sequencer for d_cosim. vlnggen may reorder a module's ports, so the wrapper
// has one input vector {mode, clk} and one output vector {rs, rst_n, dcg, tx, az, shr, shs}. It
// starts the state at zero so that a bench knows where its rows begin: the first whole row starts
// at the 80th rising clock edge.
module powdcg_seq_cosim (
    input  wire [1:0] mode_clk,
    output wire [6:0] phases
);
  wire rs, rst_n, dcg, tx, az, shr, shs;

  powdcg_seq seq (
      .clk  (mode_clk[0]),
      .mode (mode_clk[1]),
      .rs   (rs),
      .rst_n(rst_n),
      .dcg  (dcg),
      .tx   (tx),
      .az   (az),
      .shr  (shr),
      .shs  (shs)
  );

  assign phases = {rs, rst_n, dcg, tx, az, shr, shs};

  // Bench start state (simulation only): all zero, stated rather than left to the simulator.
  initial begin
    seq.count = 7'd0;
    seq.mode_latched = 1'b0;
    seq.dcg = 1'b0;
    seq.rs = 1'b0;
    seq.rst_n = 1'b0;
    seq.tx = 1'b0;
    seq.az = 1'b0;
    seq.shr = 1'b0;
    seq.shs = 1'b0;
  end
endmodule
