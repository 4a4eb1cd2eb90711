"""Post scripts of the ota_pm and driver benches."""
import math

import numpy as np
import pytest

from test_posts import run_post, write_wave


F = np.logspace(1, 9, 8 * 40 + 1)


def integrator(f, f_u, extra_deg):
    """|T| = f_u / f (-20 dB a decade), phase -90 - extra_deg: margin 90 - extra_deg at f_u."""
    return f_u / f * np.exp(-1j * math.radians(90 + extra_deg))


def flat_then_integrator(f, a0, f_u, extra_deg):
    """a0 at low frequency, falling at -20 dB a decade above f_u / a0 to cross 1 at f_u (the
    pole is far below f_u, so the crossing and the margin are those of the integrator)."""
    return integrator(f, f_u, extra_deg) * (f / (f_u / a0)) / np.sqrt(1 + (f / (f_u / a0)) ** 2)


LOOPS = {"tr": (1e4, 26e6, 13.75), "ta": (600.0, 1.85e6, -0.75)}   # a0, f_u, extra phase


def ota_run(folder, columns=("tr", "ta"), f_top=1e9, vcm=0.94956):
    f = F[F <= f_top]
    names, cols = ["frequency"], [f]
    for key in columns:
        t = flat_then_integrator(f, *LOOPS[key])
        names += [f"{key}_re", f"{key}_im"]
        cols += [t.real, t.imag]
    write_wave(folder / "ota_pm_loop.txt", names, cols)
    (folder / "ota_pm_op.txt").write_text(f"vcm_v = {vcm:.7e}\n")


def expected_ota():
    a0, f_u, _ = LOOPS["tr"]
    t10 = flat_then_integrator(np.array([10.0]), *LOOPS["tr"])[0]
    return {"a0_db": 20 * math.log10(abs(t10)),
            "pm_deg": [90 - LOOPS["tr"][2], 90 - LOOPS["ta"][2]],
            "ugf_mhz": [LOOPS["tr"][1] / 1e6, LOOPS["ta"][1] / 1e6]}


@pytest.mark.parametrize("columns", [("tr", "ta"), ("ta", "tr")])
def test_ota_pm_known_loops_both_phase_orders(tmp_path, columns):
    # the figures come out reset first, then amplify, in whichever order the file holds them
    ota_run(tmp_path, columns)
    code, fig, err = run_post("ota_pm.py", tmp_path)
    assert code == 0, err
    want = expected_ota()
    assert fig["vcm_v"] == [pytest.approx(0.94956, abs=1e-6)]
    assert fig["a0_db"] == [pytest.approx(want["a0_db"], abs=1e-4)]
    assert fig["pm_deg"] == [pytest.approx(x, abs=2e-3) for x in want["pm_deg"]]
    assert fig["ugf_mhz"] == [pytest.approx(x, rel=1e-4) for x in want["ugf_mhz"]]


