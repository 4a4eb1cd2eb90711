// Test bench of powdcg_seq (Icarus Verilog, -g2012), driven by tests/test_seq.py
//
// The expected outputs come from the row timing written as an event list, so the reference is
// not a copy of the sequencer's decode. Outputs are compared at the middle of each cycle (the
// falling clock edge). The case is chosen by a plusarg of its own name; each prints
// "PASS <case>" or "FAIL <case>: ..." lines and ends with $finish after a PASS line, or $fatal.
`timescale 1ns / 1ps
module tb_powdcg_seq;
  localparam int RowCycles = 80;
  localparam real HalfPeriod = 50.0;  // 10 MHz row clock

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic mode = 1'b1;
  logic rs, rst_n, dcg, tx, az, shr, shs, valid, held_mode;
  int errors = 0;
  int seed = 7;  // fixed seed of the mid-cycle MODE toggles

  powdcg_seq dut (.clk(clk), .reset_n(reset_n), .mode(mode), .rs(rs), .rst_n(rst_n), .dcg(dcg),
                  .tx(tx), .az(az), .shr(shr), .shs(shs), .valid(valid), .held_mode(held_mode));

  // ---- reference: the row timing as events (cycle, output, level) ----
  typedef struct packed {
    logic rs, rst_n, tx, az, shr, shs;
  } phases_t;

  // the levels of cycle 79 (rs rst_n tx az shr shs), which the reset holds
  localparam phases_t Idle = 6'b010000;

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

  // valid rises with the SHS sample (cycle 70) and falls as the next SHR window opens (cycle 19);
  // it rises only once a flush since the release (ending as cycle 76 is entered) has run
  localparam int ValidRise = 70;
  localparam int ValidFall = 19;
  localparam int FlushEnd = 76;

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

  function automatic phases_t phases_now();
    phases_t got;
    got.rs = rs;
    got.rst_n = rst_n;
    got.tx = tx;
    got.az = az;
    got.shr = shr;
    got.shs = shs;
    return got;
  endfunction

  // Every output at its reset level.
  task automatic check_idle(string name, string when);
    if (phases_now() !== Idle || dcg !== 1'b0 || valid !== 1'b0 || held_mode !== 1'b0)
      fail(name, $sformatf("%s: rs rst_n tx az shr shs = %b dcg %b valid %b held_mode %b, expected %b 0 0 0",
                           when, phases_now(), dcg, valid, held_mode, Idle));
  endtask

  // Run `rows` rows from cycle 0 after a reset, with valid low; modes[r] is MODE at the edge that
  // starts row r, and `flushed` says whether a flush has run since the release. When toggle_mode
  // is set, MODE is also driven to the opposite level at every other edge and mid-cycle, so only
  // a sequencer that samples it at cycle 0 alone passes.
  task automatic run_rows(string name, int rows, logic modes[], bit toggle_mode, bit flushed);
    logic latched;
    logic want_valid;
    logic want_held;
    latched = 1'bx;
    want_valid = 1'b0;
    want_held = 1'bx;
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
        if (phases_now() !== expected[c])
          fail(name, $sformatf("row %0d cycle %0d: rs rst_n tx az shr shs = %b, expected %b",
                               r, c, phases_now(), expected[c]));
        // dcg is set at cycle 1; at cycle 0 it still holds the previous row's mode
        if (c >= 1 && dcg !== latched)
          fail(name, $sformatf("row %0d cycle %0d: dcg = %b, expected %b", r, c, dcg, latched));
        if (c == 0 && r > 0 && dcg !== modes[r-1])
          fail(name, $sformatf("row %0d cycle 0: dcg = %b, expected the last row's %b", r, dcg,
                               modes[r-1]));
        if (c == 0 && r == 0 && dcg !== 1'b0)
          fail(name, $sformatf("row 0 cycle 0: dcg = %b, expected its reset level 0", dcg));

        // valid and held_mode against the held pair
        if (c == ValidFall) want_valid = 1'b0;
        if (c == ValidRise && flushed) begin
          want_valid = 1'b1;
          want_held = modes[r];
        end
        if (c == FlushEnd) flushed = 1'b1;
        if (valid !== want_valid)
          fail(name, $sformatf("row %0d cycle %0d: valid = %b, expected %b", r, c, valid,
                               want_valid));
        if (want_valid === 1'b1 && held_mode !== want_held)
          fail(name, $sformatf("row %0d cycle %0d: held_mode = %b, expected %b", r, c, held_mode,
                               want_held));
      end
    end
  endtask

  // Hold RESET_N low for `cycles` cycles, checking the idle levels mid-cycle, then release it
  // `offset` ns after a rising edge. The first row starts on the third rising edge after the
  // release, and the task returns just after the second, with every output still idle.
  task automatic reset_and_release(string name, int cycles, real offset);
    reset_n = 1'b0;
    repeat (cycles) begin
      @(negedge clk);
      check_idle(name, "in reset");
    end
    @(posedge clk);
    #(offset);
    reset_n = 1'b1;
    for (int k = 0; k < 2; k++) begin
      @(posedge clk);
      #1.0;
      check_idle(name, $sformatf("%0d edges after the release", k + 1));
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

  task automatic finish_case(string name);
    if (errors == 0) begin
      $display("PASS %s", name);
      $finish;
    end else begin
      $display("FAIL %s: %0d mismatches", name, errors);
      $fatal(1);
    end
  endtask

  // Assert RESET_N `offset` ns into cycle `cycle` of a row started from reset. Every output
  // goes idle before the next clock edge and stays so, the next row after the release is clean,
  // and valid stays low until its SHS sample.
  task automatic reset_mid_row(string name, int cycle, real offset);
    logic modes[];
    modes = '{1'b1};
    reset_and_release(name, 3, 20.0);
    if (cycle > 0) run_rows(name, 1, modes, 0, 1'b0);
    // from the middle of cycle 79 (or just after the release) on to the chosen cycle
    repeat (cycle + 1) @(posedge clk);
    #(offset);
    reset_n = 1'b0;
    #1.0;
    check_idle(name, $sformatf("1 ns after RESET_N fell in cycle %0d", cycle));
    modes = '{1'b0, 1'b1};
    reset_and_release(name, 4, 70.0);
    run_rows(name, 2, modes, 0, 1'b0);
  endtask

  initial begin
    int start;
    int cycle;
    int edges_to_row;
    logic modes[];
    if ($test$plusargs("events_hcg")) begin
      modes = '{1'b1, 1'b1, 1'b1};
      reset_and_release("events_hcg", 3, 20.0);
      run_rows("events_hcg", 3, modes, 0, 1'b0);
      finish_case("events_hcg");
    end else if ($test$plusargs("events_lcg")) begin
      modes = '{1'b0, 1'b0, 1'b0};
      reset_and_release("events_lcg", 3, 20.0);
      run_rows("events_lcg", 3, modes, 0, 1'b0);
      finish_case("events_lcg");
    end else if ($test$plusargs("events_alternating")) begin
      modes = '{1'b1, 1'b0, 1'b1, 1'b0};
      reset_and_release("events_alternating", 3, 20.0);
      run_rows("events_alternating", 4, modes, 0, 1'b0);
      finish_case("events_alternating");
    end else if ($test$plusargs("mode_sampling")) begin
      modes = '{1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
      reset_and_release("mode_sampling", 3, 20.0);
      run_rows("mode_sampling", 6, modes, 1, 1'b0);
      finish_case("mode_sampling");
    end else if ($test$plusargs("dcg_in_reset")) begin
      modes = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
      reset_and_release("dcg_in_reset", 3, 20.0);
      dcg_watch = 1'b1;
      run_rows("dcg_in_reset", 7, modes, 1, 1'b0);
      dcg_watch = 1'b0;
      finish_case("dcg_in_reset");
    end else if ($test$plusargs("power_up")) begin
      // RESET_N low from power-up for 100 cycles, released 1 ns before a rising edge
      modes = '{1'b1, 1'b0};
      reset_and_release("power_up", 100, 99.0);
      run_rows("power_up", 2, modes, 0, 1'b0);
      finish_case("power_up");
    end else if ($test$plusargs("reset_mid_row")) begin
      if (!$value$plusargs("cycle=%d", cycle)) begin
        $display("FAIL reset_mid_row: no +cycle=N");
        $fatal(1);
      end
      reset_mid_row("reset_mid_row", cycle, 30.0);
      finish_case($sformatf("reset_mid_row %0d", cycle));
    end else if ($test$plusargs("self_start")) begin
      if (!$value$plusargs("start=%d", start)) begin
        $display("FAIL self_start: no +start=N");
        $fatal(1);
      end
      reset_and_release("self_start", 3, 20.0);
      // a state the counter can be upset into, set mid-cycle
      @(negedge clk);
      dut.count = 7'(start);
      // from 79 and from out-of-range values the next edge starts cycle 0; else 80 - start
      edges_to_row = start >= RowCycles - 1 ? 1 : RowCycles - start;
      // wait until just before the edge that should start the first clean row
      repeat (edges_to_row - 1) @(posedge clk);
      // the forced count passes cycle 76, and so runs a flush, only from below it
      modes = '{1'b0, 1'b1};
      run_rows("self_start", 2, modes, 0, start < FlushEnd);
      finish_case($sformatf("self_start %0d", start));
    end else begin
      $display("FAIL: no known case given");
      $fatal(1);
    end
  end
endmodule
