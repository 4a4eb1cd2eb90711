# powdcg

powdcg is a dual-conversion-gain (DCG) pixel column readout on IHP SG13G2, for the on-die imager
of a low-power vision microcontroller. One column holds a five-transistor pixel whose floating
diffusion (fd) is switched between a high conversion gain (HCG) and a low one (LCG) by a PMOS
DCG device, a column current load, a bias mirror from a 5 uA bench current, a switched-capacitor
correlated double sampler (CDS) of gain 4 around a folded-cascode OTA, 1.2 V to 3.3 V level
shifters and row drivers, and a SystemVerilog row sequencer (80 cycles of a 10 MHz clock a row).
Its outputs are the reset and signal samples held on OUTR and OUTS: OUTS - OUTR = 4 (V_RST - V_SIG).
Everything analog is sg13_hv on VDDA (3.0-3.6 V); the sequencer and the shifters' inputs are on
VDDD (1.08-1.32 V). The pixel, the column load and the CDS amplifier are drawn as one core.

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

Run: `.ci/run` (`make test`: pytest, then `signoff run` of signoff/core.toml and of
signoff/powdcg.toml) on a clean clone of commit f3122b2, 2026-12-22, from an empty environment,
21 min 4 s on 8 cores. Verdicts: **SIGNOFF PASS** for the drawn core (signoff/core.toml: zero DRC
errors in the kit's KLayout deck, LVS match, extraction, C_FD in HCG 4.19-4.46 fF against its
5.2 fF budget, the layout fault caught) and **SIGNOFF OPEN** for the column (signoff/powdcg.toml):
every binding row built is met at the five corners; what fails stands in signoff/pending. Not
signed off. The conversion gain, ratio, noise, settling, linear range and power rows ran on the
extracted core (pixel, column load and CDS amplifier as drawn) with the bias block, drivers and
level shifters as schematics; the phase margin ran on the amplifier's schematic, since its
loop-gain bench breaks the loop between the OTA and the node that the drawn core joins it to.
signoff's own table (the run's spec/table.md, condensed here) words each status "on the
schematic":

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG conversion gain at the column line, extracted core, 30 mismatch samples a corner | at least 20 | 26.091 | uV/e- | ss_hot sample 22 | 26.091 | 29.883 | met |
| HCG over LCG conversion gain, untrimmed, 30 mismatch samples a corner | 3 to 5 | 3.6864 | x | ss_hot sample 28 | 3.6864 | 3.9573 | met |
| HCG read noise, .noise of the extracted column, CDS-weighted | at most 6 | 4.4452 | e- rms | ss_hot | 3.4307 | 4.4452 | met |
| LCG linear range within 2 % INL, no calibration | at least 20 | 60 | ke- | tt | 60 | 60 | met (the sweep's top) |
| settling of each CDS sample to 0.1 %, extracted core | at most 2 | 1.0333 | us | ss_hot | 0.1022 | 1.0333 | met |
| OTA phase margin, reset and amplify phases | at least 60 | 75.067 | deg | ff_cold | 75.067 | 91.445 | met |
| column power at tt, sequencer as standard-cell transistors | at most 200 | 172.25 | uW | tt | 172.25 | 172.25 | met |
| HCG conversion gain of the real-number model against the transistors | at most 3 | | % | | | | not built (pending) |
| five sequencer rows (bench, reset test, route, slack slow and fast) | | | | | | | not built (pending) |
| bench photodiode model's transfer, 1 ke- (the project's own row) | -0.5 to 0.5 | -3.8148 | % | ss_hot | -3.8148 | -2.7805 | missed, out of reach after three recorded attempts |
| the same, 5 ke- | -0.5 to 0.5 | -0.74743 | % | ss_hot | -0.74743 | -0.54844 | missed, out of reach after three recorded attempts |
| stretch: HCG read noise | at most 3 | 4.4452 | e- rms | ss_hot | 3.4307 | 4.4452 | missed (stretch) |
| stretch: combined dynamic range on the model | at least 80 | | dB | | | | not measured (stretch) |

The LCG linear range reads 60 ke- because the sweep (0-60 ke- in 5 ke- steps) never left 2 % INL.
The stated LCG full well is smaller: 30 ke- at ff_cold and sf_cold (35 ke- at tt and ss_cold, 45
ke- at ss_hot), where the DCG device's overdrive falls through 1 V; the OTA stays saturated up to
2.50 V (ss_hot) to 3.20 V (ff_cold). The planted faults were all caught: last_stored_point (a
measurement reading a cut record), dcg_on_tx_line (the DCG gate on the TX row line, caught by the
read-noise row) and vbp_diode_width (the bias block's PMOS reference ten times too wide, caught by
the settling row) in the column's sign-off, and cs_strap_missing (a Cf-to-Cs strap left out of
the layout, caught by LVS) in the core's. The crossings run and the
mismatch run are recorded in doc/design-notes.md; the datasheet draft (doc/datasheet.md) gives the
figures by mode, and doc/design_review.rst the review findings with the run that shows each.

