// Real-number model of the powdcg column (Icarus, -g2012).
// The sequencer's phases and an electron packet drive the pixel's floating diffusion (fd), its
// source follower and the CDS stage. A transfer moves the packet onto fd along fd's charge curve
// in the current mode, the column line follows fd through the follower's transfer curve, and the
// amplifier slews and settles towards CDS_GAIN times the column's fall since its reset opened,
// compressed where its open-loop gain falls near the rails. The curves come from a table file
// (TABLES) that the model bench writes from the block runs, and without one the model is linear.
`timescale 1ns / 1ps
module powdcg_model #(
    // Defaults are hand-analysis values; the model bench overrides them with each corner's fit.
    parameter real VRST = 2.5,             // V, fd while the reset holds it
    parameter real FD_RESET_HCG = 2.5,     // V, fd once the reset opens
    parameter real FD_RESET_LCG = 2.5,
    parameter real PD_FULL = 100e3,        // e-, photodiode capacity
    parameter real COL_IDLE = 0.0,         // V, column line with no row selected
    parameter real VCM = 0.95,             // V, amplifier output in its reset
    parameter real CDS_GAIN = 4.0,
    parameter real TAU = 127e-9,           // s
    parameter real SLEW = 5e6,             // V/s
    parameter real NOISE_HCG = 284e-6,     // V rms of OUTS - OUTR
    parameter real NOISE_LCG = 284e-6,
    parameter real TEMPERATURE = 300.15,   // K
    parameter int SEED = 1,
    parameter string TABLES = "",
    // linear curves when TABLES is empty
    parameter real CFD_HCG = 5.2e-15,      // F
    parameter real CFD_LCG = 20.3e-15,
    parameter real FD_LOW = 1.2,           // V, lowest fd a transfer reaches
    parameter real SF_FD = 2.5,            // V, fd at which SF_COL is taken
    parameter real SF_COL = 1.4,           // V
    parameter real SF_GAIN = 0.8,
    parameter real VO_LOW = 0.75,          // V, output limits
    parameter real VO_HIGH = 2.75
) (
    input  logic rs, rst_n, dcg, tx, az, shr, shs,
    input  real  packet_e,
    output real  outr, outs
);
  localparam real Q_E = 1.602176634e-19;
  localparam real K_B = 1.380649e-23;
  localparam int Points = 512;

  // fd curves on rising fd: column line, capacitance, and charge taken from the top point
  real fd_level[0:Points-1], col_level[0:Points-1];
  real cap_hcg[0:Points-1], cap_lcg[0:Points-1];
  real charge_hcg[0:Points-1], charge_lcg[0:Points-1];
  int fd_points = 0;
  // settled output against its unlimited target, on rising target
  real target_level[0:Points-1], out_level[0:Points-1];
  int out_points = 0;
  bit loaded = 1'b0;

  real fd = VRST;
  real col, col_ref;
  real vo_from = VCM;
  real vo_to = VCM;
  real t_from = 0.0;
  real packet_last = 0.0;
  integer seed = SEED;
  logic dcg_last = 1'bx, tx_last = 1'bx, az_last = 1'bx, shr_last = 1'bx, shs_last = 1'bx;

  // ---------------------------------------------------------------- curves

  task automatic read_tables();
    integer file, got;
    real a, b, c, d;
    file = $fopen(TABLES, "r");
    if (file == 0) $fatal(1, "powdcg_model: cannot open %s", TABLES);
    got = $fscanf(file, "%d %d\n", fd_points, out_points);
    if (got != 2 || fd_points < 2 || fd_points > Points || out_points < 2 || out_points > Points)
      $fatal(1, "powdcg_model: %s: bad table sizes", TABLES);
    for (int k = 0; k < fd_points; k++) begin
      got = $fscanf(file, "%f %f %f %f\n", a, b, c, d);
      if (got != 4 || c <= 0.0 || d <= 0.0 || (k > 0 && a <= fd_level[k - 1]))
        $fatal(1, "powdcg_model: %s: bad fd point %0d", TABLES, k);
      fd_level[k] = a;
      col_level[k] = b;
      cap_hcg[k] = c;
      cap_lcg[k] = d;
    end
    for (int k = 0; k < out_points; k++) begin
      got = $fscanf(file, "%f %f\n", a, b);
      if (got != 2 || (k > 0 && (a <= target_level[k - 1] || b < out_level[k - 1])))
        $fatal(1, "powdcg_model: %s: bad output point %0d", TABLES, k);
      target_level[k] = a;
      out_level[k] = b;
    end
    $fclose(file);
  endtask

  task automatic linear_tables();
    fd_points = 2;
    fd_level[0] = FD_LOW;
    fd_level[1] = VRST + 0.5;
    for (int k = 0; k < 2; k++) begin
      col_level[k] = SF_COL + SF_GAIN * (fd_level[k] - SF_FD);
      cap_hcg[k] = CFD_HCG;
      cap_lcg[k] = CFD_LCG;
    end
    out_points = 2;
    target_level[0] = VO_LOW;
    target_level[1] = VO_HIGH;
    out_level[0] = VO_LOW;
    out_level[1] = VO_HIGH;
  endtask

  task automatic load_tables();
    if (TABLES == "") linear_tables();
    else read_tables();
    charge_hcg[fd_points - 1] = 0.0;
    charge_lcg[fd_points - 1] = 0.0;
    for (int k = fd_points - 2; k >= 0; k--) begin
      charge_hcg[k] = charge_hcg[k + 1] + 0.5 * (cap_hcg[k] + cap_hcg[k + 1]) * (fd_level[k + 1] - fd_level[k]);
      charge_lcg[k] = charge_lcg[k + 1] + 0.5 * (cap_lcg[k] + cap_lcg[k + 1]) * (fd_level[k + 1] - fd_level[k]);
    end
    loaded = 1'b1;
    col = col_of(VRST);
    col_ref = col;
  endtask

  // segment of the fd curves holding v, ends extended
  function automatic int fd_segment(input real v);
    int low, high, middle;
    low = 0;
    high = fd_points - 2;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (v >= fd_level[middle]) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  function automatic real col_of(input real v);
    int k;
    k = fd_segment(v);
    return col_level[k] + (col_level[k + 1] - col_level[k]) * (v - fd_level[k])
           / (fd_level[k + 1] - fd_level[k]);
  endfunction

  function automatic real cap_of(input logic hcg, input real v);
    int k;
    real low, high, share;
    k = fd_segment(v);
    low = hcg ? cap_hcg[k] : cap_lcg[k];
    high = hcg ? cap_hcg[k + 1] : cap_lcg[k + 1];
    share = (v - fd_level[k]) / (fd_level[k + 1] - fd_level[k]);
    share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    return low + (high - low) * share;
  endfunction

  // charge taken off fd from the top point down to v, in C
  function automatic real charge_of(input logic hcg, input real v);
    int k;
    real low, high, top;
    top = fd_level[fd_points - 1];
    if (v >= top) return -(v - top) * cap_of(hcg, top);
    if (v <= fd_level[0]) return (hcg ? charge_hcg[0] : charge_lcg[0]) + (fd_level[0] - v) * cap_of(hcg, fd_level[0]);
    k = fd_segment(v);
    low = hcg ? charge_hcg[k] : charge_lcg[k];
    high = hcg ? charge_hcg[k + 1] : charge_lcg[k + 1];
    return low + (high - low) * (v - fd_level[k]) / (fd_level[k + 1] - fd_level[k]);
  endfunction

  // fd once charge q has been taken from the top point; a transfer stops at the lowest point,
  // and the rest of the packet stays in the photodiode
  function automatic real level_of(input logic hcg, input real q);
    int k, low, high, middle;
    real below, above;
    if (q <= 0.0) return fd_level[fd_points - 1] - q / cap_of(hcg, fd_level[fd_points - 1]);
    if (q >= (hcg ? charge_hcg[0] : charge_lcg[0])) return fd_level[0];
    // the highest point that has taken q or more
    low = 0;
    high = fd_points - 2;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (q <= (hcg ? charge_hcg[middle] : charge_lcg[middle])) low = middle;
      else high = middle - 1;
    end
    k = low;
    below = hcg ? charge_hcg[k] : charge_lcg[k];
    above = hcg ? charge_hcg[k + 1] : charge_lcg[k + 1];
    return fd_level[k] + (fd_level[k + 1] - fd_level[k]) * (q - below) / (above - below);
  endfunction

  function automatic real output_of(input real target);
    int k, low, high, middle;
    if (target <= target_level[0]) return out_level[0];
    if (target >= target_level[out_points - 1]) return out_level[out_points - 1];
    low = 0;
    high = out_points - 2;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (target >= target_level[middle]) low = middle;
      else high = middle - 1;
    end
    k = low;
    return out_level[k] + (out_level[k + 1] - out_level[k]) * (target - target_level[k])
           / (target_level[k + 1] - target_level[k]);
  endfunction

  // ---------------------------------------------------------------- helpers

  initial begin
    if (!loaded) load_tables();
    outr = VCM;
    outs = VCM;
  end

  function automatic logic in_hcg(input logic mode);
    return mode === 1'b1;
  endfunction

  function automatic real fd_reset(input logic hcg);
    return hcg ? FD_RESET_HCG : FD_RESET_LCG;
  endfunction

  // $dist_normal returns an integer, so it is drawn in millionths of one sigma.
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // amplifier output time t after a step from v0 to v1: slewing, then first-order
  function automatic real settled(input real v0, input real v1, input real t);
    real size, t_slew, lag;
    size = v1 > v0 ? v1 - v0 : v0 - v1;
    t_slew = (size - SLEW * TAU) / SLEW;
    if (t_slew <= 0.0) lag = size * $exp(-t / TAU);
    else if (t < t_slew) lag = size - SLEW * t;
    else lag = SLEW * TAU * $exp(-(t - t_slew) / TAU);
    return v1 > v0 ? v1 - lag : v1 + lag;
  endfunction

  function automatic real vo();
    return settled(vo_from, vo_to, now() - t_from);
  endfunction

  // column line and the amplifier's target after any event
  task automatic update();
    real target;
    if (!loaded) load_tables();
    col = rs ? col_of(fd) : COL_IDLE;
    target = az ? VCM : output_of(VCM + CDS_GAIN * (col_ref - col));
    if (target != vo_to) begin
      vo_from = vo();
      t_from = now();
      vo_to = target;
    end
  endtask

  task automatic take_charge(input real electrons);
    logic hcg;
    hcg = in_hcg(dcg);
    fd = level_of(hcg, charge_of(hcg, fd) + electrons * Q_E);
  endtask

  function automatic real sample_noise();
    return (in_hcg(dcg) ? NOISE_HCG : NOISE_LCG) / $sqrt(2.0) * gaussian();
  endfunction

  // ---------------------------------------------------------------- events

  // reset: held at VRST, released with its kT/C frozen on fd
  always @(rst_n) begin
    if (!loaded) load_tables();
    if (rst_n === 1'b0) fd = VRST;
    else if (rst_n === 1'b1)
      fd = fd_reset(in_hcg(dcg))
           + $sqrt(K_B * TEMPERATURE / cap_of(in_hcg(dcg), fd_reset(in_hcg(dcg)))) * gaussian();
    update();
  end

  // A mode change with the reset open keeps fd's charge against its reset level.
  always @(dcg) begin
    real held;
    if (!loaded) load_tables();
    if (rst_n === 1'b1 && (dcg_last === 1'b0 || dcg_last === 1'b1) && dcg !== dcg_last) begin
      held = charge_of(dcg_last, fd) - charge_of(dcg_last, fd_reset(dcg_last));
      fd = level_of(in_hcg(dcg), charge_of(in_hcg(dcg), fd_reset(in_hcg(dcg))) + held);
    end
    dcg_last = dcg;
    update();
  end

  // transfer at the gate's falling edge; a flush (reset on) leaves fd at VRST
  always @(tx) begin
    if (!loaded) load_tables();
    if (tx_last === 1'b1 && tx === 1'b0 && rst_n === 1'b1)
      take_charge(packet_e < 0.0 ? 0.0 : (packet_e > PD_FULL ? PD_FULL : packet_e));
    tx_last = tx;
    update();
  end

  // Charge past the photodiode's capacity spills into fd; while the reset holds fd it drains.
  always @(packet_e) begin
    if (!loaded) load_tables();
    if (rst_n === 1'b1 && packet_e > PD_FULL && packet_e > packet_last)
      take_charge(packet_e - (packet_last > PD_FULL ? packet_last : PD_FULL));
    packet_last = packet_e;
    update();
  end

  always @(rs) update();

  // amplifier reset opening: the column line's reference is frozen
  always @(az) begin
    if (az_last === 1'b1 && az === 1'b0) col_ref = col;
    az_last = az;
    update();
  end

  // held samples
  always @(shr) begin
    if (shr_last === 1'b1 && shr === 1'b0) outr = vo() + sample_noise();
    shr_last = shr;
  end

  always @(shs) begin
    if (shs_last === 1'b1 && shs === 1'b0) outs = vo() + sample_noise();
    shs_last = shs;
  end
endmodule
