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
signoff/powdcg.toml) on a clean clone of commit cf00227, 2026-12-22, from an empty environment with
the shared specification beside it, 38 min 49 s on 8 cores. Verdicts: **SIGNOFF PASS** for the drawn
core (signoff/core.toml: zero DRC errors in the kit's KLayout deck, LVS match, extraction, C_FD in
HCG 4.35-4.62 fF against its 5.2 fF budget, Cs/Cf 3.985-3.988, the layout fault caught) and
**SIGNOFF PASS** for the column (signoff/powdcg.toml). Every binding row of the specification
and every project row is met at the five corners. What stays open stands in signoff/pending and is
printed by CI: the two stretch rows (unmet, they gate nothing), the eclipse clamp (not built), and
a tool row on signoff's reading of the kit's fill blockage. The conversion gain, ratio, noise, settling, linear range, read history,
model and power rows ran on the extracted core (pixel, column load and CDS amplifier as drawn) with
the bias block, drivers and level shifters as schematics; the phase margin ran on the amplifier's
schematic, since its loop-gain bench breaks the loop between the OTA and the node that the drawn
core joins it to. signoff's own table (the run's spec/table.md) words the extracted rows "on the
schematic":

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| HCG conversion gain at the pixel output (the column line), from the extracted core, over mismatch | at least 20 | 27.98 | uV/e- | ss_hot sample 28 | 27.98 | 31.238 | met on the schematic |
| HCG over LCG conversion gain (LCG over HCG floating-diffusion capacitance), untrimmed, over mismatch | at least 3, at most 5 | 3.6989 | x | ss_hot sample 3 | 3.6989 | 3.9736 | met on the schematic |
| HCG read noise: .noise of the extracted column in the amplify phase, weighted by the CDS transfer and referred to the floating diffusion | at most 6 | 4.5446 | e- rms | ss_hot | 3.5129 | 4.5446 | met on the schematic |
| largest LCG packet up to which the CDS output keeps within 2% integral nonlinearity, with no calibration | at least 20 | 59.86 | ke- | ss_hot | 59.86 | 59.88 | met on the schematic |
| time for each CDS sample (SHR and SHS, in HCG and LCG) to settle within 0.1% of its CDS signal, from the extracted core | at most 2 | 1.0293 | us | ss_hot | 0.1022 | 1.0293 | met on the schematic |
| loop phase margin of the CDS OTA in its amplifier-reset phase and in its amplify phase | at least 60 | 75.059 | deg | ff_cold | 75.059 | 91.436 | met on the schematic |
| mean power of the column from all its supplies, references and the bias pin over rows read in both modes, the sequencer simulated as standard-cell transistors | at most 200 | 170.52 | uW | tt | 170.52 | 170.52 | met on the schematic |
| HCG conversion gain of the real-number model against the transistors, at each corner | at most 3 | 1.4088 | % | ss_hot | 0.8154 | 1.4088 | met |
| hcg_read_noise_stretch | at most 3 | 4.5446 | e- rms | ss_hot | 3.5129 | 4.5446 | missed on the schematic (stretch) |
| LCG linear full well over HCG read noise, on the model | at least 80 | 78.989 | dB | sf_cold | 78.989 | 80.817 | missed (stretch) |
| self-checking bench of the sequencer driving the real-number model of the column, in both modes and across mode changes | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| sequencer outputs that are unknown (x or z) in Icarus at any clock edge after the reset is released | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| violations left after detailed routing of the sequencer in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met on the schematic |
| worst setup or hold slack of the routed sequencer at the slow corner, with a 5% derate | at least 0 | 0.8058 | ns | tt | 0.8058 | 0.8058 | met on the schematic |
| worst setup or hold slack of the routed sequencer at the fast corner, with a 5% derate | at least 0 | 0.2184 | ns | tt | 0.2184 | 0.2184 | met on the schematic |
| charge the bench's photodiode model moves onto fd through the transfer gate, 1 ke- packet | at least -0.5, at most 0.5 | -0.31701 | % | ss_hot | -0.31701 | -0.22414 | met on the schematic |
| charge the bench's photodiode model moves onto fd through the transfer gate, 5 ke- packet | at least -0.5, at most 0.5 | -0.070118 | % | ss_hot | -0.070118 | -0.056174 | met on the schematic |
| CDS output of an HCG 5 ke- read after a dark read against the same read after a 5 ke- read, extracted core | at least -0.5, at most 0.5 | -0.0146 | % | ff_cold | -0.0146 | 0.0012 | met on the schematic |
| HCG conversion gain of the column's real-number model, its own read of the transistor read's rows in the worse order | at least 20 | 27.628 | uV/e- | ss_hot | 27.628 | 30.868 | met |
| HCG read noise of the column's blocks as schematics, from .noise with the CDS transfer applied, summed from each block's contribution | at most 6 | 3.6534 | e- rms | ss_hot | 2.8328 | 3.6534 | met on the schematic |
| sequencer phases off their idle level while RESET_N is held after the supplies ramp, or off their cycle in the first row after the release | at most 0 | 0 | phases | tt | 0 | 0 | met on the schematic |
| row-driver and level-shifter outputs off the level of their phase, held and in the first row, with VDDA up before VRST | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |
| row-driver and level-shifter outputs more than 10 % of their supply from a rail once their supplies are up, with VDDA up before VRST | at most 0 | 0 | outputs | tt | 0 | 0 | met on the schematic |