![column bench at tt](doc/column_tt.png)

*The column bench at tt in the CI run of 85b14bd: the CDS output against the LCG packet, and the
column line and held outputs over the dark HCG and 5 ke- reads in both mode orders
(scripts/plot_column.py).*

![the drawn core](doc/core.png)

*The core, 153.0 x 99.2 um: CDS network with its 3 x 3 capacitor array (right), OTA (left),
pixel and column load (top). Written by layout/core.py (`make layout`).*

## Set-up and use

Every target sets itself up on a fresh machine of this project's kind: a Python venv under
build/, the sequencer's co-simulation library (Verilator), the sequencer in sg13g2 standard cells,
and the core's layout (build/layout/core.gds, never committed).

    make column     # the main job: the whole column reads packets in both modes at tt, prints
                    # the CDS output of every row and the column figures, writes build/column_tt.png
    make test       # the tests: pytest, then signoff run of signoff/core.toml and signoff/powdcg.toml
    make layout     # the core's layout and its picture, build/layout/core.gds and core.png
    make crossings  # each block's short benches at seven crossings, outside CI
    make mismatch   # settle and column at ss_cold over ten fixed-seed samples, outside CI
    make model      # the real-number model at one corner (CORNER=tt): block runs, fit, model reads
    make logic      # the sequencer's bench around the model and its Icarus reset test
    make flow       # the sequencer through the kit's stock OpenROAD flow (route, slack)
    make plots SPEC=build/signoff/powdcg/spec   # the datasheet's plots from a sign-off run

While designing, one bench at one corner: `make sim BENCH=cg CORNER=ss_cold` (signoff sim).
`make tables` regenerates the gm/ID tables (tables/, from benches/gmid.sp) that every size names.

The project needs these tools of its machine image: ngspice (45, with d_cosim and OSDI), the IHP
SG13G2 kit under $PDK_ROOT with its KLayout decks, KLayout's Python module, Verilator and
ngspice's vlnggen script, yosys with read_slang, Icarus Verilog, OpenROAD and OpenSTA with the
OpenROAD flow scripts and their ihp-sg13g2 platform ($FLOW_HOME, /opt/orfs/flow by default),
Python 3.11, and **signoff**, the
project's sign-off command. Each `signoff run` ends with one verdict line; only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that all that failed is on the pending list (signoff/pending):
not signed off.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: pixel, col_load, bias, ota, cds_amp, level_shifter, row_driver; core.spice (the drawn part) and column.spice wire them |
| layout/ | the core's layout: kit.py (drawing primitives on the kit's PCells), one file a piece (pixel.py, ota.py, cds.py) and core.py, which places and wires them |
| rtl/ | powdcg_seq.sv, the row sequencer; powdcg_seq_cosim.v, its d_cosim wrapper; powdcg_model.sv, the column's real-number model |
| benches/ | plain ngspice decks, one a bench, which simulate and write their waveforms; lib/ holds the bench-only photodiode model, the co-simulated sequencer and the column bench's generated stimulus; post/ the Python post scripts, which compute every figure, and their measurement module (measure.py); model.py, seq.py and flow.py, the command benches of the model, the sequencer's logic and its flow, with their decks and benches under model/, seq/ and flow/; crossings.toml and mismatch.toml, the configurations of the runs outside CI |
| signoff/ | powdcg.toml (the column), core.toml (the drawn core), powdcg.limits.toml (an equal copy of the locked rows), pending |
| scripts/ | gm/ID tables, co-simulation build, sequencer synthesis, column stimulus, plots (plot_datasheet.py makes the datasheet's PNGs from a sign-off run) |
| tables/ | gm/ID tables (generated by scripts/gmid_tables.py) |
| tests/ | pytest: every measurement three ways (a ramp of known slope, both mode orders, a truncated waveform that must fail), every post script on synthetic runs, the sequencer's own bench, the kit's LVS deck on the core; faults/, the planted bugs that signoff's faults checks apply to a copy |
| doc/ | datasheet.md, design-notes.md (each design failure: symptom, cause, fix; the crossings and mismatch runs), design_review.rst (the review table), attempts/ (the out-of-reach records), the plots |
