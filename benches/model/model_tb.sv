// Testbench of the column's model: one row of the sequencer's timing for each line of +reads
`timescale 1ns / 1ps
module model_tb;
  localparam real Cycle = 100.0;

  // RowCycles, DcgAt, HeldAt and row_phases(): the model bench's row table
`include "model_row.svh"

  logic rs = 1'b0, rst_n = 1'b1, dcg = 1'b1, tx = 1'b0, az = 1'b0, shr = 1'b0, shs = 1'b0;
  real packet_e = 0.0;
  real outr, outs;

  powdcg_model #(
`include "model_parameters.svh"
  ) dut (.rs(rs), .rst_n(rst_n), .dcg(dcg), .tx(tx), .az(az), .shr(shr), .shs(shs),
         .packet_e(packet_e), .outr(outr), .outs(outs));

  // the row's phases, and the cycles at which anything changes
  logic [5:0] phases[0:RowCycles-1];
  int changes[0:RowCycles-1];
  int change_count = 0;

  initial
    for (int c = 0; c < RowCycles; c++) begin
      phases[c] = row_phases(c);
      if (c == 0 || c == DcgAt || c == HeldAt || phases[c] != phases[c - 1]) begin
        changes[change_count] = c;
        change_count++;
      end
    end

  // The packet is in place from cycle 0, before the transfer gate opens.
  task automatic read_row(input int mode, input real packet, output real v_r, output real v_s);
    int c, next;
    packet_e = packet;
    for (int k = 0; k < change_count; k++) begin
      c = changes[k];
      next = k + 1 < change_count ? changes[k + 1] : RowCycles;
      {rs, rst_n, tx, az, shr, shs} = phases[c];
      if (c == DcgAt) dcg = mode[0];
      if (c == HeldAt) begin
        v_r = outr;
        v_s = outs;
      end
      #((next - c) * Cycle);
    end
  endtask

  initial begin
    string reads_path, out_path;
    int reads, out, mode, rows;
    real packet, v_r, v_s;
    if (!$value$plusargs("reads=%s", reads_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "model_tb: give +reads=FILE and +out=FILE");
    reads = $fopen(reads_path, "r");
    out = $fopen(out_path, "w");
    if (reads == 0 || out == 0) $fatal(1, "model_tb: cannot open %s or %s", reads_path, out_path);
    rows = 0;
    while ($fscanf(reads, "%d %f\n", mode, packet) == 2) begin
      read_row(mode, packet, v_r, v_s);
      $fwrite(out, "%0d %.3f %.9e %.9e\n", mode, packet, v_r, v_s);
      rows++;
    end
    $fclose(out);
    $display("model_tb: %0d rows", rows);
    $finish;
  end
endmodule
