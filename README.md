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
signoff/powdcg.toml) on a clean clone of commit 324882b, 2026-12-22, from an empty environment,
28 min 29 s on 8 cores. Verdicts: **SIGNOFF PASS** for the drawn core (signoff/core.toml: zero DRC
errors in the kit's KLayout deck, LVS match, extraction, C_FD in HCG against its 5.2 fF budget,
the layout fault caught) and **SIGNOFF OPEN** for the column (signoff/powdcg.toml): every binding row
of the specification is met at the five corners; what fails stands in signoff/pending (the bench
photodiode model's two rows, out of reach after three recorded attempts). Not signed off. The
conversion gain, ratio, noise, settling, linear range, model and power rows ran on the extracted
core (pixel, column load and CDS amplifier as drawn) with the bias block, drivers and level
shifters as schematics; the phase margin ran on the amplifier's schematic, since its loop-gain
bench breaks the loop between the OTA and the node that the drawn core joins it to. signoff's own
table (the run's spec/table.md, condensed here) words the extracted rows "on the schematic":

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG conversion gain at the pixel output (the column line), from the extracted core, over mismatch | at least 20 | 26.091 | uV/e- | ss_hot sample 22 | 26.091 | 29.883 | met on the schematic |
| HCG over LCG conversion gain (LCG over HCG floating-diffusion capacitance), untrimmed, over mismatch | at least 3, at most 5 | 3.6864 | x | ss_hot sample 28 | 3.6864 | 3.9573 | met on the schematic |
| HCG read noise: .noise of the extracted column in the amplify phase, weighted by the CDS transfer and referred to the floating diffusion | at most 6 | 4.4452 | e- rms | ss_hot | 3.4307 | 4.4452 | met on the schematic |
| largest LCG packet up to which the CDS output keeps within 2% integral nonlinearity, with no calibration | at least 20 | 60 | ke- | tt | 60 | 60 | met on the schematic |
| time for each CDS sample (SHR and SHS, in HCG and LCG) to settle within 0.1% of its CDS signal, from the extracted core | at most 2 | 1.0333 | us | ss_hot | 0.1022 | 1.0333 | met on the schematic |
| loop phase margin of the CDS OTA in its amplifier-reset phase and in its amplify phase | at least 60 | 75.067 | deg | ff_cold | 75.067 | 91.445 | met on the schematic |
| mean power of the column from all its supplies, references and the bias pin over rows read in both modes, the sequencer simulated as standard-cell transistors | at most 200 | 173.51 | uW | tt | 173.51 | 173.51 | met on the schematic |
| HCG conversion gain of the real-number model against the transistors, at each corner | at most 3 | 2.2248 | % | ff_cold | 1.1033 | 2.2248 | met |
| stretch: HCG read noise | at most 3 | 4.4452 | e- rms | ss_hot | 3.4307 | 4.4452 | missed on the schematic (stretch) |
| stretch: LCG linear full well over HCG read noise, on the model | at least 80 | 79.231 | dB | sf_cold | 79.231 | 80.99 | missed (stretch) |
| self-checking bench of the sequencer driving the real-number model of the column, in both modes and across mode changes | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| sequencer outputs that are unknown (x or z) in Icarus at any clock edge after the reset is released | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| violations left after detailed routing of the sequencer in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met on the schematic |
| worst setup or hold slack of the routed sequencer at the slow corner, with a 5% derate | at least 0 | 0.48 | ns | tt | 0.48 | 0.48 | met on the schematic |
| worst setup or hold slack of the routed sequencer at the fast corner, with a 5% derate | at least 0 | 0.1998 | ns | tt | 0.1998 | 0.1998 | met on the schematic |
| charge the bench's photodiode model moves onto fd through the transfer gate, 1 ke- packet | at least -0.5, at most 0.5 | -3.8148 | % | ss_hot | -3.8148 | -2.7805 | missed on the schematic, out of reach after three recorded attempts |
| charge the bench's photodiode model moves onto fd through the transfer gate, 5 ke- packet | at least -0.5, at most 0.5 | -0.74743 | % | ss_hot | -0.74743 | -0.54844 | missed on the schematic, out of reach after three recorded attempts |
| HCG conversion gain of the column's real-number model, built from its block runs | at least 20 | 27.846 | uV/e- | ss_hot | 27.846 | 31.802 | met |
| HCG read noise of the column's blocks as schematics, from .noise with the CDS transfer applied, summed from each block's contribution | at most 6 | 3.6559 | e- rms | ss_hot | 2.8342 | 3.6559 | met on the schematic |
| sequencer phases off their idle level while RESET_N is held after the supplies ramp, or off their cycle in the first row after the release | at most 0 | 0 | phases | tt | 0 | 0 | met on the schematic |
| row-driver and level-shifter outputs off the level of their phase, held and in the first row, with VDDA up before VRST | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| row-driver and level-shifter outputs more than 10 % of their supply from a rail once their supplies are up, with VDDA up before VRST | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |

The LCG linear range reads 60 ke- because the sweep (0-60 ke- in 5 ke- steps) never left 2 % INL.
The stated LCG full well is smaller: 30-45 ke- over the corners, where the
DCG device's overdrive falls through 1 V. The real-number model (rtl/powdcg_model.sv) takes its
parameters at each corner from block runs of the extracted core, driven through the column's own
drivers, and its HCG conversion gain (27.85-31.80 uV/e-) lies
1.10-2.22 % above a transistor read of 5 ke- made in the same command. It gives
the photon-transfer curve, the LCG read noise (10.4-13.0 e- rms) and the dynamic range
(79.23-80.99 dB, the stretch row). The sequencer passes its self-checking bench around the
model on the RTL and on the gates, its Icarus reset test, and the kit's stock OpenROAD flow (0
route violations, worst slack 0.48 ns slow and 0.20 ns fast,
both hold). The power-up bench ramps the supplies in both orders: with VRST first the reset
device's p+ carries 112-123 uA forward; with VDDA first, none.

The planted faults were all caught: last_stored_point (a measurement reading a cut record),
dcg_on_tx_line (the DCG gate on the TX row line, caught by the read-noise row) and
dcg_on_tx_line_model (the same slip, caught by the model's HCG conversion gain), vbp_diode_width
(the bias block's PMOS reference ten times too wide, caught by the settling row),
valid_one_cycle_late (the held pair flagged valid a cycle late, caught by the sequencer's bench) in
the column's sign-off, and cs_strap_missing (a Cf-to-Cs strap left out of the layout, caught by
LVS) in the core's. The datasheet (doc/datasheet.md) gives the figures by mode with their curves;
doc/design_review.rst the review findings with the run that shows each; doc/design-notes.md each
design failure, the crossings run and the mismatch run.

![photon transfer at tt](doc/ptc_tt.png)

*Photon-transfer curve of the real-number model at tt (model bench, CI run; scripts/plot_datasheet.py).*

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
