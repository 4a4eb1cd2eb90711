# powdcg

powdcg is a dual-conversion-gain (DCG) pixel column readout on IHP SG13G2, for the on-die imager
of a low-power vision microcontroller. One column holds a five-transistor pixel whose floating
diffusion (fd) is switched between a high conversion gain (HCG) and a low one (LCG) by a PMOS
DCG device, a column current load, a bias mirror from a 5 uA bench current, a switched-capacitor
correlated double sampler (CDS) of gain 4 around a folded-cascode OTA, 1.2 V to 3.3 V level
shifters and row drivers, and a SystemVerilog row sequencer (80 cycles of a 10 MHz clock a row).
Its outputs are the reset and signal samples held on OUTR and OUTS: OUTS - OUTR = 4 (V_RST - V_SIG).
Everything analog is sg13_hv on VDDA (3.0-3.6 V); the sequencer and the shifters' inputs are on
VDDD (1.08-1.32 V). The specification and the plan are the specification owner's
(specification, architecture and design review); this repository is the implementation.

```
 CLK 10 MHz, MODE ──► powdcg_seq (rtl/, 80 clocks a row) ── rs rst_n dcg tx az shr shs (1.2 V)
                                                                      │
                        row_driver x4 (TX on VRST) / level_shifter x3 (1.2 -> 3.3 V)
                 RS  RST_N  DCG(3 pF)  TX(2.5 V)                      │ AZ SHR SHS (+ complements)
                 ▼    ▼      ▼         ▼                              ▼
 PD model ──► pixel: TX ─ fd ─ SF ─ RS ── COL ──┬─ 2 pF   ┌──────────────────────────┐
 (bench)      RST to VRST 2.5 V, DCG on fd      │         │ cds_amp: Cs=4C Cf=C, OTA │─ OUTR ─ C_R ┬ 1 pF
                                                ├────────►│ vp sampled from VCM (C_P)│─ OUTS ─ C_S ┬ 1 pF
 IBIAS 5 uA ─► bias ── VBN_LOAD ─► col_load (6 uA)        │ AZ, SHR, SHS switches    │
                   └── VBP VBN VBNC VBPC VCM ────────────►└──────────────────────────┘
```

## Results

Run: `.ci/run` (`make test`: pytest, then `signoff run signoff/powdcg.toml`) on a clean clone of
commit 4288802, 2026-12-21, from an empty environment (17 minutes on 8 cores), verdict **SIGNOFF
OPEN**: every binding row built so far is met at all five corners on the schematic netlists
(hcg_conversion_gain and gain_ratio over 30 mismatch samples a corner), and
model_hcg_gain_agreement, whose model is not built yet, stands in signoff/pending. Not signed off.
No block is drawn yet: the rows that the specification judges on the extracted core are met here
only on the schematic. Every figure is computed by the benches' Python post scripts from the
waveforms the decks write. The table is that run's spec/table.md (committed at spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG conversion gain at the pixel output (the column line), from the extracted core, over mismatch | at least 20 | 25.461 | uV/e- | ss_hot sample 13 | 25.461 | 28.666 | met on the schematic |
| HCG over LCG conversion gain (LCG over HCG floating-diffusion capacitance), untrimmed, over mismatch | at least 3, at most 5 | 3.8528 | x | ss_cold sample 20 | 3.8528 | 4.1082 | met on the schematic |
| HCG read noise: .noise of the extracted column in the amplify phase, weighted by the CDS transfer and referred to the floating diffusion | at most 6 | 4.9842 | e- rms | ss_hot | 3.7524 | 4.9842 | met on the schematic |
| largest LCG packet up to which the CDS output keeps within 2% integral nonlinearity, with no calibration | at least 20 | 60 | ke- | tt | 60 | 60 | met on the schematic |
| time for each CDS sample (SHR and SHS, in HCG and LCG) to settle within 0.1% of its CDS signal, from the extracted core | at most 2 | 1.1567 | us | ss_hot | 0.0015 | 1.1567 | met on the schematic |
| loop phase margin of the CDS OTA in its amplifier-reset phase and in its amplify phase | at least 60 | 75.267 | deg | ff_cold | 75.267 | 91.448 | met on the schematic |
| mean power of the column from all its supplies, references and the bias pin over rows read in both modes, the sequencer simulated as standard-cell transistors | at most 200 | 170.87 | uW | tt | 170.87 | 170.87 | met on the schematic |
| HCG conversion gain of the real-number model against the transistors, at each corner | at most 3 |  | % |  |  |  | not measured |
| hcg_read_noise_stretch | at most 3 | 4.9842 | e- rms | ss_hot | 3.7524 | 4.9842 | missed on the schematic (stretch) |
| LCG linear full well over HCG read noise, on the model | at least 80 |  | dB |  |  |  | not measured (stretch) |

