# powdcg datasheet

powdcg reads one column of a dual-conversion-gain pixel array. The floating diffusion (fd) is
switched between high conversion gain (HCG) and low (LCG) by a PMOS device whose inverted channel
adds to it. A switched-capacitor CDS stage of gain 4 holds the reset and signal samples on OUTR
and OUTS, so that OUTS - OUTR = 4 (V_RST - V_SIG). A row sequencer in SystemVerilog runs the row
in 80 cycles of a 10 MHz clock and flags the held pair valid with the mode it was read in.

Every figure below is from one run, the *CI run*: `.ci/run` on a clean clone of commit
324882b, 2026-12-22, from an empty environment (28 min 29 s; core SIGNOFF PASS, column SIGNOFF OPEN). Each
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
| MODE | VDDD | 1 = HCG, 0 = LCG, sampled at the edge that starts cycle 0 |
| RESET_N | VDDD, active low | holds the sequencer at its row start with every phase idle; released through two flip-flops |
| OUTR, OUTS | VCM to VDDA - 0.3 V | held reset and signal samples, each for a 1 pF next stage |
| VALID | VDDD | high from the SHS sample (cycle 70) until the next row's SHR window opens (cycle 19); low from reset until the first SHS sample |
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
| RESET_N release | no earlier than 25 us after VDDA reaches 90 % (VCM starts in 13.4-22.8 us) |

The power-up bench (benches/powerup.sp, extracted core, sequencer as the kit's standard-cell
transistors) ramps each supply over 2 us on two copies of the column: VDDA, then VDDD, then VRST
(the rule kept), and VRST, then VDDD, then VDDA (the rule broken), with RESET_N held low until
40 us.
- Rule kept: VRST never exceeds VDDA (largest VRST - VDDA 0.00 V), and
  the reset device's p+ at VRST never conducts forward (at most
  3e-19 uA, junction leakage only).
- Rule broken: VRST - VDDA reaches 2.48 V, and the reset
  device's p+ carries 112-123 uA forward into the VDDA n-well of each
  pixel (a replica of the device in the bench). The TX line follows VRST to about 2.5 V while the
  reset is on.
- While RESET_N is held, every phase sits at its idle level, and every row line and switch phase
  within 0.006 % of its rail once its supplies are up
  (powerup_drivers_kept and powerup_drivers_defined_kept: 0 outputs off at every corner). While
  VDDD is still down with VDDA up, AZ, SHR and SHS are undefined (11-17 % of VDDA).
- The first row starts 0.2504-0.2508 us after the release (the third clock edge), and
  every phase falls on its cycle (powerup_sequencer_start: 0 phases wrong at every corner).

## Conversion gain, range and full well

