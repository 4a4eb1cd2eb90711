# powdcg datasheet

powdcg reads one column of a dual-conversion-gain pixel array. The floating diffusion (fd) is
switched between high conversion gain (HCG) and low (LCG) by a PMOS device whose inverted channel
adds to it. A switched-capacitor CDS stage of gain 4 holds the reset and signal samples on OUTR
and OUTS, so that OUTS - OUTR = 4 (V_RST - V_SIG). A row sequencer in SystemVerilog runs the row
in 80 cycles of a 10 MHz clock and flags the held pair valid with the mode it was read in.

Every figure below is from one run, the *CI run*: `.ci/run` on a clean clone of commit
cf00227, 2026-12-22, from an empty environment (38 min 49 s; core SIGNOFF PASS, column SIGNOFF PASS). Each
says where it comes from:
- *extracted*: the drawn core (pixel, column load, CDS amplifier) as extracted, capacitance only,
  with the bias block, drivers, level shifters and kit buffers as schematics;
- *schematic*: every block as its schematic;
- *model*: the column's real-number model (rtl/powdcg_model.sv) in Icarus, its parameters fitted
  at each corner from runs of the extracted core.
Ranges run over the five corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C), ss_hot (3.0 V,
85 C), ff_cold (3.6 V, -20 C) and sf_cold (3.6 V, -20 C, VDDD 1.08 V). The read noise is an
estimate from .noise (ngspice has no periodic noise analysis) with the CDS transfer applied.

## Pins

| Pin | Level | Description |
|---|---|---|
| VDDA | 3.3 V (3.0-3.6 V) | analog supply, pixel n-wells, drivers |
| VDDD | 1.2 V (1.08-1.32 V) | sequencer and level-shifter inputs |
| VSS | 0 V | ground and substrate |
| VRST | 2.5 V | reset drain and the TX driver's high rail; never above VDDA + 0.3 V |
| IBIAS | 5 uA into the pin (about 0.88 V) | bias reference |
| CLK | VDDD, 10 MHz | row clock, 80 cycles a row |
| MODE | VDDD | 1 = HCG, 0 = LCG, sampled at the edge that starts cycle 0; stable from 50 ns before that edge to 5 ns after it |
| RESET_N | VDDD, active low | holds the sequencer at its row start with every phase idle; released through two flip-flops |
| OUTR, OUTS | VCM to the OTA's highest saturated output (2.49-3.19 V over the corners); the CDS gain falls above it | held reset and signal samples, each for a 1 pF next stage |
| VALID | VDDD | high from the SHS sample (cycle 70) until the next row's SHR window opens (cycle 19), once a flush has run since RESET_N's release; low from reset until the second row's SHS sample |
| HELD_MODE | VDDD | the mode the held pair was read in (1 = HCG), taken at the SHS sample |

## Operating conditions and power-up

| Condition | Value |
|---|---|
| VDDA | 3.0-3.6 V |
| VDDD | 1.08-1.32 V |
| VRST | 2.5 V, never above VDDA + 0.3 V; VDDA comes up first |
| Temperature | -20 to 85 C |
| VRST source | tested through 50 Ohm |
| Phase, clock and mode inputs | tested from VDDD-level sources through 1 kOhm |
| RESET_N release | no earlier than 25 us after VDDA reaches 90 % (VCM starts in 13.4-22.9 us) |

The power-up bench (benches/powerup.sp, extracted core, sequencer as the kit's standard-cell
transistors) ramps each supply over 2 us on two copies of the column: VDDA, then VDDD, then VRST
(the rule kept), and VRST, then VDDD, then VDDA (the rule broken), with RESET_N held low until
40 us.
- Rule kept: VRST never exceeds VDDA (largest VRST - VDDA 0.00 V), and
  the reset device's p+ at VRST never conducts forward (at most
  3e-19 uA, junction leakage only).
- Rule broken: VRST - VDDA reaches 2.48 V, and the reset
  device's p+ carries 111.6-122.6 uA forward into the VDDA n-well of each
  pixel (a replica of the device in the bench). The TX line follows VRST to about 2.5 V while the
  reset is on.
- While RESET_N is held, every phase sits at its idle level, and every row line and switch phase
  within 0.006 % of its rail once its supplies are up
  (powerup_drivers_kept and powerup_drivers_defined_kept: 0 outputs off at every corner). While
  VDDD is still down with VDDA up, AZ, SHR and SHS are undefined (11-17 % of VDDA).
- The first row starts 0.2504-0.2509 us after the release (the third clock edge), and
  every phase falls on its cycle (powerup_sequencer_start: 0 phases wrong at every corner).

## Conversion gain, range and full well

