# powdcg design notes

Each design failure met while building the column: symptom, cause, fix. Figures name the run
that showed them (`signoff sim signoff/powdcg.toml BENCH --corner C`, schematic, issue 2).

## fd and PD drift after a failed operating point
- Symptom: in the settle bench at tt, fd fell about 1 mV/us and PD about 3 mV/us after every
  transfer; vo drifted 4 mV/us, so no sample settled within 1 mV (settle_us 4.6-5.7 us, ss_hot
  4.5-5.6 us). The dark HCG CDS read 36 mV in the column bench.
- Cause: the benches' operating point fails (floating switch nodes vg, vp, OUTR, OUTS with their
  switches open at t = 0) and ngspice falls back to a transient operating point; the default gmin
  of 1e-12 S then stands across the OSDI junctions and leaks pA into the fF nodes (the same pixel
  in a deck whose operating point converged showed 3 uV over 10 us; with gmin = 1e-15 the PD port
  current fell from 0.3 pA to 1.7 fA).
- Fix: `options = "gmin=1e-15"` in signoff/powdcg.toml's [spice], for every bench. After it, settle
  at tt reads 0.004-1.06 us and the dark HCG CDS 0.9 mV in the column bench.
- What it uncovered: the lag and flush figures of the column bench rose from 0.6 e- and 1.1 e- to
  about 9 e- and 23 e- at tt (the leak had been refilling the photodiode model's depletion state);
  these are the transfer gate's sub-threshold emission below.

## Photodiode model: small packets transfer about 30 e- short
- Symptom: pd_model bench at tt: transfer_err -3.25 % at 1 ke-, -0.59 % at 5 ke-, -0.16 % at 20
  ke-, -0.02 % at 60 ke-: about 30 e- short for every packet (limit of the plan: +-0.5 %).
- Cause: after TX has emptied the photodiode, the MOS transfer gate keeps conducting in
  sub-threshold from the empty photodiode into fd, at about 30 e- per decade of time with TX high;
  a dark row continues that slow decay from earlier reads, a packet row starts it afresh.
- Attempts: (1) the kit's default source junction on MTX: 67 e- short; without it (the photodiode
  is its source): 43 e-; (2) MTX narrowed from 0.4 to 0.3 um: 30 e-; (3) a 0.2-20 pA current
  holding the empty photodiode up: no effect, and settling within the TX pulse would need about
  0.5 nA, which pushes about 3 ke- into fd each TX. Out of reach for the first cut; the figure stands
  in signoff/pending (pd_model_transfer) with its best value.

## Empty photodiode read as electrons
- Symptom: 266 e- left after every TX in the first model.
- Cause: with a plain near-zero capacitance above the pin, TX falling through the gate's overlap
  pushed the empty photodiode below its pin, and the model counted that charge as electrons.
- Fix: a 2 fF step between 0.8 V and 1.4 V in the model's empty region.

## Photodiode model's state at DC
- Symptom: a 1 ke- packet read -99 % when the model's state started at its after-transfer level.
- Cause: about 1 fA of MTX leakage through the 1e15 ohm DC resistor on the state shifted it by 1
  ke-, and the first flush lifted the photodiode above the TX channel.
- Fix: zero electrons at DC, and every bench flushes (TX high with the reset on) before its first
  read, as the row's flush does.

## Charge transfer measured from the TX current
- Symptom: the integral of MTX's current changed by 3 % with the time step.
- Fix: reference rows in which an ideal current takes exactly N q out of fd with the same timing;
  the pd_model bench compares the two.

## Reset level differing between identical rows
- Symptom: 7 mV between identical rows in the cg bench with a 20 ns maximum step.
- Fix: a 2 ns maximum step in the cg bench; the conversion gain moved by less than 0.3 %.

## ota_pm: the amplify-phase loop had no DC path
- Symptom: the operating point failed, the transient fallback left vo at 0.1 V, and the margin was
  meaningless.
- Cause: vg and vp float in the amplify phase, and so do the held outputs with their switches open.
- Fix: 1e12 H inductor anchors (vg-vo, vp-VCM), which hold DC and vanish at AC, reached by
  hierarchical node names; 1 Gohm from the open outputs to a level.

## noise: operating point anchors
- Symptom: with 1e15 ohm anchors the noise operating point did not converge; above 1e12 ohm the
  femtoampere junction leakage sets fd.
- Fix: 1e12 ohm `noisy=0` anchors, with the fd reference corrected so that the operating point
  matches the transient's reset-phase levels (printed: fd, COL, vo, VCM, operating point against
  transient, R4); a 10x anchor rerun checks that the anchors add nothing (anchor_change_pct).

## VCM spread over corners
- Symptom: a fixed-current NMOS diode put VCM from 0.88 V (ff_cold) to 0.99 V (ss_cold), outside
  0.9-1.0 V (R10).