The LCG linear range reads 60 ke- because the sweep (0-60 ke- in 5 ke- steps) never left 2 %
INL at any corner: the range is 60 ke- or more. HCG read noise misses the 3 e- stretch row: the
pixel (2.5-3.5 e-) and the column load (2.0-2.7 e-) alone exceed it. Column power is measured over
the first two whole rows after the operating point (the sequencer's counter started at the last
cycle of a row), one in each mode; the first row carries the column's start-up, about 0.8 % above
rows read after a warm-up row. Column-bench figures of the same run (tt): CDS gain 109.4 uV/e- HCG
and 27.7 uV/e- LCG at the output, lag after a bright LCG row 8.8 e-, flush after a 90 ke- HCG row
22.7 e-, VCM 0.950 V.

![column bench at tt](docs/column_tt.png)

*The column bench at tt (`make column`): the CDS output against the LCG packet, and the column
line and held outputs over the dark HCG and 5 ke- reads in both mode orders.*

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (they make a Python venv
under build/, build the sequencer's co-simulation library with Verilator, and synthesise the
sequencer to sg13g2 standard cells):

    make column    # the main job: the whole column reads packets in both modes at tt, prints
                   # the CDS output of every row and the column figures, writes build/column_tt.png
    make test      # the tests: pytest, then the whole sign-off (signoff run signoff/powdcg.toml)

While designing, one bench at one corner: `make sim BENCH=cg CORNER=ss_cold` (signoff sim).
`make tables` regenerates the gm/ID tables (tables/, from benches/gmid.sp) that every size names.

The project needs these tools of its machine image: ngspice (45, with d_cosim and OSDI), the IHP
SG13G2 kit under $PDK_ROOT, Verilator and ngspice's vlnggen script, yosys with read_slang,
Icarus Verilog, Python 3.11, and **signoff**, the project's sign-off command. `signoff run`
ends with one verdict line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
failed is on the pending list (signoff/pending): not signed off.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: pixel, col_load, bias, ota, cds_amp, level_shifter, row_driver; column.spice wires them (the level above, not a leaf) |
| rtl/ | powdcg_seq.sv, the row sequencer; powdcg_seq_cosim.v, its d_cosim wrapper |
| benches/ | plain ngspice decks, one a bench, which simulate and write their waveforms; lib/ holds the bench-only photodiode model, the co-simulated sequencer and the column bench's generated stimulus; post/ the Python post scripts, which compute every figure, and their measurement module (measure.py) |
| signoff/ | powdcg.toml (the configuration), powdcg.limits.toml (an equal copy of the locked specification rows), pending |
| scripts/ | gm/ID tables, co-simulation build, sequencer synthesis, column stimulus, plots |
| tables/ | gm/ID tables (generated by scripts/gmid_tables.py) |
| tests/ | pytest: every measurement three ways (a ramp of known slope, both mode orders, a truncated waveform that must fail), every post script on synthetic runs; the sequencer's own bench; faults/, the planted bug that signoff's faults check applies to a copy |
| docs/ | design-notes.md (each design failure: symptom, cause, fix), review.md (the review table) |
