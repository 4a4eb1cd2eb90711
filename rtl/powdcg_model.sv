// Real-number model of the powdcg column (Icarus, -g2012)
`timescale 1ns / 1ps
module powdcg_model #(
    // Defaults are hand-analysis values; the model bench overrides them with each corner's fit.
    parameter real VRST = 2.5,             // V, fd while the reset holds it
    parameter real FD_RESET_HCG = 2.5,     // V, fd once the reset opens
    parameter real FD_RESET_LCG = 2.5,
    parameter real CFD_HCG = 5.2e-15,      // F, fd as a transferred packet sees it
    parameter real CFD_LCG = 20.3e-15,
    parameter real FD_MIN_HCG = 1.6,       // V, lowest fd that stays linear
    parameter real FD_MIN_LCG = 1.9,
    parameter real PD_FULL = 100e3,        // e-, photodiode capacity
    parameter real SF_FD = 2.5,            // V, fd at which SF_COL is taken
    parameter real SF_COL = 1.4,           // V
    parameter real SF_GAIN = 0.8,
    parameter real COL_IDLE = 0.0,         // V, column line with no row selected
    parameter real VCM = 0.95,             // V, amplifier output in its reset
    parameter real CDS_GAIN = 4.0,
    parameter real TAU = 127e-9,           // s
    parameter real SLEW = 5e6,             // V/s
    parameter real VO_LOW = 0.75,          // V
    parameter real VO_HIGH = 2.75,         // V
    parameter real NOISE_HCG = 284e-6,     // V rms of OUTS - OUTR
    parameter real NOISE_LCG = 284e-6,
    parameter real TEMPERATURE = 300.15,   // K
    parameter int SEED = 1
) (
    input  logic rs, rst_n, dcg, tx, az, shr, shs,
    input  real  packet_e,
    output real  outr, outs
);
  localparam real Q_E = 1.602176634e-19;
  localparam real K_B = 1.380649e-23;

  real fd = VRST;
  real col = SF_COL + SF_GAIN * (VRST - SF_FD);
  real col_ref = SF_COL + SF_GAIN * (VRST - SF_FD);
  real vo_from = VCM;
  real vo_to = VCM;
  real t_from = 0.0;
  real packet_last = 0.0;
  integer seed = SEED;
  logic dcg_last = 1'bx, tx_last = 1'bx, az_last = 1'bx, shr_last = 1'bx, shs_last = 1'bx;

  initial begin
    outr = VCM;
    outs = VCM;
  end

  function automatic real c_fd(input logic hcg);
    return hcg ? CFD_HCG : CFD_LCG;
  endfunction

  function automatic real fd_reset(input logic hcg);
    return hcg ? FD_RESET_HCG : FD_RESET_LCG;
  endfunction

  function automatic real fd_min(input logic hcg);
    return hcg ? FD_MIN_HCG : FD_MIN_LCG;
  endfunction

  function automatic real clip(input real v, input real low, input real high);
    return v < low ? low : (v > high ? high : v);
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
    col = rs ? SF_COL + SF_GAIN * (fd - SF_FD) : COL_IDLE;
    target = az ? VCM : clip(VCM + CDS_GAIN * (col_ref - col), VO_LOW, VO_HIGH);
    if (target != vo_to) begin
      vo_from = vo();
      t_from = now();
      vo_to = target;
    end
  endtask

  function automatic real sample_noise();
    return (dcg ? NOISE_HCG : NOISE_LCG) / $sqrt(2.0) * gaussian();
  endfunction

  // reset: held at VRST, released with its kT/C frozen on fd
  always @(rst_n) begin
    if (rst_n === 1'b0) fd = VRST;
    else if (rst_n === 1'b1) fd = fd_reset(dcg) + $sqrt(K_B * TEMPERATURE / c_fd(dcg)) * gaussian();
    update();
  end

  // A mode change with the reset open keeps fd's charge against its reset level.
  always @(dcg) begin
    if (rst_n === 1'b1 && (dcg_last === 1'b0 || dcg_last === 1'b1) && dcg !== dcg_last)
      fd = fd_reset(dcg) + (fd - fd_reset(dcg_last)) * c_fd(dcg_last) / c_fd(dcg);
    dcg_last = dcg;
    update();
  end

  // transfer at the gate's falling edge; a flush (reset on) leaves fd at VRST
  always @(tx) begin
    if (tx_last === 1'b1 && tx === 1'b0 && rst_n === 1'b1) begin
      fd = fd - clip(packet_e, 0.0, PD_FULL) * Q_E / c_fd(dcg);
      fd = fd < fd_min(dcg) ? fd_min(dcg) : fd;
    end
    tx_last = tx;
    update();
  end

  // Charge past the photodiode's capacity spills into fd; while the reset holds fd it drains.
  always @(packet_e) begin
    if (rst_n === 1'b1 && packet_e > PD_FULL && packet_e > packet_last) begin
      fd = fd - (packet_e - (packet_last > PD_FULL ? packet_last : PD_FULL)) * Q_E / c_fd(dcg);
      fd = fd < fd_min(dcg) ? fd_min(dcg) : fd;
    end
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