- Fix: an rhigh resistor from VDDA feeding the diode: the resistor's current rises with VDDA and
  falls with its corner and temperature coefficient; VCM 0.94-0.99 V over the five corners.

## ngspice habits met
- `setplot noiseN` names shift once other analyses have run: use `setplot previous`.
- `let` vectors of a transient plot are gone after an `op`: carry values with `set`.
- r3_cmc noise-source names contain spaces, which a column reader splits: the noise bench writes
  group sums instead.
- Moving the deck measurements into Python (second review, case 1) moved some figures in their
  last digits, each traced to ngspice: `meas` values and `$&vec` are printed to 7 and 6
  significant digits (1 uV on a 2.5 V level: pd_model's transfer_err_1ke_pct moved from -3.2508 %
  to -3.2539 %), so the decks write with numdgt 9 where a figure is a small difference of large
  levels; `meas ... when` on an AC sweep interpolates linearly in f, the post in log f (ugf_mhz
  25.967 -> 25.957 at tt, a 400-point-a-decade sweep agreeing with the latter); `meas integ` uses
  Simpson's rule on equal steps, the post the trapezoid on the simulator's points (driver energies
  within 0.14 %, as close or closer to a 10 ps run on five of six edges).
- `wrdata` writes a complex vector as two columns under one name; the measurement module refuses
  repeated names, and the AC decks write real and imaginary parts as separate vectors.

## Standard-cell sequencer stalling at a clock edge (power bench)
- Symptom: the kit's standard cells stopped with "timestep too small" at the clock buffer's inner
  node, at a different clock edge each run; with default tolerances the counter also counted wrongly.
- Cause: ngspice's truncation-error control on the cells' fast internal edges; changing the edges,
  the maximum step, rshunt alone, maxord or the trapezoidal method did not help.
- Fix: `trtol=1` with gear and reltol 1e-4 in the power bench, which ran a clean 30 us.

## Power bench too slow for CI
- Symptom: the CI run of issue 2's first submission failed: "at tt, ngspice had not finished after
  30 minutes" in the power bench, which had taken 415 s on one core of the development machine
  (the whole sign-off there: 8 min on 8 cores) with the sessions' faster ngspice build (see the
  last point).
- Cause: the bench simulated a warm-up row and two measured rows, 26 us, of the sequencer as about
  1000 PSP transistors at trtol 1 and reltol 1e-4: 60 000 time points at about 7 ms each. The
  sequencer alone took as long (430 s, the column left out). Faster settings do not hold:
  reltol 1e-3, trtol 3 or 7, the trapezoidal method, itl4 100, cshunt 0.1-1 fF, looser vntol and
  abstol, KLU, 5 ns or sine clock edges, no clock buffer, four or fifteen clock buffers, and the
  tie cell replaced each stopped with "timestep too small" at a clock edge within the first few
  microseconds; a small deck of the sequencer alone stops that way even at trtol 1 (at 4.35 us),
  and the power bench itself stopped at 9.85 us with its clock 0.3 ns later (one of four runs:
  the clock as in the bench, 0.3 ns later or earlier, 1.2 ns edges).
