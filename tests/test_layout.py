"""The drawn core: layout/core.py writes it, the kit's own LVS and antenna decks pass on it, its
density run is recorded, and the core_cfd post reads its capacitances."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import gdstk
import numpy as np
import pytest

from test_posts import run_post

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "layout"
GDS = FOLDER / "core.gds"
SCHEMATICS = [ROOT / "cells" / f"{name}.spice" for name in ("core", "pixel", "col_load", "cds_amp", "ota")]
DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
DRC_DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
DENSITY = re.compile(r"(\w+)\s+Density % =\s*([\d.]+)%\s+\[(?:Min = ([\d.]+)%)?,?\s*(?:Max = ([\d.]+)%)?\]")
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


def kit_drc(gds, folder, *options):
    """The kit's DRC runner on the core with OPTIONS; returns the text of its log."""
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DRC_DECK
    assert deck.is_file(), f"no DRC runner at {deck}"
    python = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    run = subprocess.run([python, str(deck), f"--path={gds}", "--topcell=core", f"--run_dir={folder}",
                          *options], capture_output=True, text=True, timeout=1800)
    return run.stdout + run.stderr


def wide_spaces(gds, layer=(134, 0), wide=5.0, space=5.0, run=50.0):
    """Edge pairs, in um, where LAYER lies less than SPACE from a part of itself wider than WIDE
    over a run of more than RUN: the kit's recommended TM2.bR. The kit deck's own TM2.bR finds
    none between two 10 um plates 2 um apart over 88 um, so it is measured here."""
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    dbu = layout.dbu
    tops = layout.top_cells()
    assert len(tops) == 1, f"{gds}: {len(tops)} top cells"
    metal = kdb.Region(tops[0].begin_shapes_rec(layout.layer(*layer))).merged()
    assert not metal.is_empty(), f"{gds}: nothing on {layer}"
    half = round(wide / 2 / dbu)
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(round(space / dbu), False, kdb.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = kdb.Edges([edge]) & wide_edges
            if beside.length() > round(run / dbu):
                box = pair.bbox()
                found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
                break
    return found


def write_metal(path, boxes, layer=134):
    """A one-cell GDS with the boxes (x0, y0, x1, y1) in um on LAYER, TopMetal2 unless given."""
    sys.path.insert(0, str(ROOT / "layout"))
    import kit
    cell = gdstk.Cell("core")
    for box in boxes:
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer))
    kit.write(cell, str(path))
    return path


def comb(slots):
    """A 22 by 93 um plate with a 2 um slot from y0 to y1 for each (y0, y1), as boxes."""
    boxes = [(0, 0, 10, 93), (12, 0, 22, 93)]
    edges = [0] + [y for slot in slots for y in slot] + [93]
    boxes += [(10, y0, 12, y1) for y0, y1 in zip(edges[::2], edges[1::2]) if y1 > y0]
    return boxes


@pytest.mark.parametrize("name, boxes, found", [
    ("plates 2 um apart over 88 um", [(0, 0, 10, 88), (12, 0, 22, 88)], 1),
    ("plates 5 um apart over 88 um", [(0, 0, 10, 88), (15, 0, 25, 88)], 0),
    ("plates 2 um apart over 50 um", [(0, 0, 10, 50), (12, 0, 22, 50)], 0),
    ("plates 2 um apart over 51 um", [(0, 0, 10, 51), (12, 0, 22, 51)], 1),
    ("lines 5 um wide 2 um apart", [(0, 0, 5, 88), (7, 0, 12, 88)], 0),
    ("a wide plate beside a 2 um line", [(0, 0, 10, 88), (12, 0, 14, 88)], 1),
    ("a slot 88 um long", comb([(3, 91)]), 1),
    ("a slot bridged into two of 42.5 um", comb([(3, 45.5), (48.5, 91)]), 0),
])
def test_wide_spaces_known_cases(tmp_path, name, boxes, found):
    assert len(wide_spaces(write_metal(tmp_path / "metal.gds", boxes))) == found, name


def test_wide_spaces_empty_layer_fails(tmp_path):
    path = write_metal(tmp_path / "metal.gds", [(0, 0, 10, 10)], layer=126)
    with pytest.raises(AssertionError):
        wide_spaces(path)


def test_core_topmetal2_wide_spaces(core_gds):
    assert wide_spaces(core_gds) == []


def test_pixel_open_area_is_empty():
    sys.path.insert(0, str(ROOT / "layout"))
    import pixel
    cell = pixel.pixel()
    x0, y0, x1, y1 = (value - offset for value, offset in
                      zip(pixel.OPEN_AREA, (pixel.LEFT, pixel.BOTTOM) * 2))
    markers = {(31, 0), (44, 0)}  # n-well and thick oxide, which cover whole regions
    inside = [polygon for polygon in cell.get_polygons()
              if (polygon.layer, polygon.datatype) not in markers
              and gdstk.boolean(polygon, gdstk.rectangle((x0, y0), (x1, y1)), "and")]
    assert not inside, [(p.layer, p.datatype, p.bounding_box()) for p in inside]


