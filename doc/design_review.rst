powdcg design review table
==========================

Each finding of the plan's review (R1-R13), of the second review of the plan and of the review of
the landed column (C1-C10), and the findings met while building (D1-D8), with its failing case,
severity, the fix or the reason for none, and the test or run that shows it.

Runs named below:

- *CI run*: ``.ci/run`` on a clean clone of commit 324882b from an empty environment
  (2026-12-22, 28 min 29 s); its figures are the sign-off's own (build/signoff/powdcg, core).
  Every row of the core (cg, noise, settle, column) ran on the extracted core.
- *crossings run*: ``make crossings`` on commit a006882, the extracted core at seven crossings
  (table in doc/design-notes.md).
- *mismatch run*: ``make mismatch`` on commit 96b3800, settle and column at ss_cold over ten
  fixed-seed samples, extracted core.
- *sim*: ``signoff sim signoff/powdcg.toml BENCH --corner C`` on the commit named.

.. list-table::
   :header-rows: 1
   :widths: 10 26 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1 gain ratio centred too high
     - LCG read with a 3 um^2 DCG device: ratio past 5.0 at ff_cold
     - high
     - DCG device sized from the dcg_cv C-V sweep, now 0.3/6.4 um (ratio 3.97 on the schematic);
       extraction lowers it
     - CI run, row gain_ratio over 30 samples at five corners: 3.686-3.957; crossings run 3.71-3.95
   * - R2 VCM noise at the noise gain
     - HCG read at ss_hot, VCM's kT/C uncorrelated between samples
     - high
     - second AZ switch samples VCM onto C_P = 1.02 pF at the OTA's + input
     - CI run, noise_parts (blocks as schematics): hcg_vcm_path_e_rms 0.0001-0.0009 e-
   * - R3 OTA sampled noise does not fall with current
     - noise budget, gammaF 3.4
     - medium
     - C_R = C_S = 1.5 pF; folding sinks at gm/ID 5, L 8 um
     - CI run, noise_parts: hcg_ota_e_rms 1.21-1.54 e-; stretch row printed
   * - R4 noise bench without an operating point
     - amplify phase leaves fd, vg, vp floating
     - high
     - operating point from the reset phase, noiseless anchors checked by a 10x rerun, charge gain
       by AC current into fd
     - CI run, noise: fd, COL, vo, VCM of the transient against the operating point,
       anchor_change_pct 0.027-0.068 %; pytest of the CDS-weighted integration
   * - R5 TX high at VDDA
     - VDDA 3.6 V: TX channel level with fd
     - high
     - TX row driver's last stage on VRST
     - CI run, column: lag_e 54.7-77.9 e- (the photodiode model's history, D-note "The photodiode's
       history in the column"); cg fd_tx_hcg_v
   * - R6 over-full packet left in the photodiode
     - HCG packet above fd's capacity
     - medium
     - flush in cycles 71-77
     - CI run, column: flush_e 183-261 e- (same model effect as R5)
   * - R7 black sun
     - packet past the photodiode's capacity
     - medium
     - none yet: the eclipse clamp comes beyond the specification; the photodiode model spills
       past 100 ke-
     - open (pending eclipse_clamp); pd_model spill_ke in the crossings run 42.7-42.9 ke-
   * - R8 level-shifter latches driving row lines
     - sf_cold, 3 pF DCG line
     - medium
     - row driver = latch plus two-stage buffer; row lines 3 pF and 0.5 pF in the column
     - driver bench, crossings run: delays 0.44-6.73 ns against 50 ns
   * - R9 VRST before VDDA
     - power-up with VRST first
     - medium
     - pin rule VRST <= VDDA + 0.3 V, VDDA first, in the datasheet; the power-up bench ramps the
       supplies in both orders with RESET_N held
     - CI run, powerup: VRST first drives 112-123 uA forward through the
       reset device's p+ (VRST - VDDA up to 2.48 V); VDDA first,
       none; rows powerup_sequencer_start, powerup_drivers_kept and powerup_drivers_defined_kept
       met at five corners
   * - R10 VCM low enough to starve the OTA
     - VCM 0.6 V at ss_cold
     - high
     - VCM from a scaled bandgap, 0.945-0.955 V
     - CI run, ota_pm at five corners (VCM 0.945-0.954 V, a0_db 77.2-80.0 dB); crossings run 0.945-0.955 V
   * - R11 TX edge clips the OTA low
     - HCG packets under 6-8 ke-
     - medium
     - recovery in the settling budget; settle bench reads HCG 0, 1, 10 ke- and LCG 1, 40 ke-
     - CI run, row cds_settling 0.102-1.033 us
   * - R12 d_cosim draws no VDDD current
     - power without the sequencer
     - medium
     - power bench with the sequencer as the kit's standard-cell transistors
     - CI run, row column_power 173.51 uW at tt (the sequencer 7.00 uW, 99 cells)
   * - R13 held pair says neither mode nor row
     - next stage reading in cycles 0-19
     - low
     - VALID from the SHS sample to the next SHR window, HELD_MODE taken at the SHS sample
     - CI run, row sequencer_bench: 0 failures on the RTL and the gates; fault
       valid_one_cycle_late caught
   * - second review, case 1: figures measured inside decks
     - a truncated settle run reports its last stored point and passes
     - high
     - every figure computed by a post script through benches/post/measure.py, whose functions
       refuse a record that ends before the instant they need
     - pytest (each function three ways, each post on synthetic runs); [[fault]]
       last_stored_point in the CI run's faults check: caught
   * - C1 photodiode model never empties
     - pd_model 1 ke- transfers 3.25 % short
     - medium (bench model)
     - not repaired: three designs of an electron-counting model with an uncounted hold were
       built and measured (doc/design-notes.md, "three more attempts"); each moved the error
       rather than removing it, because the charge an empty photodiode's terminal needs to stop
       the kit gate passes through the gate or comes from an uncounted source. Best kept.
     - pending pd_model_transfer: sim pd_model at tt on a006882 -3.26 % at 1 ke-, -0.58 % at
       5 ke-; crossings run -2.95 to -3.89 % and -0.18 to -0.74 %
   * - C2 mode order measures the photodiode's history
     - hcg_order_e 24.9 e- after unequal packets
     - medium
     - both order rows follow equal packets; the photodiode's history is its own figure
     - CI run, column: hcg_order_e -2.86--2.28 e-, lcg_order_e 4.08-4.55 e-, history_e -300.7--210.7 e-; mismatch run
       within 0.4 e-
   * - C3 OTA output cascode leaves saturation
     - LCG 60 ke- at VDDA 3.0 V
     - high
     - lower VBPC (+35-55 mV of swing); the column bench measures the OTA's saturated output
       range on a replica and states the LCG full well
     - CI run, column: vo_max_v 2.495-3.195 V, lcg_full_well_ke 30-45 ke- (30 at ff_cold)
   * - C4 DCG overdrive over 1 V only to 42 ke-
     - ss_cold, LCG 50-60 ke-
     - high
     - the LCG full well is stated where the DCG overdrive stays over 1 V and the OTA saturated;
       the column bench prints fd and the overdrive at each LCG packet
     - CI run, column: lcg_full_well_ke 30-45 ke- (overdrive-limited); mismatch run 35 ke- in all ten
   * - C5 VCM leaves its window when passives run against transistors
     - ff, 3.0 V, 85 C, wcs: 0.843 V
     - high
     - VCM from ratios of like resistors and pnp junction voltages
     - crossings run: VCM 0.945-0.955 V at all seven crossings; CI run (VCM 0.945-0.954 V, a0_db 77.2-80.0 dB)
   * - C6 fd leaks at 85 C
     - ff, 3.6 V, 85 C: settle_us 2.011 us
     - high
     - DCG and reset devices at the least width (gate-edge leakage scales with width), one shared
       p+ diffusion in the layout; the settle bench prints fd's drift
     - crossings run: settle 0.898 us at ff, 3.6 V, 85 C and 0.932 us at 3.0 V; fd drift at most
       38.6 uV/us (about 0.17 pA)
   * - C7 ideal sources between the IP's blocks
     - column bench, cg, settle and noise driving switches from ideal sources
     - high
     - sequencer phases through kit buffers on VDDD; cg, settle and noise drive the column
       through its own drivers and level shifters from VDDD-level sources behind 1 kOhm; VRST
       behind 50 Ohm. Found with it: D2
     - CI run: every core row through the drivers
   * - C8 sequencer never leaves x
     - Icarus from power-up
     - high
     - RESET_N, asserted at once and released through two flip-flops; the counter waits at 79
       with every phase idle; the d_cosim wrapper lost its initial block and the benches release
       the reset (D5)
     - CI run, row sequencer_reset: 0 unknown outputs after the release, RTL
       and gates; tests/test_seq_bench.py shows the kit's flip-flops start unknown
   * - C9 CI time
     - 17-25 minutes before extraction
     - medium
     - power bench 393 s instead of 1098 s with the stock ngspice; cg at reltol 1e-3
     - CI run: wall time 28 min 29 s with the model, logic, flow and power-up benches added
   * - C10 style
     - port and budget headers, review numbers in comments
     - low
     - cells, benches, posts and scripts rewritten to the team's style; pending reasons speak of
       the project's parts
     - this commit's files
   * - D1 gmin leak into the pixel nodes
     - fd drifting 1-3 mV/us after a transient operating point
     - high
     - gmin 1e-15 S for every bench
     - settle bench's fd drift in the CI run (-0.44-19.57 uV/us over the five corners)
   * - D2 amplifier reset and SHR gate overlapping
     - real level shifters: the hold gate closed before the reset switch opened
     - high
     - shr rises one cycle after az falls
     - settle bench V_SHR at VCM in the CI run; tests/test_seq.py row timing
   * - D3 extracted column without an operating point at ff_cold
     - cg and settle stopped at ff_cold on the extraction
     - high
     - .ic starts the sampled nodes at VCM
     - CI run: every corner and sample ran
   * - D4 the DCG device's false junction in signoff's extraction
     - 1.6 fF too much on fd, C_FD over its 5.2 fF budget
     - medium
     - fd's long run on Metal2; the rest of the false area (about 0.4 fF) is left as a pessimism
     - CI run, signoff/core.toml row cfd_hcg 4.19-4.46 fF (at most 5.2)
   * - D5 the benches' start after the reset
     - column bench: its first row read the photodiode's operating-point charge once RESET_N
       replaced the wrapper's start state
     - medium
     - the column bench releases RESET_N after the first edge and flushes the photodiode with a
       whole unlisted row; the power bench's rows start on the third edge
     - CI run, column: flush_e 183-261 e-; row column_power met
   * - D6 the model read against the wrong transistor read
     - model 6.7 % above a 5 ke- transistor read taken after a dark read (tt)
     - high
     - C_FD from charge taken while TX is high; the transistor read follows a read of its own
       packet, the column bench's rule for comparing reads (the bench's photodiode model moves
       about 5 % less after a dark read)
     - CI run, row model_hcg_gain_agreement 1.10-2.22 %; transistor read after a
       dark read printed beside it
   * - D7 power-up run stopping as the flip-flops resolve
     - ss_cold, VDDD passing 0.5 V: timestep too small
     - medium
     - breakpoints every 5 ns while VDDD crosses 0.3-0.9 V
     - CI run, powerup at five corners
   * - D8 slow start of the bias block
     - VCM within 1 % only 13.4-22.8 us after VDDA; at ss_cold the column
       bench's operating point fell back to a transient one that ended before the bias had
       started, and VCM rose through its first rows (0.745 V at row 0)
     - medium
     - RESET_N released no earlier than 25 us after VDDA (datasheet); the column bench steers
       its operating point to the started bias by a nodeset, and its post refuses a run whose VCM
       moves by more than 1 % over the listed rows
     - CI run, column: vcm_v 0.945-0.954 V; pytest test_column_refuses_unsettled_vcm