- Fix: no warm-up row. scripts/synth_seq.sh writes .ic lines that start the row counter at 79
  (each counter flip-flop's Q, slave latch node and its two inverted nodes), so the first whole
  row starts at the first clock edge and the transient is 16.3 us instead of 26 us (295 s at tt,
  `signoff sim signoff/powdcg.toml power --corner tt`). Forcing Q alone was not enough: the slave
  latch put back its own state before the first edge, the counter started at 0, and both measured
  rows read one mode; the power post script refused them ("the two measured rows were read in one
  mode"). The first measured row now carries the column's start from its operating point:
  column_uw reads 170.87 uW against 169.46 uW measured after a warm-up row (a 0.8 % overestimate
  against a maximum limit).
- Then the stops: with abstol 100 pA and vntol 10 uV added to gear, reltol 1e-4 and trtol 1,
  none of twenty-odd runs stopped (the clock shifted by -0.3 to +0.5 ns, or 1.2 ns edges, and the
  clock as in the bench); the trapezoidal method with the same tolerances ran in 150 s but stopped
  in three of eight. gmin 1e-12 S in the power bench ran about 20 % faster at the same load (its pA
  leak into fd, the reason for 1e-15 elsewhere, is nothing against microwatts); column_uw agreed
  within 0.01 uW over all of them (170.865-170.872 uW). No rule was found that rules a stop out in
  every case: one on another machine stays possible, and would void the run.
- Why CI and the development machine differed: the machine's `ngspice` is a wrapper that runs a
  faster build of ngspice 45 in sessions and the stock build in CI (FARM_NGSPICE=0 selects the
  stock one). The stock build took about 15 minutes on this power bench against about 200 s for
  the faster one, with the same waveform to the bit (clean-clone runs of 1ac9ee4 and 4288802 with
  an empty environment, against the same deck run by hand). The first submission's clean-clone
  run had kept the session's build, so its 415 s bench, about 30 minutes or more with the stock
  build, had shown nothing. The clean-clone runs now start from an empty environment, as CI does;
  the power bench's time-out is 45 minutes, and the whole CI run took 17 minutes.

## The whole column has no DC operating point
- Symptom: "trouble with node ibias" at the operating point of the column with its switches open;
  signoff notes that the column and settle benches reached theirs by ngspice's transient fallback.
- Cause: vg, vp and the held outputs are held only by capacitors while AZ, SHR and SHS are open.
- Fix: the power bench adds rshunt = 1e12 ohm (3.3 pA a node at most, nothing against its power);
  the column and settle benches start from the transient fallback, with gmin 1e-15 S so that it
  leaves no leak behind (see "fd and PD drift"). A DC path inside cds_amp is not added: the
  sampled nodes are floating by design.

## Co-simulated sequencer's start state
- Symptom: the first wrapper started the counter at 79, so its rows began one row earlier than the
  column bench's stimulus (t_row0 = 7.95 us).
- Fix: the d_cosim wrapper alone sets the whole state to zero at time zero (the sequencer has no
  reset pin and is unchanged); the first whole row starts at the 80th rising edge, 7.95 us, and the
  column post script checks every row's rs edge against the plan.
- Later: the sequencer gained its RESET_N input (see "Sequencer reset and the benches' start"),
  and the wrapper no longer sets any state.

## fd leaking at 85 C
- Symptom: at ff, VDDA 3.6 V, 85 C with bcs passives the HCG 10 ke- SHS sample drifted about 1.2 mV
  over the settle bench's window and settle_us read 2.011 us (`signoff sim` of the settle bench at
  that crossing, schematic pixel with the old sizes).
- Cause: the gate-edge junction leakage of the p+ diffusions on fd in the n-well at VDDA, which
  scales with the device width and hardly with the junction areas. At that corner, with fd at 2.0-2.5 V:
  the 1.0/2.4 um DCG device sourced 0.26-0.48 pA into fd, the 0.4 um reset device 0.05-0.10 pA, the
  transfer gate's n+ drain sank 6 fA (operating point of each device alone, build/ scratch deck).
- Fix: both PMOS on fd at the least width, 0.3 um: the DCG device 0.3/6.4 um (W*L 1.92 um^2, from
  the dcg_cv sweep: ratio 3.97 on the schematic) and the reset 0.3/0.4 um. The layout shares one p+
  diffusion between the reset drain and the DCG device. The same crossing then read 1.059 us.

## The amplifier reset and the SHR gate overlapping
- Symptom: with the switch phases through the column's own level shifters, the settle bench's
  first reset sample held 1.437 V instead of VCM (0.95 V); the CDS output was right, the levels
  were not.
- Cause: az fell and shr rose on the same clock edge. The hold gate closed about 1 ns before the
  reset switch opened, so OUTR's old charge reached vg through the closed reset switch and was
  frozen with it. Ideal phase sources had hidden it.
- Fix: the sequencer raises shr one cycle after az falls (cycle 20). The SHR window still opens at
  az falling, so the settling definition and the sample instant are unchanged.

## Photodiode model: three more attempts at complete transfer
The model must move N q +- 0.5 % onto fd at 1 ke- and 5 ke- through the kit's transfer gate. It
stays about 30 e- short (`signoff sim signoff/powdcg.toml pd_model --corner tt`: -3.26 % at 1 ke-,
-0.58 % at 5 ke-). Three designs were tried and measured with the same bench:
1. Electrons counted only above zero, the empty photodiode below its pin kept as a 2 fF step, and
   an uncounted source lifting an empty photodiode from 1.6 V to a 2.0 V ceiling, where the gate
   is in deep sub-threshold: -20.1 % at 1 ke-, -3.6 % at 5 ke-. The dark row returned to the
   ceiling by the gate's coupling alone, the packet row was lifted by the source, and the lift
   supplied about 200 e- through the gate's source-side capacitance.
2. The same without the 2 fF step: -20.4 % at 1 ke-, +5.1 % at 5 ke-. Fast transfers overshot the
   ceiling, and pulling them back added electrons.
3. A 0.5 fF empty region, a lift above 1.6 V and an uncounted return to the pin below it: +3.0 %
   at 1 ke-, -0.58 % at 5 ke-, but every TX pulse then pulled the empty region up through the gate,
   a dark signal of about 1.7 ke- a read.
The cause is the same each time: whatever charge the empty photodiode's terminal needs to rise
from its pin to where the gate stops conducting either flows through the kit transistor (dark
signal, or history) or comes from an uncounted source (a packet-dependent error), because the
gate's own source-side capacitance (0.10 fF off, 0.12-0.36 fF on, measured at tt) takes part.
The best model stays the first one, with 20 e- smooth corners instead of 5 (the 5 e- corners
stopped with "timestep too small" once the pixel lost its estimated wire load). A fourth change,
an uncounted restore before each flush ("the flush sets where each exposure starts" below), meets
both rows: the shortfall was the photodiode's history, not the model's transfer.

## signoff's extraction of the DCG device
- Symptom: the extracted pixel gave MDCG a source junction of 1.6154 um^2 and 20.18 um, 1.6 fF
  more on fd than drawn; C_FD in HCG on the extracted core 5.44 fF at tt against the 5.2 fF budget.
- Cause: the DCG device has source and drain on one net. The extraction keeps one terminal's area
  and fills the other with the node's total of a wrong class, fd's Metal1 area and perimeter. The
  kit's KLayout LVS deck extracts the drawn 0.057 and 0.102 pm^2.
- Fix in the layout, not a workaround: fd's long run is on Metal2 with Metal1 only at the contacts.
  The false area falls to 0.4526 pm^2 / 5.62 um and C_FD in HCG to 4.19-4.46 fF over the core
  configuration's corners (`signoff run signoff/core.toml`). What is left of the false area is a
  pessimism of the extraction of about 0.4 fF on fd.

## Probing the extracted core through the column
- Symptom: "no such vector xcol.xcore.xpix.fd" once the core was extracted.
- Cause: signoff renames probes into an extracted cell only for cells that the deck itself places;
  the benches reach the core through cells/column.spice, and the extraction names the net xpix_fd.
- Fix: fd, vg and vp are nets at the core's own level (the pixel's FD port, the amplifier's VG and
  VP ports), so the schematic and the extraction both call them xcol.xcore.fd, .vg and .vp.