def test_pixels_tile(tmp_path):
    """Two by two pixels abutted at their pitch pass the kit's DRC deck."""
    sys.path.insert(0, str(ROOT / "layout"))
    import kit
    import pixel
    cell = pixel.pixel()
    (_, _), (width, height) = cell.bounding_box()
    assert (round(width, 3), round(height, 3)) == (round(pixel.RIGHT - pixel.LEFT, 3),
                                                   round(pixel.TOP - pixel.BOTTOM, 3))
    tile = gdstk.Cell("core")
    for column in range(2):
        for row in range(2):
            kit.place(tile, cell, column * width, row * height)
    gds = tmp_path / "tile.gds"
    kit.write(tile, str(gds))
    log = kit_drc(gds, tmp_path / "drc", "--no_density")
    reports = list((tmp_path / "drc").glob("*.lyrdb"))
    assert reports, f"the DRC deck wrote no report: {log[-2000:]}"
    assert all("<item>" not in report.read_text() for report in reports), log[-3000:]


def test_kit_antenna_deck_passes(core_gds, tmp_path):
    log = kit_drc(core_gds, tmp_path, "--antenna_only")
    reports = list(tmp_path.glob("*antenna.lyrdb"))
    assert reports, f"the antenna deck wrote no report: {log[-2000:]}"
    text = reports[0].read_text()
    assert "<name>Ant.a</name>" in text, "the report lists no antenna rule"
    assert "<item>" not in text, log[-3000:]


def test_kit_density_deck_recorded(core_gds, tmp_path):
    """A block without fill misses the minimum densities by design; the chip's fill makes them up.
    The run is recorded in build/layout/density.txt, and no layer may exceed its maximum, which
    no fill can take back."""
    log = kit_drc(core_gds, tmp_path, "--density_only", "--density_thr=1")
    found = {mt.group(1): mt.groups()[1:] for mt in DENSITY.finditer(log)}
    for layer in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
                  "TopMetal2"):
        assert layer in found, f"no density figure for {layer}: {log[-2000:]}"
    lines = [f"{layer} {value} % (min {low or '-'}, max {high or '-'})"
             for layer, (value, low, high) in found.items()]
    (FOLDER / "density.txt").write_text("\n".join(lines) + "\n")
    over = [line for line, (value, low, high) in zip(lines, found.values())
            if high and float(value) > float(high)]
    assert not over, over


# ---------------------------------------------------------------- the core_cfd post

F_AC = 1e3


def write_ac(path, name, freqs, values):
    with open(path, "w") as f:
        f.write(f" frequency {name}\n")
        for freq, value in zip(freqs, values):
            f.write(f" {freq:.9e} {value:.9e}\n")


def cfd_run(folder, c_fd, c_s, c_f, freqs=(1e3, 1e4)):
    """The three records of the core_cfd deck for the given capacitances: fd's voltage for 1 A, and
    the negated current into vg's source for a volt on COL and on vo, each a ramp in frequency."""
    freqs = np.array(freqs)
    write_ac(folder / "core_cfd.txt", "fd_im", freqs, -1 / (2 * math.pi * freqs * c_fd))
    write_ac(folder / "core_cs.txt", "cs_im", freqs, -2 * math.pi * freqs * c_s)
    write_ac(folder / "core_cf.txt", "cf_im", freqs, -2 * math.pi * freqs * c_f)


def run_cfd_post(folder):
    code, figures, _ = run_post("core_cfd.py", folder)
    return code, {name: values[0] for name, values in figures.items()}


def test_cfd_post_known_capacitances(tmp_path):
    cfd_run(tmp_path, 4.4e-15, 1003e-15, 251e-15)
    code, figures = run_cfd_post(tmp_path)
    assert code == 0
    assert figures["cfd_hcg_ff"] == pytest.approx(4.4, rel=1e-5)
    assert figures["cs_ff"] == pytest.approx(1003, rel=1e-5)
    assert figures["cf_ff"] == pytest.approx(251, rel=1e-5)
    assert figures["cs_over_cf"] == pytest.approx(1003 / 251, rel=1e-5)


@pytest.mark.parametrize("freqs", [(1e3, 1e4), (1e4, 1e3)])
def test_cfd_post_either_sweep_order(tmp_path, freqs):
    cfd_run(tmp_path, 5.1e-15, 1000e-15, 250e-15, freqs)
    code, figures = run_cfd_post(tmp_path)
    assert code == 0
    assert figures["cs_over_cf"] == pytest.approx(4.0, rel=1e-5)


def test_cfd_post_truncated_fails(tmp_path):
    cfd_run(tmp_path, 4.4e-15, 1000e-15, 250e-15)
    write_ac(tmp_path / "core_cf.txt", "cf_im", [1e4, 2e4], [-2 * math.pi * 1e4 * 250e-15] * 2)
    code, figures = run_cfd_post(tmp_path)
    assert code != 0 and not figures


def test_cfd_post_missing_run_fails(tmp_path):
    cfd_run(tmp_path, 4.4e-15, 1000e-15, 250e-15)
    (tmp_path / "core_cf.txt").unlink()
    code, figures = run_cfd_post(tmp_path)
    assert code != 0 and not figures
