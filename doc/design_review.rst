powdcg design review table
==========================

Each finding of the plan's review (R1-R13), of the second review of the plan, of the review of
the landed column (C1-C10), of the review of the signed-off column (V1-V10) and of the HDR plan
(H1-H5), and the findings met while building (D1-D17), with its failing case, severity, the fix or
the reason for none, and the test or run that shows it.

Runs named below:

- *CI run*: ``.ci/run`` on a clean clone of commit cf00227 from an empty environment
  (2026-12-22, 38 min 49 s); its figures are the sign-off's own (build/signoff/powdcg, core).
  Every row of the core (cg, noise, settle, column, model) ran on the extracted core.
- *CI run of 4e50a06*: the same on commit 4e50a06 (2026-12-24, 50 min 12 s), the TopMetal2
  shield's gaps bridged: core and column SIGNOFF PASS, every row's figure as in the CI run but
  the HCG read noise's worst, 4.5445 e- rms (4.5446), and the core's wiring, 406.22 fF (405.94).
- *earlier CI run*: ``.ci/run`` on a clean clone of commit 324882b (2026-12-22, 28 min 29 s),
  before the photodiode model's restore and the redrawn core.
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
     - repaired by the fourth attempt (doc/attempts/pd_model_4.md, V1): an uncounted restore
       before each flush, so that the 30 e- shortfall, the photodiode's history, goes; three
       earlier designs had moved the error rather than removing it
     - CI run, rows pd_model_transfer_1ke -0.224 to -0.317 % and pd_model_transfer_5ke -0.056
       to -0.070 % (limit +-0.5 %); both left pending
   * - C2 mode order measures the photodiode's history
     - hcg_order_e 24.9 e- after unequal packets
     - medium
     - both order rows follow equal packets; the photodiode's history is its own figure
     - CI run, column: history_e -0.76 to 0.06 e- (row hcg_read_history -0.015 to 0.001 %);
       hcg_order_e -24.4 to -19.0 e- and lcg_order_e 20.1 to 25.7 e- (D12); earlier CI run
       -2.86 to -2.28 and 4.08 to 4.55 e-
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
     - power bench 393 s instead of 1098 s with the stock ngspice; cg went back to reltol 1e-4
       (D13), which costs about three minutes
     - CI run: wall time 38 min 49 s, over the 30-minute aim (earlier CI run 28 min 29 s); not
       repaired in this change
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
     - CI run, column: flush_e 14.4-22.4 e- with the photodiode restored before each flush
       (earlier CI run 183-261 e-); row column_power met
   * - D6 the model read against the wrong transistor read
     - model 6.7 % above a 5 ke- transistor read taken after a dark read (tt)
     - high
     - C_FD from charge taken while TX is high; the transistor read follows a read of its own
       packet, the column bench's rule for comparing reads (the bench's photodiode model moves
       about 5 % less after a dark read)
     - superseded by V1 and V2: the model reads the transistor read's rows in both orders; CI
       run, row model_hcg_gain_agreement 0.82-1.41 %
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
   * - V1 the bench photodiode's history moves the figures by 5 %
     - column bench, tt: HCG 5 ke- 569.3 mV after a dark read, 598.8 mV after a 5 ke- read; cg
       and the model divided by the packet set
     - high
     - the photodiode model is emptied, uncounted, in cycle 71 before the flush opens TX, so the
       flush sets where every exposure starts; cg, the column and the model's transistor read
       divide by the electrons the model counts as moved (state at the exposure's start plus what
       was gathered, less the state after TX)
     - CI run: row hcg_read_history -0.015 to 0.001 % (rows 16 and 17 of the column bench);
       history_e -0.76 to 0.06 e-, lag_e -16.1 to -11.7 e-, flush_e 14.4-22.4 e-; pd_model rows
       met (C1); pytest test_electrons_moved_* and the posts on synthetic runs that move 97 % of
       each packet
   * - V2 the model's gain row never reads the model
     - a halved follower line left model.hcg_uv_per_e unchanged
     - high
     - the model reads the transistor read's rows (0, 5 ke-, 5 ke-, 0) in Icarus in both orders;
       the row and the agreement take its own OUTS - OUTR; the fitted product is printed as
       fitted_hcg_uv_per_e
     - CI run: model_hcg_gain_agreement 0.82-1.41 %, model_hcg_conversion_gain 27.63-30.87
       uV/e-; fault dcg_on_tx_line_model caught (3.22-5.24 uV/e-); pytest
       test_command_reads_the_model_itself (a halved follower halves the read)
   * - V3 the model's full well and dynamic range were a typed rule
     - model linear to a clip at the 1 V overdrive rule
     - medium
     - fd's capacitance against fd and COL against fd follow tables from the block runs, the
       follower's gain is the chord over the read, the output follows the OTA replica's static
       transfer; the full well at 1 V of DCG overdrive, the output full well and the linear
       range within 2 % INL are printed apart; dr_db uses the stated full well, dr_linear_db the
       linear range
     - CI run, model: on the column bench's 0-60 ke- sweep the model reaches the top at every
       corner (INL 0.14-0.92 % at 60 ke-), as the column does (lcg_range_ke 59.86-59.88);
       full well at 1 V of overdrive 31.2-45.3 ke- against the column's 30-45 ke-
   * - V4 the first pair after a reset is flagged valid
     - RESET_N released after a long hold: VALID at the first row's cycle 70
     - high
     - VALID rises only once a flush has run since the release (a flag set as the flush's TX
       falls); a reset asserted mid-row still clears DCG at once, which the datasheet states and
       the bench logs; the model bench checks six rules from the outputs alone
     - CI run, sequencer_bench 0 and sequencer_reset 0; pytest tests/test_seq_mutants.py: each of
       six mutants caught by its rule (40-150 failures)
   * - V5 the sequencer's timing margin
     - hold slack 0.1998 ns against a 0.2 ns margin; no clock uncertainty; check_setup unread
     - medium
     - 1.0 ns setup and 0.2 ns hold uncertainty, MODE's input delay and an 80 ns output budget
       in the SDC; check_setup fails the flow bench; the worst hold path's ends printed; MODE's
       setup and the sampling rule in the datasheet
     - CI run: slack 0.806 ns slow and 0.218 ns fast after the uncertainty, 0 route violations;
       pytest runs sta.tcl with and without the output delays
   * - V6 no fill plan, capacitor plates facing up
     - a filled chip puts fill beside the pair and under the array; TopMetal2 over vg
     - medium
     - no-fill over the pair, sinks, mirror load and capacitor array (D11), a slotted VSS TopMetal2 shield
       over vg, vp, OUTR and OUTS; the kit's antenna deck as a test, its density deck recorded
     - pytest tests/test_layout.py: antenna deck passes; density run recorded in
       build/layout/density.txt (maximums met; the minimums missed, as a block without fill
       must: Metal1 4.3 %, Metal2 1.0 %); core SIGNOFF PASS in the CI run
   * - V7 matching cancels first-order gradients only
     - equal-name end units, no sink dummies, Cf the only enclosed unit, ng=1 in ota.spice
     - medium
     - two dummies at each end of the pair and the mirror load, ABBA sink rows with dummies, a
       border of dummy capacitor strips, an n-well tie ring around the pair and a p+ ring around
       the OTA, ng as drawn
     - CI run, core: row cds_gain (Cs/Cf from the extraction) 3.9853-3.9877; foldd and foldo
       junctions equal (0.76 pm^2 a finger); LVS match with the dummies
   * - V8 the pixel is not an array pixel
     - row lines climbing beside the pixel; C_FD a lower bound
     - medium
     - the pixel at a 15.12 x 8.6 um pitch, RST_N, DCG, TX, RS and VSS across it on Metal2, VRST,
       COL and VDDA along it on Metal3, the photodiode's area open
     - CI run, core: cfd_hcg 4.35-4.62 fF (at most 5.2); pytest: 2 x 2 pixels at their pitch pass
       the kit's DRC, the open area is empty
   * - V9 the plan's row table and wrapper out of date
     - shr at cycle 20 and the wrapper's {reset_n, mode, clk}
     - low
     - the plan (shared) now carries both; it is the specification owner's file
     - tests/test_seq.py checks the row timing and the wrapper's vectors
   * - V10 a dual read of one charge does not work
     - DCG taken low over a held HCG charge
     - high (for the planned HDR mode)
     - the dual read is withdrawn; the HDR read becomes a partial transfer (not built)
     - dcg_switch bench (sim on 8f57359): at tt fd falls from 2.313 to 1.563 V with 0.248 V of
       overdrive left, and rises to 3.495 V, 0.195 V over VDDA, after an LCG reset
   * - H1 the knee spreads under the transfer gate's mismatch
     - knee 3 ke- with a 0.3 x 0.5 um gate
     - high
     - open: the HDR read is not built in this change
     - none yet
   * - H2 a threshold replica does not hold the knee over temperature
     - knee moving about 7 ke- over -20 to 85 C
     - high
     - open: the HDR read is not built
     - none yet
   * - H3 a 500 e- threshold is a visible step
     - packets 3.0-3.5 ke- read 3.0 ke-
     - medium
     - open: the HDR read is not built
     - none yet
   * - H4 the HDR range counts on the LCG pair past its full well
     - 40 ke- spilling past the 1 V overdrive line
     - medium
     - open: the HDR read is not built
     - none yet
   * - H5 the next stage cannot tell which pair is overwritten first
     - a bright pixel in the last HDR row before a normal row
     - medium
     - open: the HDR read is not built
     - none yet
   * - D9 a restore after the flush to a fixed empty level
     - cg at tt: about 2 ke- of a 5 ke- packet reached fd
     - high
     - the photodiode's floating terminal returns to where TX's fall puts it, so the restore
       goes before the flush opens TX (V1)
     - design notes; cg sim at tt on 8f57359 after the fix: 30.50-30.52 uV/e-
   * - D10 the photodiode's node in the tiling pixel
     - a Metal3 run beside VRST: HCG 18.9 uV/e-; no wire at all: gain ratio 2.66 over mismatch
     - high (bench model)
     - the PD port's bench wire beside TX's gate line (0.59 fF), as before; a bench model that
       does not depend on its node would remove it
     - CI run, cg: 27.98-31.24 uV/e-, ratio 3.699-3.974
   * - D11 fill blockage read as obstructions by signoff's extraction
     - gates cut (40 PMOS against 11), wiring capacitance lost (vg 56.6 to 24.9 fF)
     - high
     - Activ and GatPoly no-fill 1 um clear of drawn shapes, NoMetFiller (160/0) for the metals;
       listed in signoff/pending as a tool row
     - CI run of 4e50a06: core extraction 406.22 fF of wiring, equal to that of the same GDS
       with NoMetFiller taken out (signoff --only pex on each)
   * - D12 the DCG edge reaches the bench photodiode
     - column bench: an HCG read after an LCG row 19-24 e- lower (0.4 %), an LCG read after an
       HCG row 20-26 e- higher
     - low (bench model)
     - none in this change: DCG switches at cycle 1, after the flush, and its line couples into
       the photodiode's floating bench terminal, whose charge the read then leaves behind; the
       order figures gate nothing and the datasheet states them
     - CI run, column: hcg_order_e and lcg_order_e
   * - D13 cg stopping on a mismatch sample
     - tt sample 7: timestep too small in the bias block's pnp at reltol 1e-3
     - high
     - reltol 1e-4, as the other benches
     - CI run, cg: 150 of 150 samples
   * - D14 row lines beside fd
     - SHS settling at ss_hot 1.214 us with the first tiling pixel
     - medium
     - RST_N and TX farthest from fd (0.011 and 0.013 fF)
     - CI run, cds_settling 0.102-1.029 us
   * - D15 the noise_parts anchor check at ss_cold
     - with the anchors ten times larger the operating point fell back to a transient one (fd
       3.17 V, anchor_change_pct -17.6 %)
     - low (a printed check)
     - a 1e16 Ohm shunt on every node for that step
     - CI run, noise_parts: anchor_change_pct 0.0001-0.014 %
   * - D16 the pin table gave OUTR and OUTS up to VDDA - 0.3 V
     - the OTA's saturated top is below it at every corner
     - medium (datasheet)
     - the range ends at the saturated top
     - CI run, column: vo_max_v 2.495-3.195 V
   * - D17 TopMetal2 spaces beside wide strips
     - a 2 um gap of the shield running 88 um between strips wider than 5 um, against the kit's
       recommended rule TM2.bR (5 um beside TopMetal2 wider than 5 um over a run of more than
       50 um), which the kit deck's own TM2.bR does not report
     - medium (kit rule)
     - a 3 um bridge across each of the four gaps, leaving slots of 42.5 um
     - CI run of 4e50a06, pytest tests/test_layout.py: no such space on the core; of eight drawn
       cases, the 88 um slot, the plates 2 um apart over 88 and 51 um and a wide plate beside a
       2 um line are found; its check, run by hand on the core of ce24950, finds the four gaps