## The extracted column's operating point at ff_cold
- Symptom: cg and settle at ff_cold stopped with "Transient op failed, timestep too small" and NaN
  node voltages; the schematic core ran, and so did the other corners.
- Cause: with the sampled nodes (vg, vp, OUTR, OUTS) floating, the operating point depends on
  how gmin stepping happens to go; the extraction's slightly different devices tipped it.
- Fix: `.ic` starts those four nodes at VCM in the cg, settle and column benches. Gmin stepping
  then completes at once. Anchoring resistors of 1e13-1e14 Ohm did not converge reliably, and a
  1e13 Ohm rshunt would leak 0.25 pA into fd.

## Conversion gain against the time step
- Symptom: the cg bench at tt gave an LCG gain of 8.77, 8.47 and 8.59 uV/e- with a 1, 2 and 5 ns
  maximum step (HCG 42.5, 42.2, 42.6), on the schematic core.
- Cause: the charge that the photodiode model hands through the transfer gate depends on the
  integration at the TX edges by about +-1 % in LCG and +-0.3 % in HCG.
- Fix: none that converged (reltol 1e-5 does not find an operating point). The bench runs at a
  10 ns maximum step (20 s instead of 38 s a run), and the rows keep margins well beyond it.

## Crossings run
Command: `make crossings` (`signoff sim benches/crossings.toml ota_pm driver dcg_cv pd_model cg
settle noise --corner ss_cold_hi,ff_hot_lo,ff_hot_hi,ss_hot_bcs,ss_cold_bcs,ff_cold_wcs,
ff_hot_lo_wcs --samples 0`), on commit a006882 with the extracted core, nominal devices. The
crossings are slow and cold at 3.6 V, fast and hot at 3.0 V and 3.6 V, and the passives against
the transistors (ss with bcs at -20 C and 85 C, ff with wcs at -20 C and at 85 C, 3.0 V).

| crossing | HCG CG uV/e- | ratio | noise e- | settle us | PM deg | VCM V | fd drift uV/us | driver delay ns |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hi | 28.89 | 3.708 | 3.41 | 0.860 | 76.5 | 0.945 | -0.40 to -0.05 | 0.66-4.50 |
| ff_hot_lo | 27.15 | 3.945 | 4.49 | 0.932 | 75.4 | 0.955 | 3.8 to 23.3 | 0.66-5.18 |
| ff_hot_hi | 28.51 | 3.887 | 4.44 | 0.898 | 75.5 | 0.955 | 7.7 to 38.6 | 0.50-4.21 |
| ss_hot_bcs | 26.12 | 3.736 | 4.62 | 0.939 | 75.5 | 0.955 | 3.3 to 19.6 | 1.00-6.73 |
| ss_cold_bcs | 27.78 | 3.769 | 3.68 | 0.783 | 75.1 | 0.954 | -0.38 to -0.05 | 0.92-5.40 |
| ff_cold_wcs | 29.82 | 3.919 | 3.32 | 0.862 | 76.4 | 0.945 | -0.37 to -0.04 | 0.44-3.29 |
| ff_hot_lo_wcs | 27.15 | 3.945 | 4.32 | 1.025 | 76.8 | 0.945 | 3.8 to 23.3 | 0.66-5.18 |

