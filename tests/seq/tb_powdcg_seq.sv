// Test bench of powdcg_seq (Icarus Verilog, -g2012), driven by tests/test_seq.py.
//
// The expected phases come from the row timing written as an event list (architecture, section
// "Row timing"): each output keeps its level until an event at its cycle changes it, so the
// reference is not a copy of the sequencer's decode. Outputs are compared at the middle of each
// cycle (the falling clock edge). Select the case with +NAME (and +start=N for self_start):
//   events_hcg, events_lcg, events_alternating  every event cycle over rows in both modes
//   mode_sampling   MODE toggled on every other edge and mid-cycle: dcg follows only the
//                   value present at the edge that starts cycle 0
//   dcg_in_reset    dcg changes only while rst_n is low (the reset holds fd)
//   self_start      counter forced to +start=N, then the first row that starts within one row
//                   of it is clean
// Prints "PASS <case>" or "FAIL <case>: ..." lines; ends with $finish after a PASS line, or
// $fatal.
`timescale 1ns / 1ps
module tb_powdcg_seq;
  localparam int RowCycles = 80;
  localparam real HalfPeriod = 50.0;  // 10 MHz row clock

  logic clk = 1'b0;
  logic mode = 1'b1;
  logic rs, rst_n, dcg, tx, az, shr, shs;
  int errors = 0;
  int seed = 7;  // fixed seed of the mid-cycle MODE toggles

  powdcg_seq dut (.clk(clk), .mode(mode), .rs(rs), .rst_n(rst_n), .dcg(dcg), .tx(tx), .az(az),
                  .shr(shr), .shs(shs));

  // ---- reference: the row timing as events (cycle, output, level) ----
  typedef struct packed {
    logic rs, rst_n, tx, az, shr, shs;
  } phases_t;

  phases_t expected[RowCycles];

  function automatic phases_t apply_events(int cycle, phases_t p);
    case (cycle)
      0: begin p.rs = 1; p.rst_n = 0; p.az = 1; end
      10: p.rst_n = 1;
      19: p.az = 0;
      20: p.shr = 1;
      39: p.shr = 0;
      40: begin p.tx = 1; p.shs = 1; end
      50: p.tx = 0;
      70: p.shs = 0;
      71: p.rst_n = 0;
      72: p.tx = 1;
      76: p.tx = 0;
      77: p.rst_n = 1;
      78: p.rs = 0;
      default: ;
    endcase
    return p;
  endfunction

  initial begin
    phases_t p;
    // two passes: the levels at cycle 79 carry into the next row's cycle 0
    p = '0;
    for (int pass = 0; pass < 2; pass++)
      for (int c = 0; c < RowCycles; c++) begin
        p = apply_events(c, p);
        expected[c] = p;
      end
  end

  // ---- clock ----
  always #(HalfPeriod) clk = ~clk;

  task automatic fail(string name, string what);
    errors++;
    if (errors <= 20) $display("FAIL %s: %s", name, what);
  endtask

  // Compare the phases of one cycle (called at the falling edge, mid-cycle).
  task automatic check_cycle(string name, int row, int cycle, logic exp_dcg, bit check_dcg);
    phases_t got;
    got.rs = rs;
    got.rst_n = rst_n;
    got.tx = tx;
    got.az = az;
    got.shr = shr;
    got.shs = shs;
    if (got !== expected[cycle])
      fail(name, $sformatf("row %0d cycle %0d: rs rst_n tx az shr shs = %b, expected %b",
                           row, cycle, got, expected[cycle]));
    if (check_dcg && dcg !== exp_dcg)
      fail(name, $sformatf("row %0d cycle %0d: dcg = %b, expected %b", row, cycle, dcg, exp_dcg));
  endtask

  // Put the counter at a known place: the rising edge that follows enters cycle 0.
  task automatic align_to_row_start();
    @(negedge clk);
    dut.count = 7'(RowCycles - 1);
  endtask

  // Run `rows` rows from cycle 0; modes[r] is MODE at the edge that starts row r. When
  // toggle_mode is set, MODE is also driven to the opposite level at every other edge and
  // mid-cycle, so only a sequencer that samples it at cycle 0 alone passes.
  task automatic run_rows(string name, int rows, logic modes[], bit toggle_mode);
    logic latched;
    latched = 1'bx;
    for (int r = 0; r < rows; r++) begin
      for (int c = 0; c < RowCycles; c++) begin
        // MODE settles 10 ns before the rising edge that starts cycle c
        #(HalfPeriod - 10.0);
        if (c == 0) mode = modes[r];
        else if (toggle_mode) mode = ~modes[r];
        @(posedge clk);
        if (c == 0) latched = modes[r];
        if (toggle_mode) begin
          #5.0;
          mode = 1'($random(seed));
        end
        @(negedge clk);
        // dcg is set at cycle 1; at cycle 0 it still holds the previous row's mode
        check_cycle(name, r, c, latched, c >= 1);
        if (c == 0 && r > 0 && dcg !== modes[r-1])
          fail(name, $sformatf("row %0d cycle 0: dcg = %b, expected the last row's %b", r, dcg,
                               modes[r-1]));
      end
    end
  endtask

  // dcg may change only while rst_n is low before and after the change.
  logic dcg_watch = 1'b0;
  logic dcg_prev, rst_n_prev;
  always @(posedge clk) begin
    dcg_prev = dcg;
    rst_n_prev = rst_n;
    #20.0;
    if (dcg_watch && dcg !== dcg_prev && (rst_n_prev !== 1'b0 || rst_n !== 1'b0))
      fail("dcg_in_reset", $sformatf("dcg changed %b -> %b at %0t with rst_n %b -> %b",
                                     dcg_prev, dcg, $time, rst_n_prev, rst_n));
  end

  // The case is chosen by a plusarg of its own name (+events_hcg, ..., +self_start +start=N).
  task automatic finish_case(string name);
    if (errors == 0) begin
      $display("PASS %s", name);
      $finish;
    end else begin
      $display("FAIL %s: %0d mismatches", name, errors);
      $fatal(1);
    end
  endtask

  initial begin
    int start;
    int edges_to_row;
    logic modes[];
    if ($test$plusargs("events_hcg")) begin
      modes = '{1'b1, 1'b1, 1'b1};
      align_to_row_start();
      run_rows("events_hcg", 3, modes, 0);
      finish_case("events_hcg");
    end else if ($test$plusargs("events_lcg")) begin
      modes = '{1'b0, 1'b0, 1'b0};
      align_to_row_start();
      run_rows("events_lcg", 3, modes, 0);
      finish_case("events_lcg");
    end else if ($test$plusargs("events_alternating")) begin
      modes = '{1'b1, 1'b0, 1'b1, 1'b0};
      align_to_row_start();
      run_rows("events_alternating", 4, modes, 0);
      finish_case("events_alternating");
    end else if ($test$plusargs("mode_sampling")) begin
      modes = '{1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
      align_to_row_start();
      run_rows("mode_sampling", 6, modes, 1);
      finish_case("mode_sampling");
    end else if ($test$plusargs("dcg_in_reset")) begin
      modes = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
      align_to_row_start();
      dcg_watch = 1'b1;
      run_rows("dcg_in_reset", 7, modes, 1);
      dcg_watch = 1'b0;
      finish_case("dcg_in_reset");
    end else if ($test$plusargs("self_start")) begin
      if (!$value$plusargs("start=%d", start)) begin
        $display("FAIL self_start: no +start=N");
        $fatal(1);
      end
      // a state the counter can power up in, set mid-cycle
      @(negedge clk);
      dut.count = 7'(start);
      // from 79 and from out-of-range values the next edge starts cycle 0; else 80 - start
      edges_to_row = start >= RowCycles - 1 ? 1 : RowCycles - start;
      // wait until just before the edge that should start the first clean row
      repeat (edges_to_row - 1) @(posedge clk);
      modes = '{1'b0, 1'b1};
      run_rows("self_start", 2, modes, 0);
      finish_case($sformatf("self_start %0d", start));
    end else begin
      $display("FAIL: no known case given");
      $fatal(1);
    end
  end
endmodule
