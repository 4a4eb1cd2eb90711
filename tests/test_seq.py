"""Row sequencer: its Icarus bench, its co-simulation in ngspice and its standard cells."""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "powdcg_seq.sv"
BENCH = ROOT / "tests" / "seq" / "tb_powdcg_seq.sv"
BUILD = ROOT / "build" / "seq"

# In-range starts across the row, cycle 79, all-ones, and every out-of-range value 80..127.
START_STATES = [0, 1, 9, 40, 70, 77, 78, 79] + list(range(80, 128))

# RESET_N asserted in these cycles: with the held pair valid (0-18), at the SHR window's opening,
# in it, with tx high, in the SHS window, at the sample, in the flush and in the last cycle.
RESET_CYCLES = [0, 5, 18, 19, 25, 39, 45, 60, 69, 70, 73, 78, 79]


@pytest.fixture(scope="session")
def bench_image():
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH: the sequencer bench cannot run"
    assert shutil.which("vvp"), "vvp is not on PATH: the sequencer bench cannot run"
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "tb_powdcg_seq.vvp"
    done = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(image), str(RTL), str(BENCH)],
        capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"iverilog failed:\n{done.stdout}\n{done.stderr}"
    return image


def run_case(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    return done.returncode, output


@pytest.mark.parametrize("case", ["events_hcg", "events_lcg", "events_alternating"])
def test_event_cycles(bench_image, case):
    """Every output at every cycle of several rows, HCG only, LCG only and alternating."""
    code, output = run_case(bench_image, f"+{case}")
    assert code == 0 and f"PASS {case}" in output and "ERROR" not in output, output


def test_mode_sampled_only_at_cycle_0(bench_image):
    """MODE flips on every other edge and mid-cycle; dcg follows only its level at cycle 0."""
    code, output = run_case(bench_image, "+mode_sampling")
    assert code == 0 and "PASS mode_sampling" in output and "ERROR" not in output, output


def test_dcg_changes_only_in_reset(bench_image):
    """dcg changes only while rst_n is low, over rows that change mode."""
    code, output = run_case(bench_image, "+dcg_in_reset")
    assert code == 0 and "PASS dcg_in_reset" in output and "ERROR" not in output, output


def test_power_up_reset(bench_image):
    """RESET_N low from power-up holds every output idle; after its release the third rising edge
    starts cycle 0, and valid stays low until the second row's SHS sample, the first after a
    flush."""
    code, output = run_case(bench_image, "+power_up")
    assert code == 0 and "PASS power_up" in output and "ERROR" not in output, output


@pytest.mark.parametrize("cycle", RESET_CYCLES)
def test_reset_mid_row(bench_image, cycle):
    """RESET_N in mid-row: every output idle at once (valid and dcg low), then clean rows after the
    release, with valid low until the second row's SHS sample."""
    code, output = run_case(bench_image, "+reset_mid_row", f"+cycle={cycle}")
    assert code == 0 and f"PASS reset_mid_row {cycle}" in output and "ERROR" not in output, output


@pytest.mark.parametrize("start", START_STATES)
def test_self_start(bench_image, start):
    """From a forced counter state, a clean row starts within one row."""
    code, output = run_case(bench_image, "+self_start", f"+start={start}")
    assert code == 0 and f"PASS self_start {start}" in output and "ERROR" not in output, output


def test_bench_rejects_unknown_case(bench_image):
    """The bench fails, and prints no PASS, when asked for a case it does not have."""
    code, output = run_case(bench_image, "+no_such_case")
    assert code != 0 and "PASS" not in output


# ---- co-simulation: the same sequencer inside ngspice (d_cosim, Verilator) ----

COSIM_LIB = ROOT / "build" / "cosim" / "powdcg_seq_cosim.so"
COSIM_SOURCES = [RTL, ROOT / "rtl" / "powdcg_seq_cosim.v", ROOT / "scripts" / "build_cosim.sh"]
COSIM_DECK = ROOT / "tests" / "seq" / "cosim_check.sp"

# The row timing as events (architecture, section "Row timing"): (cycle, output, level).
EVENTS = [(0, "rs", 1), (0, "rst_n", 0), (0, "az", 1), (10, "rst_n", 1), (19, "az", 0),
          (20, "shr", 1), (39, "shr", 0), (40, "tx", 1), (40, "shs", 1), (50, "tx", 0),
          (70, "shs", 0), (71, "rst_n", 0), (72, "tx", 1), (76, "tx", 0), (77, "rst_n", 1),
          (78, "rs", 0)]
PHASES = ["rs", "rst_n", "dcg", "tx", "az", "shr", "shs"]


def expected_levels(cycle):
    """Each phase but dcg at the middle of a cycle, from the events of the row (levels wrap)."""
    # the first pass leaves each output at its level at the end of a row; the second applies
    # this row's events up to the cycle
    level = {}
    for when, name, value in EVENTS:
        level[name] = value
    for when, name, value in EVENTS:
        if when <= cycle:
            level[name] = value
    return level


@pytest.fixture(scope="session")
def cosim_library():
    stale = not COSIM_LIB.exists() or any(
        source.stat().st_mtime > COSIM_LIB.stat().st_mtime for source in COSIM_SOURCES)
    if stale:
        done = subprocess.run(["bash", str(ROOT / "scripts" / "build_cosim.sh")],
                              capture_output=True, text=True, timeout=600)
        assert done.returncode == 0, f"build_cosim.sh failed:\n{done.stdout}\n{done.stderr}"
    assert COSIM_LIB.exists()
    return COSIM_LIB


def test_cosim_rows_in_ngspice(cosim_library, tmp_path):
    """Two rows through d_cosim: every event cycle's levels, MODE per row, the VDDD swing."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the co-simulation cannot run"
    # fill in $ROOT as signoff does, in the deck and the file it includes
    text = COSIM_DECK.read_text().replace("$ROOT", str(ROOT))
    cosim = (ROOT / "benches" / "lib" / "seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "seq_cosim.spice").write_text(cosim)
    text = "\n".join(f".include {tmp_path / 'seq_cosim.spice'}" if line.startswith(".include")
                     else line for line in text.split("\n"))
    (tmp_path / "check.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in output, output[-3000:]
    idle = [line.split()[2:] for line in output.splitlines() if line.startswith("reset ")]
    assert len(idle) == 3, output[-3000:]
    for volts in idle:
        levels = dict(zip(PHASES, (float(v) / 1.2 for v in volts)))
        want = {name: 0 for name in PHASES} | {"rst_n": 1}
        for name in PHASES:
            assert abs(levels[name] - want[name]) < 0.02, ("reset", name, levels[name])
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("level ")]
    assert len(rows) == 2 * 20, output[-3000:]
    modes = {0: 1, 1: 0}  # MODE high at row 0's cycle-0 edge, low at row 1's
    for row, cycle, *volts in rows:
        row, cycle = int(row), int(cycle)
        levels = dict(zip(PHASES, (float(v) / 1.2 for v in volts)))
        want = expected_levels(cycle)
        # dcg takes the row's MODE at cycle 1; at cycle 0 it still holds the last row's (its
        # reset level, LCG, before row 0)
        want["dcg"] = modes[row] if cycle >= 1 else (modes[row - 1] if row > 0 else 0)
        for name in PHASES:
            assert abs(levels[name] - want[name]) < 0.02, (row, cycle, name, levels[name], want)
    delay = [line for line in output.splitlines() if line.startswith("tx_delay_ns")]
    assert delay and 0 < float(delay[0].split()[1]) < 5e-9, output[-2000:]


# ---- the sequencer as standard cells: scripts/synth_seq.sh ----

SEQ_CELLS = ROOT / "build" / "seq" / "powdcg_seq_cells.spice"


def test_synthesis_to_standard_cells():
    """yosys maps the RTL to sg13g2 cells, proves the netlist equal to it, and writes the SPICE."""
    assert shutil.which("yosys"), "yosys is not on PATH: the sequencer cannot be synthesised"
    done = subprocess.run(["bash", str(ROOT / "scripts" / "synth_seq.sh")],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    text = SEQ_CELLS.read_text()
    assert text.startswith("* generated by scripts/synth_seq.sh")
    assert (".subckt powdcg_seq_cells VDDD VSS clk reset_n mode rs rst_n dcg tx az shr shs valid "
            "held_mode\n") in text
    kit = pathlib.Path(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    flops = [words for words in instances if words[-1].startswith("sg13g2_dfrbpq")]
    assert len(flops) == 2 + 7 + 1 + 1 + 6 + 1 + 2, \
        "the reset synchroniser, 7 counter bits, the MODE latch, dcg, six phases, the flush flag, " \
        "valid, held_mode"
    for words in instances:
        header = re.search(rf"(?m)^\.subckt {words[-1]} (.*)$", kit)
        assert header, f"{words[-1]} is not a cell of the kit"
        assert len(header[1].split()) == len(words) - 2, words


def test_cells_spice_refuses_a_constant_pin(tmp_path):
    """The netlist writer stops, and writes nothing, where a pin is tied to a constant."""
    design = {"modules": {"top": {
        "attributes": {"top": 1},
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {"u1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "B": ["1"], "Y": [3]}}},
        "netnames": {}}}}
    (tmp_path / "design.json").write_text(json.dumps(design))
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n")
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "seq_cells_spice.py"),
                           str(tmp_path / "design.json"), str(kit), str(out), "top_cells"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "constant" in done.stderr and not out.exists()