Every row built held at every crossing, and VCM stayed within 0.9-1.0 V. The settling margin at
fast and hot is 0.93 us at 3.0 V and 0.90 us at 3.6 V; fd's worst drift, 38.6 uV/us at ff, 3.6 V,
85 C in an HCG read, is about 0.17 pA into 4.4 fF. The pd_model bench stopped with "timestep
too small" at ff_hot_lo and ff_hot_lo_wcs (and at sf_cold in a later run); trtol 1 in that bench
mends it (-3.93 % at 1 ke- and -0.77 % at 5 ke- at both crossings after the fix). Its transfer
error at the other crossings was -2.95 to -3.89 % at 1 ke- and -0.18 to -0.74 % at 5 ke-.

## Mismatch run
Command: `make mismatch` (`signoff sim benches/mismatch.toml settle column --corner ss_cold`),
10 fixed-seed samples, on commit 96b3800 with the extracted core. Every sample held: settle_us at
most 0.878 us (sample 3), lcg_range_ke 60 (the sweep's top) and lcg_full_well_ke 35 in all ten,
vo_max 2.582-2.601 V. The column's read figures stay within a few electrons of the nominal run:
lag 54.0-55.7 e-, flush 184-188 e-, history -213.8 to -214.6 e-, hcg_order -2.3 to -2.7 e-,
lcg_order 4.5-4.9 e-. No miss.

## The photodiode's history in the column
- Symptom: in the column bench (tt, extracted core) a 5 ke- HCG read after a dark row reads
  250 e- less than one after a 5 ke- row (history_e), a dark HCG read after the 60 ke- LCG row
  reads 65 e- (lag_e) and a dark LCG read after the over-full row 219 e- (flush_e). The mode-order
  figures after equal packets are a few electrons: hcg_order_e -2.0 e-, lcg_order_e 4.6 e-.
- Cause: the bench's photodiode model. After each transfer it parks its empty state in the 2 fF
  step where the gate's fall leaves it, and that level depends on how far the transfer gate's
  sub-threshold emission had gone by the end of TX-high (PD at 1.8245 V after a dark row, 1.7990 V
  after a 5 ke- row; parked at 1.1745 V and 1.1641 V, 0.13 ke- apart). The next packet fills the
  difference first. The mode itself moves a read by a few electrons only: the order figures
  after equal packets are small.
- Fix: none in the circuit; it goes with the photodiode model (pending pd_model_transfer).

## Power bench: the clock edges, second round
- Symptom: with the buffered column the old power deck stopped at 1.45 us with "timestep too
  small" at the clock buffer's inner node (stock ngspice, 2 min 12 s), and in runs with looser
  tolerances the counter missed counts that the old post accepted.
- Cause: two behaviours of ngspice at the clock edges. Along a 1 ns linear ramp the error
  control sees no curvature and keeps doubling the step until the buffer switches inside one
  step; Newton then fails. And ngspice 45's PULSE source finds its next corner with
  floor(t/PER): when a time point lands a few ulps before a period's start, the breakpoint at
  the end of that rising edge is never set and the next step jumps the flip-flops' switching
  (6 to 14 of 320 rising edges in loose-tolerance runs).
- Fix: 0.1 ns clock edges, a second pulse source 0.1 ns later that puts the lost breakpoint back
  every period, MODE as a PWL, trtol 20 at reltol 1e-4, KLU and a 25 ns maximum step. The post
  now fails unless every phase repeats exactly one row later and DCG holds from cycle 1 to the
  row's end. On the column of b8f779a with the present sequencer netlist: 1098 s before, 393 s
  after with the stock build; column_uw 171.127 and 171.100 uW, seq_uw 5.721 and 5.795 uW
  (`signoff sim ... power --corner tt`). Nine runs with the clock shifted or its edges changed
  gave 171.066-171.102 uW; on the present column 172.248 uW twice, 7-8 min each.

## Read-noise stretch target, first attempt
- The stretch row asks 3 e- rms. On the extracted core the HCG read noise is 3.4-4.6 e- over the
  corners and crossings. noise_parts at tt (schematic blocks): pixel 2.18 e-, column load 1.79 e-,
  OTA 1.37 e-, total 3.14 e-; extraction adds about 0.7 e- (3.81 e- at tt).
- Attempt 1: the load and its reference at gm/ID about 4 (3/8 um and 2.5/8 um, same mirror ratio)
  lowered the load's share to 1.37 e- but raised the pixel's to 2.35 e-; total 3.05 e- on the
  schematic at tt. Not enough for 3 e- with the extraction's 0.7 e-, and the drawn load would have
  to be redrawn; not kept. The pixel's source follower and the load together set about 2.8 e-,
  so the stretch row needs a larger conversion gain or a slower column line, not a quieter OTA.

## Sequencer reset and the benches' start
- Symptom: in Icarus the sequencer never left x from power-up, because the counter's next value
  is computed from an unknown count, so no reset test could pass. The benches had worked round it:
  the d_cosim wrapper forced the state to zero, and the power bench set the counter to 79 by .ic
  lines on each flip-flop's latch nodes.
- Fix: RESET_N, asserted asynchronously and released through two flip-flops. While it is low the
  counter waits at 79 and every phase holds its cycle-79 level (dcg low), so the first edge after
  the synchronised release enters cycle 0. The kit has no flip-flop with an asynchronous set, so
  the count bits that reset to 1 are stored inverted; synthesis keeps the count nets for the
  equivalence proof (19 flip-flops, 99 cells). Verilator starts every flip-flop at 0 and sees no
  edge on a RESET_N that is low from the start, so in the co-simulated benches the reset takes hold
  at the first clock edge.
- Power bench: RESET_N is released at 20 ns and the two measured rows start on the third edge
  (250 ns), two edges later than with the .ic lines; column_uw reads 173.51 uW at tt (172.25 uW
  before), the sequencer 7.00 uW against 5.78 uW for its larger netlist (9 min 47 s with the
  session's ngspice).
- Column bench: kept at t_row0 = 7.95 us, with RESET_N released before the 79th edge, the first
  row read the photodiode's operating-point charge (155.9 mV of CDS where 3.8 mV was expected),
  and the lag it left in the dark reference row moved flush_e from 219.2 to 165.9 e-. The partial
  row of the old start had flushed the photodiode. RESET_N is now released after the first edge,
  a whole unlisted row from the fourth edge flushes it, and the listed rows start at 8.35 us.
  Every row's CDS output is then within 0.2 mV of the run before the reset (lcg_range_ke 60,
  flush_e 219.2 e-, hcg_order_e -2.46 e-, lcg_order_e 4.17 e-; 10 min at tt).

## The sequencer's cells as a listed cell
- Symptom: with powdcg_seq_cells listed in [library] and its SPICE given as a netlist key, the
  power bench stopped at once: "unknown subckt ... sg13g2_inv_1" (a scratch configuration, tt).
- Cause: signoff includes a netlist key's file as it is and drops the deck's own .include of that
  cell, so the kit cells the sequencer places were no longer supplied with it.
- Fix: the same file as the cell's schematic. signoff then brings the kit cells it places, the
  power bench runs as before, and the logic and flow benches read the whole set through
  $SIGNOFF_NETLIST.

## The model's conversion gain against the transistor read
- Symptom: the first model bench read the model's HCG conversion gain 6.7 % above the transistors
  at tt (30.22 against 28.33 uV/e-, extracted core), with the transistor read taken as the cg
  bench takes it, a dark read and then a 5 ke- read. With fd's capacitance from an AC current into
  fd with the transfer gate off (4.297 fF at tt, the core_cfd method), the model read 30.68 uV/e-.
- Cause: two parts. fd's charge-to-voltage as a transfer sees it is larger with the transfer gate
  on: an ideal current taking N q off fd while TX is high, with the column's own timing, gives
  4.363 fF at tt, 1.5 % more than with TX off. The larger part is the bench's photodiode model,
  whose moved charge depends on the row before it. Over the extracted core at tt, fd's fall
  (in electrons of the ideal-charge capacitance) was 4719 e- for a 5 ke- read after a dark read and
  4967 e- after a 5 ke- read, and 124 e- and 70 e- for a dark read after the first flush and after
  a dark read. The extracted PD net carries wiring the schematic lacks (0.47 fF to TX, 0.33 fF each
  to VRST and VSS, a 0.102 pm^2 source junction on the transfer gate). On the schematic core the
  order works the other way (5044 e- after a dark read, 4851 e- after a 5 ke- read).
- Fix: the model takes fd's capacitance in each mode from the ideal-charge reads (charge taken
  while TX is high), and its source follower's gain from a DC sweep at fd's HCG reset level. The
  transistor read keeps the column bench's rule for comparing reads: each measured read follows a
  read of its own packet (dark after dark, 5 ke- after 5 ke-). The model then reads 1.1-2.2 %
  above the transistors over the five corners (`signoff sim signoff/powdcg.toml model`). The 5 ke-
  read after a dark read is printed beside it (transistor_after_dark_hcg_uv_per_e, 6-7 % below
  the model). The cg bench's rows run in that order, so its hcg_uv_per_e lies below the column's
  own conversion gain by about as much, on the safe side of its minimum.