| Figure | HCG | LCG | From |
|---|---|---|---|
| conversion gain at the column line, 30 mismatch samples a corner (cg bench) | 27.98-31.24 uV/e- | 7.39-8.05 uV/e- | extracted |
| ratio HCG over LCG, same samples | 3.70-3.97 | | extracted |
| conversion gain of the model's own read (OUTS - OUTR over the CDS gain), dark first and lit first | 27.63-30.87 uV/e- | | model |
| agreement with the transistor read of the same rows, worse order | 0.82-1.41 % | | model, extracted |
| fitted product of fd's transfer capacitance and the follower's chord gain | 27.62-30.88 uV/e- | 7.65-8.09 uV/e- | model |
| fd capacitance as a transfer sees it | 4.35-4.61 fF | 16.4-16.6 fF | extracted |
| gain at the CDS output (photon-transfer slope) | 109-122 uV/e- | 29.8-31.7 uV/e- | model |
| LCG linear range within 2 % INL (column bench, 0-60 ke-) | | 59.9 ke- (the sweep's top) | extracted |
| LCG full well (DCG overdrive over 1 V, OTA saturated) | | 30-45 ke- | extracted |
| LCG full well at 1 V of DCG overdrive (DCG replica of the model's fd_sf deck) | | 31.2-45.3 ke- | model |
| full well at the saturated top of the OTA replica | 14.0-18.6 ke- | 49.8-69.0 ke- | model |
| linear range within 2 % INL, the model's own sweep | 16.9-21.0 ke- | 60.9-78.3 ke- | model |
| highest saturated OTA output | 2.49-3.19 V | | schematic replica |

Every conversion gain is volts per electron moved through the transfer gate, as the bench's
photodiode model counts them: its state when the exposure starts plus what it gathered until TX
opens, less its state after TX closes. The model is emptied, uncounted, in cycle 71 of each row,
before the flush opens TX, so every exposure starts where the flush leaves it. A dark read then
moves a fixed 40-60 e- on the schematic pixel and 150-170 e- on the extracted core, which the
slopes do not see. The column bench prints each row's packet and the electrons it moved side by
side.

The LCG full well is stated where the DCG device keeps more than 1 V of overdrive; its threshold
rises with body effect as fd falls. Past it the transfer stays within 2 % INL up to the sweep's
top, so the linear range is the larger figure. The model's fd and source follower follow curves
taken from the block runs (COL against fd from the fd_sf sweep, fd's capacitance against fd from
the fd_cap ramps scaled to the charge deck's transfer), and its output settles along the OTA
replica's static transfer. On the column bench's 0-60 ke- sweep it stays within 2 % INL to the
top at every corner (0.14-0.92 % at 60 ke-), as the column does.

![transfer in both modes](transfer_tt.png)

*Transfer curves at tt, CDS output against the electrons moved, both modes (column bench,
extracted core; CI run).*

## Read noise and dynamic range

| Figure | HCG | LCG | From |
|---|---|---|---|
| read noise, .noise of the column, CDS-weighted | 3.51-4.54 e- rms | 10.5-13.1 e- rms | extracted |
| read noise, 10 000 dark reads of the model | 3.51-4.49 e- rms | 10.5-12.8 e- rms | model |
| read noise, blocks as schematics | 2.83-3.65 e- rms | 9.99-12.4 e- rms | schematic |
| dynamic range, stated LCG full well over HCG read noise (dr_db) | 79.0-80.8 dB | | model |
| dynamic range, LCG linear range within 2 % INL over HCG read noise | 82.8-87.0 dB | | model |

HCG contributions at tt, blocks as schematics: pixel 2.18, column load 1.79, OTA 1.37, switches
0.09, VCM path 0.0003 e- rms. The stretch targets stay unmet: HCG read noise of 3 e- rms (worst
4.54 e- rms at ss_hot) and a combined dynamic range of 80 dB, taken from the stated full well
(least 78.99 dB at sf_cold).

![noise contributions](noise_parts.png)

*Read-noise contributions by block, HCG and LCG, at tt and ss_hot (noise_parts bench, blocks as
schematics; CI run).*

![photon transfer](ptc_tt.png)

*Photon-transfer curve at tt: temporal noise of OUTS - OUTR against its mean over seeded Poisson
packets in both modes (model bench, real-number model; CI run).*

## Timing

| Event | Cycle (100 ns) |
|---|---|
| row select, reset on, amplifier reset | 0 |
| DCG takes the mode | 1 |
| reset off | 10 |
| amplifier reset off: SHR window opens; VALID falls | 19 |
| SHR gate closes | 20 |
| SHR sample | 39 |
| TX on, SHS gate closes | 40 |
| TX off: SHS window opens | 50 |
| SHS sample; VALID rises, HELD_MODE takes the row's mode | 70 |
| flush (reset and TX on) | 71-77 |
| row select off | 78 |

The outputs are valid from cycle 70 to cycle 19 of the next row. OUTR and OUTS should be sampled
on a rising CLK edge at which VALID is high. MODE must be stable from 50 ns before the edge that
starts cycle 0 until 5 ns after it; the sequencer's timing was closed with MODE changing only
5-50 ns after a rising CLK edge and every output settling within 80 ns of the edge that sets it.

Each sample settles within 0.1 % of its CDS signal (at least 1 mV) in at most 1.03 us
(extracted), against a window of 2 us. The OTA's phase margin is 75.1-91.4 degrees over both
phases (the amplifier's schematic), with a DC gain of 77.7-80.7 dB; VCM is 0.945-0.954 V.

![settling](settle_ss_hot.png)

*An SHS sample of a 40 ke- LCG packet at ss_hot with its 0.1 % band (settle bench, extracted
core; CI run).*

## Power

170.52 uW at tt over one HCG and one LCG row (171.44 and 169.61 uW), with the sequencer simulated
as the kit's standard-cell transistors: VDDA 158.19 uW, VDDD 7.14 uW (the sequencer 7.08 uW),
VRST 0.81 uW, the bias pin 4.39 uW (extracted).

## Sequencer

The sequencer (rtl/powdcg_seq.sv) is synthesised to the kit's standard cells (102 cells, 20
flip-flops, proved equal to the RTL by yosys). Its self-checking bench drives the column's model
in both modes, across mode changes and through resets in mid-row, on the RTL and on the gates: 0
failures. Besides its event table it checks six rules from the outputs alone (AZ and SHR apart,
DCG moving only while the reset holds fd, TX only after the SHR sample, SHR and SHS windows of at
least 20 cycles, VALID only after a flush). From power-up with every flip-flop unknown, Icarus
sees 0 unknown outputs at any clock edge after RESET_N's release. Through the kit's stock
OpenROAD flow at 10 MHz with a 5 % derate and 1.0 ns of setup and 0.2 ns of hold clock
uncertainty: 0 route violations, worst slack 0.806 ns at the slow corner and 0.218 ns at the
fast corner (hold at both, after the uncertainty; setup slack 48.27 and 48.70 ns against an
80 ns output budget).

After RESET_N is released, the first row is read but not flagged: VALID first rises at the
second row's SHS sample, whose exposure the first row's flush started. RESET_N clears DCG to LCG
at once, also in the middle of a row, while the reset switch is off and fd may float. Neither the
row it cuts nor the first row after the release is flagged valid, and fd is reset at cycle 0 of
that first row.

## Reads after other reads

| Figure | Value | What it shows |
|---|---|---|
| hcg_history_pct | -0.015 to 0.001 % | an HCG 5 ke- read after a dark read against one after a 5 ke- read |
| history_e | -0.8 to 0.1 e- | the same difference in electrons |
| lag_e | -16 to -12 e- | a dark HCG read after a 60 ke- LCG read |
| flush_e | 14 to 22 e- | a dark LCG read after an over-full HCG read |
| hcg_order_e | -24 to -19 e- | an HCG 5 ke- read after an LCG 5 ke- read, less one after HCG 5 ke- |
| lcg_order_e | 20 to 26 e- | an LCG 5 ke- read after an HCG 5 ke- read, less one after LCG 5 ke- |

With the photodiode emptied before every flush, a read no longer depends on the reads before it
(extracted core, all five corners). The mode of the row before moves a read by about 20 e-
(0.4 % of 5 ke-): DCG switches at cycle 1, after the flush, and the DCG line's edge couples into
the bench photodiode's floating terminal, whose charge the read then leaves behind. A silicon
pinned photodiode holds its empty potential, so this figure belongs to the bench model.

## Dark current of the floating diffusion

At 85 C, fast devices and VDDA 3.6 V, fd drifts by up to 38.6 uV/us in an HCG read (about 0.17 pA
into 4.4 fF; crossings run on a006882), about 3 e- between the SHR and SHS instants. In the CI run
it drifts by up to 18.9 uV/us (ss_hot).

## Layout

![the drawn core](core.png)

The core is 176.8 by 108.1 um, drawn by layout/core.py: the OTA with its input pair, folding sinks
and mirror load inside dummies, an n-well tie ring around the pair and a p+ ring around the OTA;
the 3 x 3 capacitor array inside a border of dummy strips under a slotted VSS TopMetal2 shield; the pixel
at a 15.12 x 8.6 um pitch that tiles, with RST_N, DCG, TX, RS and VSS across it on Metal2 and
VRST, COL and VDDA along it on Metal3. It has zero DRC errors in the kit's KLayout deck and an LVS
match in signoff (signoff/core.toml, CI run) and in the kit's LVS deck (tests/test_layout.py).
Its floating diffusion measures 4.35-4.62 fF in HCG on signoff's extraction, and Cs/Cf is
3.985-3.988. The kit's antenna deck passes; its density deck misses the minimums, as a block
without fill must (Metal1 4.3 %, Metal2 1.0 %), and every maximum is met. Fill is kept off the
pair, sinks, mirror load and capacitor array. The photodiode port's short wire beside TX's gate
line serves the bench's photodiode model and is not part of an array pixel.

TopMetal2 keeps the kit's recommended space beside strips wider than 5 um (TM2.bR: 5 um over a
run of more than 50 um), measured by tests/test_layout.py, as the deck's own TM2.bR reports no
such space. The shield's gaps are bridged to meet it; the CI run of commit 4e50a06 (2026-12-24),
the first with the bridges, gave the same C_FD and Cs/Cf to the digits above, and every row's
figure as this sheet's but the HCG read noise's worst, 4.5445 e- rms (4.5446). The bench figures
beside the rows were not compared.

## Not in this release

- The eclipse clamp on COL for packets past the photodiode's capacity.
- The bias block, drivers and level shifters are schematics; only the core is drawn.
- The single-exposure HDR read.
