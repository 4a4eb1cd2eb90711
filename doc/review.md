# powdcg review table

Each finding of the plan's design review (R1-R13) and of later reviews, with the test or run that
shows it handled, and its status. "CI run" is `.ci/run` on a clean clone of commit 4288802
(2026-12-21, the run named in README.md; the figures are read from its bench logs); "sim" is
`signoff sim signoff/powdcg.toml BENCH --corner C` on the same netlists, for the benches that no row
runs (dcg_cv, pd_model, driver). Nothing here is drawn or extracted yet: every figure is the
schematic's.

| finding | what was done | shown by | status |
|---|---|---|---|
| R1 gain ratio centred too high | MDCG sized from the dcg_cv C-V sweep: W*L = 2.4 um^2 (1.0/2.4 um), 15.2 fF inverted, 0.95 fF empty at fd 2.5 V (sim dcg_cv, tt); C_FD 4.78 fF HCG, 19.0 fF LCG, ratio 3.98 on the schematic | dcg_cv bench; cg bench gain_ratio 3.85-4.11 over the five corners, 30 mismatch samples each (CI run, locked row gain_ratio) | handled on the schematic; the extracted core (later) lowers the ratio and is not built yet |
| R2 VCM noise at the noise gain | second AZ switch samples VCM onto C_P = 1.02 pF at the OTA's + input (cells/cds_amp.spice, XMAZP, XCP) | noise bench prints hcg_vcm_path_e_rms: 0.0002-0.0014 e- over the five corners, 0.0005 e- at tt (CI run) | handled |
| R3 OTA sampled noise does not fall with current | C_R = C_S = 1.5 pF; folding sinks at gm/ID about 5, L = 8 um | noise bench prints hcg_ota_e_rms: 1.88-2.40 e- over the five corners, 2.13 e- at tt; the stretch row (3 e-) is printed: 3.75-4.98 e- (CI run) | handled; the stretch row is missed (pixel 2.74 e- and load 2.32 e- alone exceed 3 e-) |
| R4 noise bench had no valid operating point | .noise at the reset phase's operating point; fd, vg, vp held by noiseless anchors (`noisy=0`), checked by a 10x anchor rerun (anchor_change_pct); charge gain by an AC current into fd | noise bench prints fd, COL, vo, VCM at the operating point against the transient's reset-phase levels (CI run, tt: fd 2.5559 V at the operating point and in the transient, vo 0.9564 V against 0.9497 V); pytest test_cds_noise_white_spectrum_known_answer integrates a synthetic spectrum with a known answer | handled |
| R5 TX high at VDDA | TX's row driver runs its last stage from VRST (cells/column.spice, XDRV_TX); the cg and settle benches drive TX at VRST | column bench: lag_e after a bright LCG row then a dark HCG row, 7.2-9.6 e- over the five corners; both mode orders: hcg_order_e 20.7-28.9 e-, lcg_order_e -0.26 to 0.76 e- (CI run); pytest runs every measurement in both mode orders | handled; the lag left is the transfer gate's sub-threshold emission of the photodiode model (docs/design-notes.md) |
| R6 over-full packet left in the photodiode | the sequencer's flush at cycles 71-77 (rtl/powdcg_seq.sv) | column bench: flush_e after a 90 ke- HCG row then a dark LCG row, 16.1-33.9 e- over the five corners (CI run) | handled |
| R7 black sun past the photodiode's capacity | the photodiode model spills over past 100 ke- (sim pd_model, tt: pd_held_ke 99.0, spill_ke 42.8); the eclipse clamp is planned beyond the specification | - | open: the clamp and its 150 ke- column case come later |
| R8 level-shifter latches driving row lines | row_driver = small latch + two-stage buffer; the column's row lines carry DCG 3 pF and the others 0.5 pF (cells/column.spice) | column bench at every corner with the real drivers; driver bench prints delay and energy per edge | handled: driver bench (not a row; run by hand) DCG into 3 pF rise/fall 4.64/3.69 ns at tt, 5.40/4.39 ns at ss_cold, 3.81/3.74 ns at sf_cold, at most 6.7 ns at ss_hot and ff_cold, against the 50 ns budget; 33.4 pJ a rising DCG edge at tt (sim driver, each corner) |
| R9 VRST before VDDA | pin rule in the plan | power-up ramp bench | open: the third issue's |
| R10 VCM low enough to starve the OTA | VCM from an rhigh-fed NMOS diode (cells/bias.spice): 0.94-0.99 V | ota_pm bench prints vcm_v and a0_db (the OTA's gain at its reset-phase operating point) at every corner: tt 0.950 V, 79.5 dB; ss_cold 0.943 V, 80.9 dB; ss_hot 0.941 V, 77.6 dB; ff_cold 0.959 V, 80.7 dB; sf_cold 0.989 V, 81.0 dB (CI run) | handled |
| R11 TX edge clips the OTA low | the settle bench reads HCG 0, 1, 10 ke- and LCG 1, 40 ke-, SHR and SHS each | settle bench: largest settle_us 1.06 us at tt, 1.00 at ss_cold, 1.16 at ss_hot, 0.97 at ff_cold, 0.99 at sf_cold (CI run) | handled |
| R12 d_cosim draws no VDDD current | power bench with the sequencer synthesised to sg13g2 standard cells and run as the kit's transistor netlists | power bench prints column_uw and the sequencer's share | handled: column_uw 170.87 uW at tt (limit 200), of which the sequencer's VDDD 5.61 uW (seq_uw), VDDA 160.04 uW, bias pin 4.39 uW, VRST 0.80 uW; the HCG row 170.69 uW, the LCG row (the first, with the column's start-up) 171.04 uW (CI run). The sequencer starts at the last cycle of a row by .ic (no warm-up row); the power post reads each row's mode from DCG_IN |
| R13 the held pair does not say which mode or row made it | valid flag and mode of the held sample | logic bench | open: the third issue's |
| second review, case 1: figures measured inside ngspice decks cannot have the three required measurement tests (a truncated settle run would report at most its last stored point and pass) | held for the plan: the cg, ota_pm, power, dcg_cv, pd_model and driver decks measured with `meas`. Every deck now only simulates and writes its waveforms (wrdata); every figure is computed by the bench's post script (benches/post/*.py) through benches/post/measure.py, whose functions refuse a record that ends before the instant, frequency or bias point they need | pytest: each measure function on a synthetic ramp or loop of known answer, in both mode orders (or phase and edge orders), and truncated, which must raise (tests/test_measure*.py); each post on synthetic run folders, truncated ones exiting 1 with no figure (tests/test_posts*.py). [[fault]] last_stored_point (tests/faults/last_stored_point.patch, signoff's faults check): value_at made to read a record's last stored point past its end; the fault's command (pytest of tests/test_measure.py and tests/test_posts.py) fails 6 cases on the patched copy (11 over all six measurement and post test files, run by hand), and signoff's faults check passed in the CI run. A settle deck cut 1.5 us after TX closes in its last read (planted once, `signoff run --only faults`) made every settle run give no settle_us ("waveform spans 0-7.53e-05 s, asked at 7.975e-05 s (truncated?)"), so row cds_settling errored at all five corners; signoff's faults check counts a row that gives no value as a crash, not a catch, so that plant is not kept as a fault | fixed |
| later: D1 gmin leak into the pixel nodes (found while building) | gmin = 1e-15 S for every bench (signoff/powdcg.toml [spice]) | settle and column benches before and after (docs/design-notes.md) | handled |