## Power-up bench
- Symptom: the first full power-up run with the sequencer as cells stopped at ss_cold with
  "timestep too small" about 3.27 us in, as VDDD passed about 0.5 V.
- Cause: the sequencer's flip-flops all resolve at once there, and at trtol 20 the step ran into
  that edge. A tighter trtol, KLU, trap, maxord, reltol, itl4 or a decap did not help.
- Fix: a source on its own load puts a breakpoint every 5 ns while VDDD crosses 0.3-0.9 V.
  8 us runs then passed at all five corners, and whole runs at tt and ss_cold (6-7 min each).
- Finding: VCM comes within 1 % of its level 13-23 us after VDDA reaches 90 % (ff_cold fastest,
  ss_cold slowest). The bias block's error amplifier charges its 3 pF compensation capacitor from
  its 0.2 uA tail, about 0.085 V/us, before the gate line's driver turns on. Not changed in the
  bias block: a faster start costs standing current. The bench holds RESET_N low to 40 us, and
  the datasheet asks for RESET_N to be released no earlier than 25 us after VDDA.
- Finding: with VRST first, TX follows VRST to 2.48 V while RST_N sits at 0 V, so the transfer
  gate and the reset device are both on; the reset device's p+ at VRST carries 112-123 uA forward
  into the VDDA n-well (a replica of it in the bench, since the extraction renumbers devices).
  With VDDA first it never conducts forward. With VDDA up and VDDD down, AZ, SHR and SHS sit at
  11-17 % of VDDA: undefined until VDDD is up.

