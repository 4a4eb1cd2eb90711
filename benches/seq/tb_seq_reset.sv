// Reset test of the row sequencer, counting unknown outputs after RESET_N's release
`timescale 1ns / 1ps
module tb_seq_reset;
  localparam real HalfPeriod = 50.0;  // 10 MHz row clock
  localparam int Cycles = 400;        // five rows after the release

  logic clk = 1'b0;
  logic reset_n;
  logic mode = 1'b0;
  logic rs, rst_n, dcg, tx, az, shr, shs, valid, held_mode;
  int edges = 0;
  int unknowns = 0;
  bit released = 1'b0;

  `DUT dut (.clk(clk), .reset_n(reset_n), .mode(mode), .rs(rs), .rst_n(rst_n), .dcg(dcg), .tx(tx),
            .az(az), .shr(shr), .shs(shs), .valid(valid), .held_mode(held_mode));

  always #(HalfPeriod) clk = ~clk;

  // Every flip-flop starts unknown, since nothing has an initial value. +no_reset leaves RESET_N
  // high from power-up, which must show unknowns.
  initial begin
    reset_n = $test$plusargs("no_reset") ? 1'b1 : 1'b0;
    repeat (4) @(negedge clk);
    #20.0;
    reset_n = 1'b1;
    released = 1'b1;
  end

  // each output, 1 ns after each clock edge, once RESET_N is high
  always @(clk) begin
    logic [8:0] levels;
    if (released) begin
      #1.0;
      edges++;
      levels = {rs, rst_n, dcg, tx, az, shr, shs, valid, held_mode};
      for (int k = 0; k < 9; k++) if (levels[k] === 1'bx || levels[k] === 1'bz) unknowns++;
    end
  end

  // MODE alternates row by row from the release on
  always @(posedge clk) if (released && edges % 160 == 0) mode <= ~mode;

  initial begin
    wait (edges == 2 * Cycles);
    #1.0;
    $display("tally edges %0d unknowns %0d", edges, unknowns);
    $finish;
  end
endmodule
