# powdcg datasheet (draft)

powdcg reads one column of a dual-conversion-gain pixel array. The floating diffusion is switched
between high conversion gain (HCG) and low (LCG) by a PMOS device whose inverted channel adds to
it, and a switched-capacitor CDS stage of gain 4 holds the reset and signal samples on OUTR and
OUTS, so that OUTS - OUTR = 4 (V_RST - V_SIG). This draft carries the figures measured so far; the
photon-transfer curve, the transfer curves and the noise contributions as plots come with the
column's real-number model.

Unless stated otherwise, every figure is from the CI run of commit f3122b2 (`.ci/run` on a clean
clone, 2026-12-22, SIGNOFF OPEN), on the extracted core (pixel, column load and CDS amplifier as
drawn) with the bias block, drivers and level shifters as schematics, at the five corners tt,
ss_cold, ss_hot, ff_cold and sf_cold.

## Pins

| Pin | Level | Description |
|---|---|---|
| VDDA | 3.3 V (3.0-3.6 V) | analog supply, pixel n-wells, drivers |
| VDDD | 1.2 V (1.08-1.32 V) | sequencer and level-shifter inputs |
| VSS | 0 V | ground and substrate |
| VRST | 2.5 V | reset drain and the TX driver's high rail |
| IBIAS | 5 uA into the pin (about 0.88 V) | bias reference |
| CLK | VDDD, 10 MHz | row clock, 80 cycles a row |
| MODE | VDDD | 1 = HCG, 0 = LCG, sampled at cycle 0 |
| OUTR, OUTS | VCM to VDDA - 0.3 V | held reset and signal samples, each for a 1 pF next stage |

## Operating conditions

| Condition | Value |
|---|---|
| VDDA | 3.0-3.6 V |
| VDDD | 1.08-1.32 V |
| VRST | 2.5 V, never above VDDA + 0.3 V; VDDA must come up first |
| Temperature | -20 to 85 C |
| VRST source | tested through 50 Ohm |
| Phase inputs | tested from VDDD-level sources through 1 kOhm, 1 ns edges |

## Conversion gain and range

| Figure | HCG | LCG |
|---|---|---|
| conversion gain at the column line, over 30 mismatch samples a corner | 26.1-29.9 uV/e- | 6.9-7.7 uV/e- |
| ratio HCG over LCG | 3.69-3.96 | |
| gain at the CDS output, nominal | 109.9-123.7 uV/e- | 30.0-31.9 uV/e- |
| LCG linear range within 2 % INL | | 60 ke- or more (the sweep's top) |
| LCG full well (DCG overdrive over 1 V and the OTA saturated) | | 30 ke- (35 ke- at tt and ss_cold) |
| highest saturated OTA output | 2.50 V (ss_hot) to 3.20 V (ff_cold) | |

The LCG full well is stated where the DCG device keeps more than 1 V of overdrive; its threshold
rises with body effect as fd falls. At ff_cold and sf_cold the overdrive falls through 1 V between
30 and 35 ke-; at ss_hot it holds to 45 ke-. The HCG range is set by the output: with the gain
above, an HCG read of about 14 ke- brings the output to its saturated limit at ss_hot.

## Read noise

The read noise is an estimate from .noise of the column in its amplify phase, weighted by the
CDS transfer 4 sin^2(pi f dt) with dt = 3.1 us, and referred to fd. ngspice has no periodic noise
analysis.

| Figure | Value |
|---|---|
| HCG read noise | 3.43-4.45 e- rms (4.45 at ss_hot); crossings 3.32-4.62 e- rms |
| LCG read noise | 10.5-13.0 e- rms |
| HCG contributions at tt, blocks drawn apart (noise_parts on 85b14bd) | pixel 2.18, column load 1.79, OTA 1.37, switches 0.09, VCM path 0.0003 e- rms |

## Timing

| Event | Cycle (100 ns) |
|---|---|
| row select, reset on, amplifier reset | 0 |
| DCG takes the mode | 1 |
| reset off | 10 |
| amplifier reset off: SHR window opens | 19 |
| SHR gate closes | 20 |
| SHR sample | 39 |
| TX on, SHS gate closes | 40 |
| TX off: SHS window opens | 50 |
| SHS sample | 70 |
| flush (reset and TX on) | 71-77 |
| row select off | 78 |

The outputs are valid from cycle 70 to cycle 19 of the next row. Each sample settles within 0.1 %
of its CDS signal (at least 1 mV) in 1.03 us or less at the five corners and at the crossings,
against a window of 2 us.

## Power

172.25 uW at tt over one HCG and one LCG row (173.11 and 171.38 uW), with the sequencer simulated as
the kit's standard-cell transistors: VDDA 161.23 uW, VDDD 5.84 uW (the sequencer 5.78 uW), VRST
0.80 uW, the bias pin 4.39 uW.

## Reads after other reads

A read can depend on what came before it, through the photodiode and through the mode. The column
bench reads each case after equal packets:

| Figure (tt) | Value | What it shows |
|---|---|---|
| hcg_order_e | -2.0 e- | an HCG 5 ke- read after an LCG 5 ke- read, less one after HCG 5 ke- |
| lcg_order_e | 4.6 e- | an LCG 5 ke- read after an HCG 5 ke- read, less one after LCG 5 ke- |
| history_e | -250 e- | an HCG 5 ke- read after a dark read, less one after a 5 ke- read |
| lag_e | 65 e- | a dark HCG read after a 60 ke- LCG read |
| flush_e | 219 e- | a dark LCG read after an over-full HCG read |

The mode itself moves a read by a few electrons. The history, lag and flush figures come from the
bench's photodiode model, whose transfer gate keeps emitting from an empty photodiode; a silicon
pinned photodiode empties completely, so these three figures are not the column's.

## Dark current of the floating diffusion

At 85 C, fast devices and VDDA 3.6 V, fd drifts by up to 38.6 uV/us in an HCG read (about 0.17 pA
into 4.4 fF; crossings run on a006882), about 3 e- between the SHR and SHS instants. At ss_hot it
drifts by up to 19.6 uV/us, and at -20 C and 27 C by less than 0.5 uV/us.

## Layout

The core (pixel, column load, CDS amplifier) is 153.0 by 99.2 um, drawn by layout/core.py, with
zero DRC errors in the kit's KLayout deck and an LVS match in signoff and in the kit's KLayout LVS
deck. Its floating diffusion measures 4.19-4.46 fF in HCG on the extraction.

![the drawn core](core.png)