## The column bench's operating point at ss_cold
- Symptom: in the clean-clone CI run of d627749 the column bench printed vcm_v 0.896 V at
  ss_cold, and VCM read 0.745 V at the first listed row. The rows still met their limits.
- Cause: the operating point failed gmin and source stepping and fell back to a transient one.
  That run ended before the bias block had started, since its start takes 20-30 us (see
  "Power-up bench"), so VCM rose through the first rows.
- Fix: the bench gives the bias block's gate line, error amplifier and VCM a nodeset, for the
  column and for its replica. The operating point then converges by gmin stepping: VCM is 0.945 V
  from the first row, and the figures are within 0.4 e- of before (signoff sim column at ss_cold
  on d027f05). The column post now refuses a run whose VCM moves by more than 1 % over the listed
  rows.

## Photodiode model: the flush sets where each exposure starts
- Symptom: the column bench's HCG 5 ke- read came out 5 % higher after a 5 ke- read than after a
  dark one (569.3 against 598.8 mV at tt), and the pd_model bench's small packets read about 30 e-
  short. A first restore of the model to a fixed "empty" level (1.3 V) after the flush made it
  worse: in the cg bench only about 2 ke- of a 5 ke- packet reached fd.
- Cause: the photodiode's terminal floats, and on the extracted core it carries about 1.5 fF of the
  transfer gate's source diffusion and wiring. When TX falls its coupling pushes the terminal down
  to one level (1.16 V at tt on the extraction, 1.30 V on the schematic pixel) whatever it held
  before, so a read moves what the terminal held above that level. A read that starts from where the
  last TX left it depends on how long TX ran over an empty photodiode; a read that starts above
  that level cannot move its whole packet.
- Fix: the model empties its state to zero electrons (uncounted) in cycle 71, after the SHS sample
  and before the flush opens TX. The flush then drains that charge through the gate and leaves
  the terminal where the gate's fall puts it, the same in every row. The benches count the
  electrons moved as the state at the exposure's start plus what was gathered until TX opens, less
  the state after TX closes: the state alone misses the share of a packet that sits on the gate's
  overlap. A dark read then moves 165-170 e- in the column bench at tt (counted, so the gains and
  INL do not see it).
- Runs on commit 3d3ef10 (`signoff sim`): pd_model at the five corners, transfer error -0.22 to
  -0.32 % at 1 ke- and -0.056 to -0.070 % at 5 ke-, so both rows are now met; the 30 e- was the
  same history. Column at tt: rows 16 and 17 (HCG 5 ke- after a dark and after a 5 ke- read)
  632.362 and 632.367 mV (hcg_history_pct -0.0008 %), lag 0.82 e-, flush 2.44 e-, history -0.04
  e-, HCG order 1.7 e-, LCG order -0.08 e-.

## DCG switched over a held charge
The dcg_switch bench holds 5 ke- on fd in HCG and takes DCG low with the reset off, then resets in
LCG and takes DCG high (`signoff sim signoff/powdcg.toml dcg_switch`, commit 8f57359). At tt fd
falls from 2.313 to 1.563 V with 0.248 V of DCG overdrive left, and rises from 2.521 to 3.495 V,
0.195 V over VDDA (ss_cold: 1.571 V with 0.255 V of overdrive; 3.317 V, 0.317 V over VDDA). The
channel's holes come from fd, so the gain can change only while the reset holds fd.

## VALID on the first pair after a reset
- Symptom: after RESET_N was held for eight rows, VALID rose at the first row's SHS sample, whose
  photodiode had gathered everything since the hold began.
- Cause: VALID was set at every cycle-70 SHS sample, whether or not a flush had run since the
  release.
- Fix: a flag set as the flush's TX falls (cycle 76) gates VALID's rise, so the first pair after a
  release is read but not flagged and VALID first rises at the second row's SHS sample. The model
  bench (tb_seq_model) checks six rules from the outputs alone: AZ and SHR never high in the same
  or adjacent cycles, DCG moves only while RST holds fd, TX rises only after the SHR sample, the
  SHR and SHS windows last at least 20 cycles, and VALID rises only at an SHS sample after a flush.
  Each rule catches its own mutant (tests/test_seq_mutants.py). A reset asserted mid-row still
  clears DCG at once with fd floating: nothing else gives DCG a known level while the sequencer is
  held before the clock runs, and the power-up bench expects every phase idle. The bench logs it,
  no pair is flagged until the next flush, and the datasheet says so.

