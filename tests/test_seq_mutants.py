"""The model bench's analog rules against sequencers with one rule broken each, in Icarus."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "powdcg_seq.sv"
MODEL = ROOT / "rtl" / "powdcg_model.sv"
BENCH = ROOT / "benches" / "seq" / "tb_seq_model.sv"
MUTANTS = ROOT / "tests" / "mutants"

RULES = ["AzShrApart", "DcgFdHeld", "TxAfterShr", "ShrWindow", "ShsWindow", "ValidAfterFlush"]

# each patch and the rule it breaks
BROKEN = {"az_into_shr": "AzShrApart",
          "dcg_at_rst_release": "DcgFdHeld",
          "tx_with_shr_sample": "TxAfterShr",
          "shr_window_short": "ShrWindow",
          "shs_window_short": "ShsWindow",
          "valid_before_flush": "ValidAfterFlush"}


def model_bench(tmp_path, patch=None):
    """The model bench around a copy of the sequencer, patched if asked: (tally, rule counts)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog must be on PATH"
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl" / RTL.name)
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
    image = tmp_path / "bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-DDUT=powdcg_seq", "-o", str(image),
                           str(tmp_path / "rtl" / RTL.name), str(MODEL), str(BENCH)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-3000:]
    tally = re.findall(r"(?m)^tally checks (\d+) failures (\d+)$", log)
    assert len(tally) == 1, log[-3000:]
    rules = dict(re.findall(r"(?m)^rule (\w+) failures (\d+)$", log))
    assert sorted(rules) == sorted(RULES), log[-3000:]
    return (int(tally[0][0]), int(tally[0][1])), {name: int(count) for name, count in rules.items()}


def test_every_mutant_has_a_patch():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(BROKEN)


def test_the_sequencer_keeps_every_rule(tmp_path):
    (checks, failures), rules = model_bench(tmp_path)
    assert checks > 10000 and failures == 0
    assert all(count == 0 for count in rules.values()), rules


@pytest.mark.parametrize("mutant", sorted(BROKEN))
def test_each_rule_catches_its_mutant(tmp_path, mutant):
    patch = MUTANTS / f"{mutant}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    (checks, failures), rules = model_bench(tmp_path, patch)
    assert failures > 0 and rules[BROKEN[mutant]] > 0, rules
