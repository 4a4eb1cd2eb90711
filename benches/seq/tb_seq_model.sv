// Self-checking bench of the row sequencer driving the column's real-number model
`timescale 1ns / 1ps
module tb_seq_model;
  localparam int RowCycles = 80;
  localparam real HalfPeriod = 50.0;  // 10 MHz row clock
  localparam int Seed = 11;
  // A held pair must match the model's own transfer within 3 mV (several times its read noise)
  // plus 2 % of its signal.
  localparam real TolVolts = 3.0e-3;
  localparam real TolShare = 0.02;
  // packets for the reference reads that give the model's gain in each mode
  localparam real HcgCalibration = 3000.0;
  localparam real LcgCalibration = 12000.0;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic mode = 1'b0;
  real packet_e = 0.0;

  logic rs, rst_n, dcg, tx, az, shr, shs, valid, held_mode;
  real outr, outs;

  `DUT dut (.clk(clk), .reset_n(reset_n), .mode(mode), .rs(rs), .rst_n(rst_n), .dcg(dcg), .tx(tx),
            .az(az), .shr(shr), .shs(shs), .valid(valid), .held_mode(held_mode));

  powdcg_model #(.SEED(Seed)) column (
      .rs(rs), .rst_n(rst_n), .dcg(dcg), .tx(tx), .az(az), .shr(shr), .shs(shs),
      .packet_e(packet_e), .outr(outr), .outs(outs));

  // ---- the row timing as events (cycle, output, level) ----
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

  // The held pair is valid from the SHS sample (entering cycle 70) until the next SHR window
  // opens (entering cycle 19), once a flush since the release (ending as cycle 76 is entered)
  // has started its exposure. dcg takes the row's mode at cycle 1. The packet sits on the
  // photodiode from cycle 20 to 59, across the read's transfer (cycles 40-49) and clear of the
  // flush (72-75).
  localparam int ValidRise = 70;
  localparam int ValidFall = 19;
  localparam int FlushEnd = 76;
  localparam int DcgCycle = 1;
  localparam int PacketOn = 20;
  localparam int PacketOff = 60;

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

  // ---- reference column: the same model played by the row timing itself ----
  logic ref_rs = 1'b0, ref_rst_n = 1'b1, ref_dcg = 1'b0, ref_tx = 1'b0, ref_az = 1'b0;
  logic ref_shr = 1'b0, ref_shs = 1'b0;
  real ref_packet = 0.0;
  real ref_outr, ref_outs;

  powdcg_model #(.SEED(Seed + 1)) reference (
      .rs(ref_rs), .rst_n(ref_rst_n), .dcg(ref_dcg), .tx(ref_tx), .az(ref_az), .shr(ref_shr),
      .shs(ref_shs), .packet_e(ref_packet), .outr(ref_outr), .outs(ref_outs));

  always #(HalfPeriod) clk = ~clk;

  // ---- tallies ----
  int checks = 0;
  int failures = 0;
  int seed = Seed;

  task automatic check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.2f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // OUTR may move only at an SHR sample (shr falling), OUTS only at an SHS sample.
  int shr_samples = 0, shs_samples = 0;
  int shr_seen = 0, shs_seen = 0;
  real last_outr, last_outs;
  bit outputs_seen = 1'b0;
  always @(negedge shr) shr_samples++;
  always @(negedge shs) shs_samples++;

  task automatic check_samples_only();
    if (outputs_seen) begin
      check(outr == last_outr || shr_samples != shr_seen,
            $sformatf("OUTR moved from %.6f to %.6f V without an SHR sample", last_outr, outr));
      check(outs == last_outs || shs_samples != shs_seen,
            $sformatf("OUTS moved from %.6f to %.6f V without an SHS sample", last_outs, outs));
    end
    last_outr = outr;
    last_outs = outs;
    shr_seen = shr_samples;
    shs_seen = shs_samples;
    outputs_seen = 1'b1;
  endtask

  // ---- expected state of the sequencer ----
  bit in_reset = 1'b1;
  int edges_since_release = 0;
  int cycle = RowCycles - 1;
  logic latched = 1'b0;
  logic want_dcg = 1'b0;
  logic want_valid = 1'b0;
  logic want_held = 1'b0;
  bit want_flushed = 1'b0;
  real want_cds = 0.0;
  real want_tolerance = 0.0;
  real held_packet = 0.0;
  real row_packet = 0.0;
  logic row_mode = 1'b0;
  real offset[2];
  real gain[2];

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

  // every output against the expected state, in the middle of a cycle or just after a reset
  task automatic check_outputs(string where);
    bit running;
    running = !in_reset && edges_since_release > 2;
    if (running)
      check(phases_now() === expected[cycle],
            $sformatf("%s, cycle %0d: rs rst_n tx az shr shs = %b, expected %b", where, cycle,
                      phases_now(), expected[cycle]));
    else
      check(phases_now() === Idle,
            $sformatf("%s, idle: rs rst_n tx az shr shs = %b, expected %b", where, phases_now(),
                      Idle));
    check(dcg === want_dcg, $sformatf("%s: dcg = %b, expected %b", where, dcg, want_dcg));
    check(valid === want_valid, $sformatf("%s: valid = %b, expected %b", where, valid, want_valid));
    if (want_valid === 1'b1) begin
      check(held_mode === want_held,
            $sformatf("%s: held_mode = %b, expected the read's mode %b", where, held_mode,
                      want_held));
      check((outs - outr - want_cds) <= want_tolerance && (want_cds - (outs - outr)) <= want_tolerance,
            $sformatf("%s: OUTS - OUTR = %.6f V, expected %.6f V (+- %.6f) for %0.0f e- in %s",
                      where, outs - outr, want_cds, want_tolerance, held_packet,
                      want_held ? "HCG" : "LCG"));
    end
    check_samples_only();
  endtask

  // One clock cycle, from the middle of one to the middle of the next. MODE and the packet are
  // set 10 ns before the rising edge, RESET_N 20 ns after it.
  typedef enum {Hold, Assert, Release} reset_action_t;

  task automatic step(logic next_mode, real next_packet, reset_action_t action);
    int next;
    bit running;
    #(HalfPeriod - 10.0);
    running = !in_reset && edges_since_release >= 2;
    next = (cycle + 1) % RowCycles;
    if (running && next == 0) mode = next_mode;
    else mode = 1'($random(seed));
    if (running && next == PacketOn) packet_e = next_packet;
    if (next == PacketOff || !running) packet_e = 0.0;

    @(posedge clk);
    if (!in_reset && edges_since_release < 3) edges_since_release++;
    if (running) begin
      cycle = next;
      if (cycle == 0) begin
        latched = next_mode;
        row_mode = next_mode;
        row_packet = next_packet;
      end
      if (cycle == DcgCycle) want_dcg = latched;
      if (cycle == ValidFall) want_valid = 1'b0;
      if (cycle == FlushEnd) want_flushed = 1'b1;
      if (cycle == ValidRise && want_flushed) begin
        want_valid = 1'b1;
        want_held = row_mode;
        held_packet = row_packet;
        want_cds = offset[row_mode] + gain[row_mode] * row_packet;
        want_tolerance = TolVolts + TolShare * gain[row_mode] * row_packet;
      end
    end

    #20.0;
    if (action == Assert) begin
      reset_n = 1'b0;
      in_reset = 1'b1;
      edges_since_release = 0;
      cycle = RowCycles - 1;
      want_dcg = 1'b0;
      want_valid = 1'b0;
      want_flushed = 1'b0;
      #1.0;
      check_outputs("1 ns after RESET_N fell");
    end else if (action == Release) begin
      reset_n = 1'b1;
      in_reset = 1'b0;
    end

    @(negedge clk);
    check_outputs($sformatf("row %s %0.0f e-", row_mode ? "HCG" : "LCG", row_packet));
  endtask

  // ---- the analog rules, from the outputs alone ----
  // Read at the middle of every cycle against the cycle before, without the event table. A
  // reset restarts them: the windows it cuts are abandoned, and a dcg move across it is
  // reported, not counted, because the reset clears dcg wherever the row stood.
  localparam int MinWindow = 20;
  typedef enum {AzShrApart, DcgFdHeld, TxAfterShr, ShrWindow, ShsWindow, ValidAfterFlush,
                RuleCount} rule_t;
  int rule_failures[RuleCount];

  task automatic rule(rule_t which, bit ok, string what);
    check(ok, {"rule: ", what});
    if (!ok) rule_failures[which]++;
  endtask

  bit rules_on = 1'b0;
  bit reset_seen = 1'b0;
  logic last_az, last_shr, last_shs, last_tx, last_rst_n, last_dcg, last_valid;
  int sample = 0;
  int az_fell = -1;
  int tx_fell = -1;
  bit flushed = 1'b0;
  bit reset_sampled = 1'b0;

  // what each reset did, for the log
  int resets = 0;
  int dcg_drops = 0;
  int shs_since_release = 0;
  bit reset_reported = 1'b0;
  real reset_time = 0.0;
  real tracked_reset = 0.0;

  always @(negedge reset_n) begin
    reset_seen = 1'b1;
    reset_time = $realtime;
  end

  always @(negedge clk) begin
    sample++;
    if (rules_on && reset_seen) begin
      resets++;
      if (!reset_reported)
        $display("reset at %0.2f us: no pair flagged in %0d SHS samples before the next reset",
                 tracked_reset / 1000.0, shs_since_release);
      if (dcg !== last_dcg) begin
        dcg_drops++;
        $display("reset at %0.2f us: dcg %b -> %b with rst_n %b -> %b (fd floating)",
                 reset_time / 1000.0, last_dcg, dcg, last_rst_n, rst_n);
      end
      tracked_reset = reset_time;
      shs_since_release = 0;
      reset_reported = 1'b0;
      az_fell = -1;
      tx_fell = -1;
      flushed = 1'b0;
      reset_sampled = 1'b0;
    end else if (rules_on) begin
      rule(AzShrApart, !(az && shr) && !(last_az && shr) && !(az && last_shr),
           $sformatf("az %b -> %b and shr %b -> %b in adjacent cycles", last_az, az, last_shr,
                     shr));
      if (dcg !== last_dcg)
        rule(DcgFdHeld, last_rst_n === 1'b0 && rst_n === 1'b0,
             $sformatf("dcg %b -> %b with rst_n %b -> %b, fd not held", last_dcg, dcg,
                       last_rst_n, rst_n));
      if (tx && !last_tx && rst_n)
        rule(TxAfterShr, reset_sampled && !last_shr && !shr,
             "tx rose onto a floating fd before the SHR sample");
      if (!shr && last_shr)
        rule(ShrWindow, az_fell >= 0 && sample - az_fell >= MinWindow,
             $sformatf("SHR sample %0d cycles after az fell", sample - az_fell));
      if (!shs && last_shs) begin
        rule(ShsWindow, tx_fell >= 0 && sample - tx_fell >= MinWindow,
             $sformatf("SHS sample %0d cycles after tx fell", sample - tx_fell));
        shs_since_release++;
      end
      if (valid && !last_valid) begin
        rule(ValidAfterFlush, flushed && !shs && last_shs,
             "valid rose other than at an SHS sample after a flush since the reset");
        if (!reset_reported) begin
          $display("reset at %0.2f us: first pair flagged at SHS sample %0d after the release",
                   tracked_reset / 1000.0, shs_since_release);
          reset_reported = 1'b1;
        end
      end
    end

    // edges that the reset forced open no window and run no flush
    if (!reset_seen) begin
      if (!az && last_az) az_fell = sample;
      if (!tx && last_tx) begin
        tx_fell = sample;
        if (!rst_n && !last_rst_n) flushed = 1'b1;
      end
      if (!rst_n) reset_sampled = 1'b0;
      else if (!shr && last_shr) reset_sampled = 1'b1;
    end
    {last_az, last_shr, last_shs, last_tx, last_rst_n, last_dcg, last_valid} =
        {az, shr, shs, tx, rst_n, dcg, valid};
    reset_seen = 1'b0;
    rules_on = 1'b1;
  end

  // ---- the reference reads: the model's own offset and gain in each mode ----
  real reference_cds;

  task automatic reference_row(logic read_mode, real packet);
    for (int c = 0; c < RowCycles; c++) begin
      @(posedge clk);
      {ref_rs, ref_rst_n, ref_tx, ref_az, ref_shr, ref_shs} = expected[c];
      if (c == DcgCycle) ref_dcg = read_mode;
      if (c == PacketOn) ref_packet = packet;
      if (c == PacketOff) ref_packet = 0.0;
    end
    @(negedge clk);
    reference_cds = ref_outs - ref_outr;
  endtask

  // two dark and two lit reads in one mode
  task automatic calibrate(logic read_mode, real packet);
    real dark, lit;
    dark = 0.0;
    lit = 0.0;
    for (int k = 0; k < 2; k++) begin
      reference_row(read_mode, 0.0);
      dark = dark + reference_cds / 2.0;
      reference_row(read_mode, packet);
      lit = lit + reference_cds / 2.0;
    end
    offset[read_mode] = dark;
    gain[read_mode] = (lit - dark) / packet;
    $display("reference %s: offset %.6f V, gain %.4f uV/e-", read_mode ? "HCG" : "LCG", dark,
             gain[read_mode] * 1.0e6);
  endtask

  // ---- the rows the sequencer reads ----
  task automatic read_row(logic read_mode, real packet);
    for (int c = 0; c < RowCycles; c++) step(read_mode, packet, Hold);
  endtask

  // a row cut by RESET_N in cycle `at`, held low for `cycles`, then released
  task automatic reset_in_row(logic read_mode, real packet, int at, int cycles);
    for (int c = 0; c < at; c++) step(read_mode, packet, Hold);
    step(read_mode, packet, Assert);
    for (int c = 0; c < cycles; c++) step(read_mode, packet, Hold);
    step(read_mode, packet, Release);
    // the two edges of the synchroniser
    step(read_mode, packet, Hold);
    step(read_mode, packet, Hold);
  endtask

  initial begin
    // RESET_N holds the sequencer idle while the reference column reads
    fork
      begin
        calibrate(1'b1, HcgCalibration);
        calibrate(1'b0, LcgCalibration);
      end
      repeat (8 * RowCycles) step(1'b0, 0.0, Hold);
    join
    if (!(gain[1] > 0.0 && gain[0] > 0.0 && gain[1] > gain[0])) begin
      $display("FAIL: the reference reads give no usable gains (HCG %g, LCG %g V/e-)", gain[1],
               gain[0]);
      $fatal(1);
    end

    // release, then reads in both modes, across mode changes, with unequal packets row to row
    step(1'b0, 0.0, Release);
    step(1'b0, 0.0, Hold);
    step(1'b0, 0.0, Hold);
    read_row(1'b1, 0.0);
    read_row(1'b1, 1000.0);
    read_row(1'b1, 3500.0);
    read_row(1'b0, 3500.0);
    read_row(1'b0, 14000.0);
    read_row(1'b0, 0.0);
    read_row(1'b1, 2000.0);
    read_row(1'b0, 8000.0);
    read_row(1'b1, 500.0);
    read_row(1'b1, 2500.0);

    // resets in mid-row, with the pair valid, in the SHR window, with tx high and in the flush
    reset_in_row(1'b0, 6000.0, 5, 3);
    read_row(1'b1, 1500.0);
    read_row(1'b0, 10000.0);
    reset_in_row(1'b1, 3000.0, 30, 4);
    read_row(1'b0, 4000.0);
    reset_in_row(1'b1, 2000.0, 45, 2);
    read_row(1'b1, 3000.0);
    read_row(1'b0, 16000.0);
    reset_in_row(1'b0, 9000.0, 73, 5);
    read_row(1'b1, 800.0);
    read_row(1'b1, 3200.0);
    read_row(1'b0, 2000.0);

    $display("resets %0d, dcg moved at %0d of them", resets, dcg_drops);
    for (rule_t k = AzShrApart; k < RuleCount; k = k.next())
      $display("rule %s failures %0d", k.name(), rule_failures[k]);
    $display("tally checks %0d failures %0d", checks, failures);
    $finish;
  end
endmodule