def test_ota_pm_truncated_sweep_fails(tmp_path):
    ota_run(tmp_path, f_top=10e6)          # stops before the reset phase's 26 MHz crossing
    code, fig, err = run_post("ota_pm.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_ota_pm_cut_file_fails(tmp_path):
    ota_run(tmp_path)
    path = tmp_path / "ota_pm_loop.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + 7])       # a write cut off inside a line
    code, fig, err = run_post("ota_pm.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


def test_ota_pm_missing_operating_point_fails(tmp_path):
    ota_run(tmp_path)
    (tmp_path / "ota_pm_op.txt").unlink()
    code, fig, err = run_post("ota_pm.py", tmp_path)
    assert code != 0 and not fig, (fig, err)


# ---------------------------------------------------------------- driver

DT = 0.1e-9
VDD, VDDD, VRST = 3.3, 1.2, 2.5
# each output's delay from IN's half level to its own half level, by IN edge (s)
DELAY = {"dcg": {"rise": 4.64e-9, "fall": 3.69e-9}, "tx": {"rise": 2.72e-9, "fall": 0.97e-9},
         "sw": {"rise": 0.70e-9, "fall": 1.92e-9}, "sw_n": {"rise": 1.98e-9, "fall": 0.66e-9}}
SWING = {"dcg": VDD, "tx": VRST, "sw": VDD, "sw_n": VDD}
# charge each supply delivers on each IN edge (C), as a 5 ns triangle 2 ns after IN moves
CHARGE = {"vdda_dcg": {"rise": 10e-12, "fall": 0.05e-12},
          "vddd_dcg": {"rise": 0.2e-12, "fall": 0.1e-12},
          "vdda_tx": {"rise": 0.3e-12, "fall": 0.02e-12},
          "vddd_tx": {"rise": 0.1e-12, "fall": 0.1e-12},
          "vrst_tx": {"rise": 1.3e-12, "fall": 0.01e-12},
          "vdda_ls": {"rise": 0.2e-12, "fall": 0.2e-12},
          "vddd_ls": {"rise": 0.03e-12, "fall": 0.04e-12}}
LEVEL = {"vdda_dcg": VDD, "vddd_dcg": VDDD, "vdda_tx": VDD, "vddd_tx": VDDD, "vrst_tx": VRST,
         "vdda_ls": VDD, "vddd_ls": VDDD}
LEAK = 1e-9                                     # A from every supply, all along
DEVICE = {"dcg": ["vdda_dcg", "vddd_dcg"], "tx": ["vdda_tx", "vddd_tx", "vrst_tx"],
          "ls": ["vdda_ls", "vddd_ls"]}


def driver_run(folder, t_end=2.2e-6, shuffle=False):
    """The deck's stimulus (IN up at 200 ns, down at 1200 ns, 1 ns edges) and outputs as ramps of
    known slope (7 ns from rail to rail) crossing their half level after DELAY; SW_N opposes IN."""
    t = np.arange(0, t_end + DT / 2, DT)
    ramp_in = np.clip((t - 200e-9) / 1e-9, 0, 1) - np.clip((t - 1200e-9) / 1e-9, 0, 1)
    cols = {"v(in)": VDDD * ramp_in}
    for out, d in DELAY.items():
        sw = SWING[out]
        up = np.clip((t - (200.5e-9 + d["rise"] - 3.5e-9)) / 7e-9, 0, 1)
        down = np.clip((t - (1200.5e-9 + d["fall"] - 3.5e-9)) / 7e-9, 0, 1)
        level = up - down if out != "sw_n" else 1 - up + down
        cols[f"v({out})"] = sw * level
    for s, v in LEVEL.items():
        cols[f"v({s})"] = np.full_like(t, v)
        i = np.full_like(t, LEAK)
        for edge, t0 in (("rise", 202e-9), ("fall", 1202e-9)):
            tri = np.clip(1 - np.abs(t - t0 - 2.5e-9) / 2.5e-9, 0, None)
            i += tri * CHARGE[s][edge] / 2.5e-9
        cols[f"i({s})"] = -i                    # a source's current flows into its + node
    names = ["time"] + list(cols)
    if shuffle:
        names = ["time"] + list(reversed(list(cols)))
    write_wave(folder / "driver_wave.txt", names, [t] + [cols[n] for n in names[1:]])


def expected_energy(device, edge):
    return sum(LEVEL[s] * (CHARGE[s][edge] + LEAK * 1e-6) for s in DEVICE[device])


@pytest.mark.parametrize("shuffle", [False, True])
def test_driver_known_ramps_each_edge_in_its_place(tmp_path, shuffle):
    # rise and fall carry different delays and charges: each figure lands in its edge's place,
    # in whichever order the file's columns come
    driver_run(tmp_path, shuffle=shuffle)
    code, fig, err = run_post("driver.py", tmp_path)
    assert code == 0, err
    want_d = [DELAY[out][edge] for out, edge in (
        ("dcg", "rise"), ("dcg", "fall"), ("tx", "rise"), ("tx", "fall"),
        ("sw", "rise"), ("sw_n", "rise"), ("sw", "fall"), ("sw_n", "fall"))]
    want_e = [expected_energy(dev, e) for dev in ("dcg", "tx", "ls") for e in ("rise", "fall")]
    assert fig["delay_ns"] == [pytest.approx(x * 1e9, abs=1e-4) for x in want_d]
    assert fig["energy_pj"] == [pytest.approx(x * 1e12, rel=1e-5) for x in want_e]


@pytest.mark.parametrize("t_end", [2.0e-6, 1.1e-6])
def test_driver_truncated_waveform_fails(tmp_path, t_end):
    # 2.0 us: before the fall's energy window closes; 1.1 us: before IN falls at all
    driver_run(tmp_path, t_end=t_end)
    code, fig, err = run_post("driver.py", tmp_path)
    assert code != 0 and not fig, (fig, err)
