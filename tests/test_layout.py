"""The drawn core: layout/core.py writes it, and the kit's own LVS deck matches it to its schematic."""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "layout"
GDS = FOLDER / "core.gds"
SCHEMATICS = [ROOT / "cells" / f"{name}.spice" for name in ("core", "pixel", "col_load", "cds_amp", "ota")]
DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
# the element letter the deck reads for each kit device in the schematics
LETTERS = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "cap_cmim": "C"}


def deck_netlist(paths):
    """The schematics with every kit device written as an M or C element instead of an X call."""
    lines = []
    for path in paths:
        for line in path.read_text().replace("\n+", " ").splitlines():
            words = line.split()
            if words and words[0][0] in "Xx":
                model = [word for word in words if "=" not in word][-1]
                line = LETTERS.get(model, "") + line
            lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def core_gds():
    start = time.time()
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "core.py"), str(FOLDER)], cwd=ROOT,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    assert GDS.is_file() and GDS.stat().st_mtime >= start - 1, f"layout/core.py wrote no {GDS}"
    return GDS


def test_core_script_writes_layout(core_gds):
    assert core_gds.stat().st_size > 0
    assert (FOLDER / "core.png").stat().st_size < 200_000


def test_deck_netlist_letters():
    text = deck_netlist([ROOT / "cells" / "pixel.spice", ROOT / "cells" / "cds_amp.spice"])
    assert "\nMXMTX FD TX PD VSS sg13_hv_nmos " in text
    assert "\nCXCS1 VG COL cap_cmim " in text
    assert "\nXOTA VDDA VSS VP VG VOTA VBP VBN VBNC VBPC ota" in text


def test_kit_lvs_matches_core(core_gds, tmp_path):
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DECK
    assert deck.is_file(), f"no LVS deck at {deck}"
    assert shutil.which("klayout"), "klayout is not on PATH"
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    netlist = tmp_path / "core.cdl"
    netlist.write_text(deck_netlist(SCHEMATICS))

    run = subprocess.run([python, str(deck), f"--layout={core_gds}", f"--netlist={netlist}",
                          f"--run_dir={tmp_path / 'lvs'}", "--topcell=core", "--run_mode=deep"],
                         capture_output=True, text=True, timeout=1800)
    logs = list((tmp_path / "lvs").glob("core.log"))
    assert logs, f"the deck wrote no log (exit {run.returncode}): {run.stdout[-2000:]}"
    text = logs[0].read_text()
    assert "Congratulations! Netlists match." in text, text[-3000:]