## The sequencer's timing constraints
The SDC now carries 1.0 ns of setup and 0.2 ns of hold clock uncertainty, MODE's input delay of
5-50 ns after the clock edge and an output budget of 80 ns; the flow bench fails unless
check_setup reports nothing unconstrained, and prints the worst hold path's ends. On commit
5052c9c (`signoff sim signoff/powdcg.toml flow`): 0 route violations, slack after the uncertainty
48.27 ns setup and 0.806 ns hold at the slow corner, 48.70 and 0.218 ns at the fast one. The worst
hold path runs from count bit 6 (X094/Q) to tx (X097/D) at both corners.

## Fill blockage read as obstructions
- Symptom: with the kit's no-fill layers (datatype 23) over the devices, LVS found 40 PMOS in the
  layout against 11; under the metals' no-fill layers the extracted wiring fell (foldd 13.0 to 1.4
  fF, vg 56.6 to 24.9 fF, COL 46.7 to 12.1 fF).
- Cause: signoff's extraction reads Activ and GatPoly no-fill as obstructions painted over poly,
  and the metals' as obstructions that shadow the wiring.
- Fix: Activ and GatPoly no-fill kept 1 um clear of every drawn shape, and metal fill blocked by
  NoMetFiller (160/0), which the kit's fill scripts honour. The extraction's wiring (409.38 fF)
  then equals that of the same geometry with no blockage. Listed in signoff/pending as a tool row.

## The TopMetal2 shield
A solid TopMetal2 sheet over the capacitor array fails the kit's slot rule (Slt.c.TM2, TopMetal2
wider than 30 um). The shield is a VSS sheet slotted by 2 um gaps over the unit gaps, where they
cross the vg straps, and down the middle of C_R and C_S, each exposing a 2 um strip of plate, with a
6 um channel around the vg jumper. A 3 um bridge halves each gap into slots of 42.5 um, since a
space under 5 um beside TopMetal2 wider than 5 um may run 50 um at most (the kit's recommended
rule TM2.bR).

## The photodiode's node in the drawn pixel
- Symptom: with the first tiling pixel the cg bench read 18.9 uV/e- at tt (28.3 before); with the
  photodiode port labelled on the transfer gate's source and no wire, HCG spread 22.1-28.4 uV/e-
  over mismatch and the gain ratio fell to 2.66.
- Cause: the bench photodiode's terminal floats, so what it holds after a transfer depends on its
  node's capacitance and its coupling to TX (see "the flush sets where each exposure starts").
  A Metal3 run beside VRST put 1.7 fF on it and left it over-depleted after the flush; with no
  wire at all, the old layout's accidental 0.47 fF to TX was gone.
- Fix: the PD port's bench wire runs beside TX's gate line (0.59 fF), as the earlier layout's did.
  In an array the photodiode is the transfer gate's source and this wire does not exist. A bench
  model that does not depend on its node would remove the need for it.

## Row lines beside fd
- Symptom: the SHS sample's settling at ss_hot grew from 1.033 to 1.214 us with the tiling pixel.
- Cause: RST_N and TX ran next to fd (0.18 and 0.12 fF), and their edges kicked fd.
- Fix: the row lines that switch every row run farthest from fd (0.011 and 0.013 fF); settling
  1.028 us at ss_hot.

## cg at reltol 1e-3
- Symptom: with the new core, tt mismatch sample 7 stopped at 0.868 us with 'timestep too small'
  in the bias block's pnp (xqa).
- Fix: reltol back to 1e-4, as every other transient bench; 60 of 60 samples at tt and ss_hot ran,
  at about 1.3 times the time.

## The model's charge deck and the restore
- Symptom: with the photodiode restored before each flush in the model's charge deck, the fitted
  HCG C_FD fell from 4.363 to 4.145 fF at tt and the model read 4-5 % above the transistors.
- Cause: the deck's dark and lit rows no longer saw the same fd fall apart from the packet; that
  deck does not count what the photodiode moved.
- Fix: the restore is held off in the charge deck only, where the photodiode stays depleted; the
  model's read deck restores as the column does.

## The model's output curve
- Symptom: the model's LCG range at ss_hot was 50 ke- on the column's sweep against the column's
  60 ke-; at ff_cold its output clamped at 3.36 V where the replica still had a gain of 24.
- Cause: the settling error was taken as (vo - vcm)/(beta A(vo)), which overstates it near the
  rails, and the replica's target sweep stopped at 3.6 V.
- Fix: the replica's static transfer, target = vo - (vin(vo) - vin(vcm))/beta, and a target swept
  from -0.4 to 4.4 V.