The same command on a clean clone of commit 4e50a06, 2026-12-24, the first with the TopMetal2
shield's gaps bridged (50 min 12 s on 8 cores): pytest 411 passed, **SIGNOFF PASS** for the core
and for the column, every row's figure as in the table above but the HCG read noise's worst,
4.5445 e- rms (4.5446 in the run above), and the core's wiring 406.22 fF (405.94 fF in that run).

Every conversion gain divides by the electrons the bench's photodiode model moved through the
transfer gate, as the specification defines it. The model is emptied, uncounted, in cycle 71 of
each row, before the flush opens TX, so every exposure starts from the same state: the same HCG
5 ke- read after a dark read and after a 5 ke- read agree within 0.015 % (row hcg_read_history),
and the model's own +-0.5 % transfer rows are met. The LCG linear range reads 59.9 ke- because the
sweep (0-60 ke- in 5 ke- steps) never left 2 % INL. The stated LCG full well is smaller: 30-45
ke- over the corners, where the DCG device's overdrive falls through 1 V.

The real-number model (rtl/powdcg_model.sv) takes its curves at each corner from block runs of the
extracted core, driven through the column's own drivers, and reads the transistor read's rows (0,
5 ke-, 5 ke-, 0) in Icarus in both orders. Its own HCG gain (27.63-30.87 uV/e-) lies within
0.82-1.41 % of the transistors'. It gives the photon-transfer curve, the LCG read noise (10.5-12.8
e- rms) and the dynamic range: 78.99-80.82 dB from the stated LCG full well (the stretch row), or
82.8-87.0 dB from its linear range within 2 % INL. The sequencer flags a pair valid only once a
flush has started its exposure, passes its self-checking bench with six rule checks on the RTL and
the gates, its Icarus reset test, and the kit's stock OpenROAD flow (0 route violations, worst
slack 0.806 ns slow and 0.218 ns fast after 0.2 ns of hold uncertainty, both hold). The power-up
bench ramps the supplies in both orders: with VRST first the reset device's p+ carries 112-123 uA
forward; with VDDA first, none.

The planted faults were all caught: last_stored_point (a measurement reading a cut record),
dcg_on_tx_line (the DCG gate on the TX row line, caught by the read-noise row) and
dcg_on_tx_line_model (the same slip, caught by the model's own read, 3.22-5.24 uV/e-),
vbp_diode_width (the bias block's PMOS reference ten times too wide, caught by the settling row),
valid_one_cycle_late (the held pair flagged valid a cycle late, caught by the sequencer's bench) in
the column's sign-off, and cs_strap_missing (a Cf-to-Cs strap left out of the layout, caught by
LVS) in the core's. Six mutants of the sequencer, one a rule, are each caught by pytest. The
datasheet (doc/datasheet.md) gives the figures by mode with their curves; doc/design_review.rst
the review findings with the run that shows each; doc/design-notes.md each design failure, the
crossings run and the mismatch run, both made on earlier commits and not repeated on the redrawn
core. The CI run takes longer than its 30-minute aim.

![photon transfer at tt](doc/ptc_tt.png)

*Photon-transfer curve of the real-number model at tt (model bench, CI run; scripts/plot_datasheet.py).*

![the drawn core](doc/core.png)

*The core, 176.8 x 108.1 um: CDS network with its capacitor array inside a border of dummy strips
under a slotted VSS TopMetal2 shield, the OTA inside its dummies and rings, and the tiling pixel with the
column load. Written by layout/core.py (`make layout`).*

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
| tests/ | pytest: every measurement three ways (a ramp of known slope, both mode orders, a truncated waveform that must fail), every post script on synthetic runs, the sequencer's own bench, the kit's LVS and antenna decks on the core, TopMetal2's space beside wide strips (the kit's recommended TM2.bR, measured by the test); faults/, the planted bugs that signoff's faults checks apply to a copy; mutants/, the sequencer's rule mutants that tests/test_seq_mutants.py applies to a copy |
| doc/ | datasheet.md, design-notes.md (each design failure: symptom, cause, fix; the crossings and mismatch runs), design_review.rst (the review table), attempts/ (the out-of-reach records), the plots |
