// powdcg_seq_cosim: the bench wrapper that ngspice's d_cosim loads (built by
// scripts/build_cosim.sh with Verilator through ngspice's vlnggen script).
//
// vlnggen may list a module's ports in another order than they are declared, so the wrapper has
// one input vector and one output vector, whose bits d_cosim connects most significant first:
//   mode_clk = {mode, clk}                            ->  A... [MODE CLK] [...]
//   phases   = {rs, rst_n, dcg, tx, az, shr, shs}     ->  A... [...] [RS RST_N DCG TX AZ SHR SHS]
//
// The sequencer has no reset pin and starts itself from any state (tests/test_seq.py). So that a
// bench knows where its rows begin, the wrapper alone sets the whole state to zero at time zero
// (counter at cycle 0, phases low, LCG latched): the first rising clock edge enters cycle 1, that
// partial row is the bench's warm-up, and the first whole row starts at the 80th rising edge
// (7.95 us with edges at 50 ns + k * 100 ns). The sequencer itself is unchanged.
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