| Figure | HCG | LCG | From |
|---|---|---|---|
| conversion gain at the column line, 30 mismatch samples a corner (cg bench) | 26.1-29.9 uV/e- | 6.9-7.7 uV/e- | extracted |
| ratio HCG over LCG, same samples | 3.69-3.96 | | extracted |
| conversion gain at the column line, from the fitted C_FD and source follower | 27.8-31.8 uV/e- | 7.68-8.17 uV/e- | model |
| agreement of the model's HCG gain with a transistor read of 5 ke- | 1.10-2.22 % | | model, extracted |
| fd capacitance as a transfer sees it | 4.23-4.55 fF | 16.3-16.5 fF | extracted |
| gain at the CDS output (photon-transfer slope) | 110-126 uV/e- | 29.9-31.7 uV/e- | model |
| linear full well, 2 % INL | 14.1-18.2 ke- | 31.4-46.0 ke- | model |
| LCG linear range within 2 % INL (column bench, 0-60 ke-) | | 60 ke- (the sweep's top) | extracted |
| LCG full well (DCG overdrive over 1 V, OTA saturated) | | 30-45 ke- | extracted |
| highest saturated OTA output | 2.50-3.20 V | | schematic replica |

The cg bench reads each packet after a dark read, where the bench's photodiode model moves about
5 % fewer electrons than after a read of its own packet (doc/design-notes.md); its conversion gain
lies that much below the column's own, on the safe side of the 20 uV/e- minimum. The model is
compared with a transistor read that follows a read of its own packet.

The LCG full well is stated where the DCG device keeps more than 1 V of overdrive; its threshold
rises with body effect as fd falls. The model's linear full well takes the lowest fd where the
source follower's gain has fallen 2 % (HCG) or the DCG overdrive reaches 1 V (LCG), and the
amplifier's saturated range.

![transfer in both modes](transfer_tt.png)

*Transfer curves at tt, CDS output against packet, both modes (column bench, extracted core; CI
run).*

## Read noise and dynamic range

| Figure | HCG | LCG | From |
|---|---|---|---|
| read noise, .noise of the column, CDS-weighted | 3.43-4.45 e- rms | 10.5-13.0 e- rms | extracted |
| read noise, 10 000 dark reads of the model | 3.43-4.52 e- rms | 10.4-13.0 e- rms | model |
| read noise, blocks as schematics | 2.83-3.66 e- rms | 10.0-12.4 e- rms | schematic |
| dynamic range, LCG linear full well over HCG read noise | 79.2-81.0 dB | | model |

HCG contributions at tt, blocks as schematics: pixel 2.18, column
load 1.79, OTA 1.37, switches
0.09, VCM path 0.0003 e- rms.
The stretch targets stay unmet: HCG read noise of 3 e- rms (worst 4.45 e- rms at
ss_hot) and a combined dynamic range of 80 dB (least 79.23 dB).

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

The outputs are valid from cycle 70 to cycle 19 of the next row. Each sample settles within 0.1 %
of its CDS signal (at least 1 mV) in at most 1.03 us (extracted), against a
window of 2 us. The OTA's phase margin is 75.1-91.4 degrees over both phases (the
amplifier's schematic), with a DC gain of 77.2-80.0 dB; VCM is 0.945-0.954 V.

![settling](settle_ss_hot.png)

*An SHS sample of a 40 ke- LCG packet at ss_hot with its 0.1 % band (settle bench, extracted
core; CI run).*

## Power

173.51 uW at tt over one HCG and one LCG row (174.36 and
172.65 uW), with the sequencer simulated as the kit's standard-cell
transistors: VDDA 161.25 uW, VDDD 7.06 uW (the sequencer
7.00 uW), VRST 0.80 uW, the bias pin 4.39
uW (extracted).

## Sequencer

The sequencer (rtl/powdcg_seq.sv) is synthesised to the kit's standard cells (99 cells, 19
flip-flops, proved equal to the RTL by yosys). Its self-checking bench drives the column's model
in both modes, across mode changes and through resets in mid-row, on the RTL and on the gates:
0 failures. From power-up with every flip-flop unknown, Icarus sees
0 unknown outputs at any clock edge after RESET_N's release. Through the
kit's stock OpenROAD flow at 10 MHz with a 5 % derate: 0 route
violations, worst slack 0.480 ns at the slow corner and
0.200 ns at the fast corner (hold at both; setup slack
79.2 and 79.6 ns).

## Reads after other reads

| Figure | Value | What it shows |
|---|---|---|
| hcg_order_e | -2.9--2.3 e- | an HCG 5 ke- read after an LCG 5 ke- read, less one after HCG 5 ke- |
| lcg_order_e | 4.1-4.5 e- | an LCG 5 ke- read after an HCG 5 ke- read, less one after LCG 5 ke- |
| history_e | -301--211 e- | an HCG 5 ke- read after a dark read, less one after a 5 ke- read |
| lag_e | 55-78 e- | a dark HCG read after a 60 ke- LCG read |
| flush_e | 183-261 e- | a dark LCG read after an over-full HCG read |

The mode itself moves a read by a few electrons (extracted). The history, lag and flush figures
come from the bench's photodiode model, whose transfer gate keeps emitting from an empty
photodiode; a silicon pinned photodiode empties completely, so these three are not the column's.

## Dark current of the floating diffusion

At 85 C, fast devices and VDDA 3.6 V, fd drifts by up to 38.6 uV/us in an HCG read (about 0.17 pA
into 4.4 fF; crossings run on a006882), about 3 e- between the SHR and SHS instants. In the CI run
it drifts by up to 19.6 uV/us (ss_hot).

## Layout

![the drawn core](core.png)

The core (pixel, column load, CDS amplifier) is 153.0 by 99.2 um, drawn by layout/core.py, with
zero DRC errors in the kit's KLayout deck and an LVS match in signoff (signoff/core.toml, CI run)
and in the kit's KLayout LVS deck (tests/test_layout.py). Its floating diffusion measures
4.19-4.46 fF in HCG on signoff's extraction.

## Not in this release

- The eclipse clamp on COL for packets past the photodiode's capacity.
- The bias block, drivers and level shifters are schematics; only the core is drawn.
- The bench's photodiode model misses its own +-0.5 % transfer target (-2.8 to -3.8 % at 1 ke-,
  -0.55 to -0.75 % at 5 ke-), after three recorded attempts (doc/attempts/).
