"""Datasheet plots on synthetic runs."""
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from matplotlib import image

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet as plots                        # noqa: E402
import measure as m                                   # noqa: E402
from test_posts import column_run, noise_run, settle_run   # noqa: E402

EXTRACTED = "* The cells of bench X\n* core, extracted by Magic\n.subckt core A B\n.ends\n* bias\n.subckt bias A\n.ends\n"
SCHEMATIC = "* The cells of bench X\n* pixel\n.subckt pixel A B\n.ends\n"


def bench_folder(spec, bench, corner, cells=EXTRACTED):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def check_png(path):
    assert path.exists()
    assert path.stat().st_size < 60_000
    assert image.imread(str(path)).shape[:2] == (350, 500)


def plot_script(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_datasheet.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


def test_netlist_kind(tmp_path):
    assert plots.netlist_kind(bench_folder(tmp_path, "a", "tt")) == \
        "extracted core, other blocks schematic"
    assert plots.netlist_kind(bench_folder(tmp_path, "b", "tt", SCHEMATIC)) == "schematic blocks"
    with pytest.raises(m.MeasureError):
        plots.netlist_kind(bench_folder(tmp_path, "c", "tt", "* core, extracted by Magic\n"))
    with pytest.raises(m.MeasureError):
        plots.netlist_kind(tmp_path / "none")


def test_transfer_known_slopes(tmp_path):
    # the synthetic column: 27 uV/e- in LCG and 108 uV/e- in HCG at the CDS output
    column_run(bench_folder(tmp_path, "column", "tt"))
    shown = plots.transfer(str(tmp_path), str(tmp_path))
    check_png(tmp_path / "transfer_tt.png")
    assert shown["lcg_uv_per_e"] == pytest.approx(27.0, rel=1e-3)
    assert shown["hcg_uv_per_e"] == pytest.approx(108.0, rel=1e-3)
    assert shown["full_well_ke"] == 35.0
    assert shown["lcg_reads"] == 13 and shown["hcg_reads"] == 5
    assert shown["over_full_v"] == pytest.approx([108e-6 * (0.97 * 90000 + 40)], rel=1e-6)


def test_transfer_truncated_fails(tmp_path):
    column_run(bench_folder(tmp_path, "column", "tt"), cut_rows=2)
    done = plot_script(tmp_path, tmp_path, "--only", "transfer")
    assert done.returncode != 0 and not (tmp_path / "transfer_tt.png").exists(), done.stderr


@pytest.mark.parametrize("louder", ["tt", "ss_hot"])
def test_noise_parts_both_corner_orders(tmp_path, louder):
    # one corner twice the other's white noise: each corner's bars keep its own figures
    s0 = {"tt": 1e-14, "ss_hot": 1e-14}
    s0[louder] = 2e-14
    gains = {"hcg": 110e-6, "lcg": 27.5e-6}
    for corner in plots.NOISE_CORNERS:
        noise_run(bench_folder(tmp_path, "noise_parts", corner, SCHEMATIC),
                  {"hcg": s0[corner], "lcg": s0[corner]}, 5e6, gains, parts=True)
    shown = plots.noise_parts(str(tmp_path), str(tmp_path))
    check_png(tmp_path / "noise_parts.png")
    for corner in plots.NOISE_CORNERS:
        for mode, g in gains.items():
            total = math.sqrt(s0[corner] * math.pi * 5e6 * (1 - math.exp(-2 * math.pi * 5e6 * 3.1e-6))) / g
            bars = shown[(mode, corner)]
            assert bars["total"] == pytest.approx(total, rel=5e-3)
            # the synthetic groups: OTA 40 %, pixel 30 %, load 20 %, switches 10 % of the power
            assert bars["ota"] == pytest.approx(math.sqrt(0.4) * total, rel=5e-3)
            assert bars["pixel"] == pytest.approx(math.sqrt(0.3) * total, rel=5e-3)
            assert bars["vcm_path"] == 0.0


def test_noise_parts_missing_corner_fails(tmp_path):
    noise_run(bench_folder(tmp_path, "noise_parts", "tt", SCHEMATIC), {"hcg": 1e-14, "lcg": 1e-14},
              5e6, {"hcg": 1e-4, "lcg": 2.5e-5}, parts=True)
    done = plot_script(tmp_path, tmp_path, "--only", "noise")
    assert done.returncode != 0 and "ss_hot" in done.stderr, done.stderr
    assert not (tmp_path / "noise_parts.png").exists()


def test_noise_parts_truncated_spectrum_fails(tmp_path):
    for corner in plots.NOISE_CORNERS:
        noise_run(bench_folder(tmp_path, "noise_parts", corner, SCHEMATIC),
                  {"hcg": 1e-14, "lcg": 1e-14}, 5e6, {"hcg": 1e-4, "lcg": 2.5e-5}, f_top=1e6, parts=True)
    with pytest.raises(m.MeasureError):
        plots.noise_parts(str(tmp_path), str(tmp_path))


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_known_exponential(tmp_path, sign):
    # the 40 ke- LCG read's SHS step of 1.2 V either way, tau 0.1 us: 1.2 mV band, tau ln 1000
    tau = 0.1e-6
    steps = [(0.01, 0.1)] * 4 + [(0.01, sign * 1.2)]
    settle_run(bench_folder(tmp_path, "settle", "ss_hot"), tau, steps)
    shown = plots.settling(str(tmp_path), str(tmp_path))
    check_png(tmp_path / "settle_ss_hot.png")
    assert shown["band_mv"] == pytest.approx(1.2, rel=1e-3)
    assert shown["settle_us"] == pytest.approx(tau * math.log(1000) * 1e6, rel=2e-2)
    assert shown["final_v"] == pytest.approx(0.95 + sign * 1.2, abs=1e-3)


def test_settle_truncated_fails(tmp_path):
    settle_run(bench_folder(tmp_path, "settle", "ss_hot"), 0.1e-6, [(0.05, 0.5)] * 5, cut=True)
    done = plot_script(tmp_path, tmp_path, "--only", "settle")
    assert done.returncode != 0 and not (tmp_path / "settle_ss_hot.png").exists(), done.stderr


def ptc_csv(path, order, lines=None):
    """Shot noise on a read floor: variance = g mean + (g n_read)^2 at each mode's gain."""
    rows = ["mode,mean_cds_v,variance_v2"]
    for mode in order:
        g, n_read = {"hcg": (118e-6, 3.5), "lcg": (31e-6, 12.0)}[mode]
        for n in (0, 100, 1000, 10000):
            rows.append(f"{mode},{g * n:.9e},{g * g * (n + n_read ** 2):.9e}")
    path.write_text("\n".join(lines if lines is not None else rows) + "\n")
    return rows


@pytest.mark.parametrize("order", [("hcg", "lcg"), ("lcg", "hcg")])
def test_ptc_both_mode_orders(tmp_path, order):
    ptc_csv(tmp_path / "ptc.csv", order)
    shown = plots.photon_transfer(str(tmp_path / "ptc.csv"), str(tmp_path))
    check_png(tmp_path / "ptc_tt.png")
    for mode, g in (("hcg", 118e-6), ("lcg", 31e-6)):
        mean, var = shown[mode]
        assert mean == pytest.approx(g * np.array([0, 100, 1000, 10000]))
        # the slope of variance against mean is the gain, in V per electron
        assert np.polyfit(mean, var, 1)[0] == pytest.approx(g, rel=1e-6)


@pytest.mark.parametrize("garble", ["cut", "text", "column", "mode", "negative"])
def test_ptc_garbled_raises(tmp_path, garble):
    rows = ptc_csv(tmp_path / "ptc.csv", ("hcg", "lcg"))
    if garble == "cut":
        rows = rows[:3]
    elif garble == "text":
        rows[2] = "hcg,0.0118,nan?"
    elif garble == "column":
        rows[0] = "mode,mean_cds_v,variance"
    elif garble == "mode":
        rows[5] = rows[5].replace("lcg", "mcg")
    else:
        rows[3] = rows[3].split(",")[0] + ",0.1,-1e-6"
    ptc_csv(tmp_path / "ptc.csv", ("hcg", "lcg"), rows)
    with pytest.raises(m.MeasureError):
        plots.photon_transfer(str(tmp_path / "ptc.csv"), str(tmp_path))
    assert not (tmp_path / "ptc_tt.png").exists()


def test_script_fails_without_the_model_run(tmp_path):
    # every other input present: the missing photon-transfer CSV still makes the script fail
    column_run(bench_folder(tmp_path, "column", "tt"))
    settle_run(bench_folder(tmp_path, "settle", "ss_hot"), 0.1e-6, [(0.05, 0.5)] * 5)
    for corner in plots.NOISE_CORNERS:
        noise_run(bench_folder(tmp_path, "noise_parts", corner, SCHEMATIC),
                  {"hcg": 1e-14, "lcg": 1e-14}, 5e6, {"hcg": 1e-4, "lcg": 2.5e-5}, parts=True)
    out = tmp_path / "doc"
    done = plot_script(tmp_path, out)
    assert done.returncode != 0 and "ptc" in done.stderr, done.stderr
    for name in ("transfer_tt", "noise_parts", "settle_ss_hot"):
        check_png(out / f"{name}.png")
    ptc_csv(tmp_path / "ptc.csv", ("lcg", "hcg"))
    done = plot_script(tmp_path, out, "--ptc", tmp_path / "ptc.csv")
    assert done.returncode == 0, done.stderr
    check_png(out / "ptc_tt.png")


def test_script_reads_the_noise_parts_from_another_run(tmp_path):
    # signoff run leaves no noise_parts (it has no row): a signoff sim of it stands beside
    run, parts = tmp_path / "run", tmp_path / "parts"
    for corner in plots.NOISE_CORNERS:
        noise_run(bench_folder(parts, "noise_parts", corner, SCHEMATIC),
                  {"hcg": 1e-14, "lcg": 1e-14}, 5e6, {"hcg": 1e-4, "lcg": 2.5e-5}, parts=True)
    run.mkdir()
    done = plot_script(run, tmp_path / "doc", "--only", "noise")
    assert done.returncode != 0 and not (tmp_path / "doc" / "noise_parts.png").exists()
    done = plot_script(run, tmp_path / "doc", "--only", "noise", "--parts", parts)
    assert done.returncode == 0, done.stderr
    check_png(tmp_path / "doc" / "noise_parts.png")
