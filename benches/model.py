#!/usr/bin/env python3
"""Command bench of the column's real-number model at one corner."""
import csv
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import measure as m                                   # noqa: E402
import model_fit as fit                               # noqa: E402
import noise as noise_post                            # noqa: E402

CYCLE = 100e-9
T0 = 0.8e-6
ROW = 80 * CYCLE
SHR_AT, SHS_AT, HELD_AT = 39, 70, 75
STEP_AT = 52                  # the charge deck's settling step, in cycles
BEFORE_EDGE = 50e-9
DT_CDS = 3.1e-6               # SHR instant to SHS instant
F_AC = 10e3

DECKS = ["fd_sf", "charge", "noise", "read"]
SCHEMATICS = ["column", "bias", "level_shifter", "row_driver", "ota"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CHARGE_PACKETS = [0, 4000, 0, 16000, 6000]
READ_PACKETS = [0, 0, 5000, 5000]
OVERDRIVE_MIN = 1.0           # V of DCG overdrive that fd keeps in LCG
OTA_DEVICES = {"xmtail": "pmos", "xminp": "pmos", "xminn": "pmos", "xmsinkd": "nmos",
               "xmsinko": "nmos", "xmcasnd": "nmos", "xmcasno": "nmos", "xmcaspd": "pmos",
               "xmcaspo": "pmos", "xmloadd": "pmos", "xmloado": "pmos"}
LOG_TROUBLE = re.compile(r"error|warning|fail|abort|too small|singular|\bnan\b", re.IGNORECASE)
# The kit's r3_cmc resistors warn when a terminal stands more than their vmax from the substrate,
# as the bias block's do at VDDA 3.6 V in every bench; those lines are counted, not failed.
KIT_NOTE = re.compile(r"voltage is greater than specified by vmax")

# the model's reads: known packets up to 1.5 times each mode's full well as its parameters give
# it, dark reads, and photon-transfer levels from a thousandth of it to 1.3 times it
SEED = 1
READS_PER_PACKET = 8
TRANSFER_POINTS = 121
DARK_READS = 10000
PTC_READS = 2000
PTC_POINTS = 16
PTC_LINEAR_SHARE = 0.8        # photon-transfer fit up to this share of the mode's full well


class SimulationError(RuntimeError):
    """A simulation that failed or left trouble in its log."""


def say(text):
    sys.stderr.write(text + "\n")


# ---------------------------------------------------------------- the run folder

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def write_circuit(run, header, netlist):
    """circuit.spice for the decks: the corner's header, the core's netlist as signoff gives it,
    and the schematics around it that the netlist does not define."""
    with open(netlist) as f:
        text = f.read()
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    if "core" not in defined:
        raise SimulationError(f"{netlist} defines no core")
    lines = ["* the corner, the core as signed off, and the blocks around it",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in SCHEMATICS if cell not in defined]
    lines.append(f".include {ROOT}/benches/lib/pd_model.spice")
    lines.append(f".include {os.environ['PDK_ROOT']}/{STDCELLS}")
    with open(os.path.join(run, "circuit.spice"), "w") as f:
        f.write("\n".join(lines) + "\n")


def write_spiceinit(run):
    """The kit's .spiceinit with its paths written out, and one thread a run."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    with open(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit")) as f:
        text = f.read().replace("$PDK_ROOT/$PDK", kit).replace("$PDK_ROOT/ihp-sg13g2", kit)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write(text + "\nset num_threads=1\n")


def simulate(run, deck):
    shutil.copy(os.path.join(ROOT, "benches", "model", deck + ".sp"), run)
    try:
        done = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=run, capture_output=True,
                              text=True, timeout=1800)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice had not finished after {exc.timeout} s") from exc
    log = done.stdout + done.stderr
    with open(os.path.join(run, deck + ".log"), "w") as f:
        f.write(log)
    trouble = [ln for ln in log.splitlines() if LOG_TROUBLE.search(ln) and not KIT_NOTE.search(ln)]
    notes = len(KIT_NOTE.findall(log))
    if notes:
        say(f"{deck}: {notes} resistor lines of a terminal past vmax")
    if done.returncode != 0 or trouble:
        raise SimulationError(f"{deck}: ngspice exit {done.returncode}; "
                              + "; ".join(trouble[:5]))


# ---------------------------------------------------------------- fits

def row_start(r):
    return T0 + r * ROW


def at_cycles(r, cycles):
    return row_start(r) + cycles * CYCLE


def fit_charge(run):
    """fd's reset levels and capacitances, the CDS stage's gain, settling and output level."""
    w = m.load_wrdata(os.path.join(run, "charge_wave.txt"))
    t = w["time"]
    rows = range(len(CHARGE_PACKETS))
    fd = w["v(xcol.xcore.fd)"]
    col = w["v(xcol.col)"]
    fd_shr = m.row_samples(t, fd, [at_cycles(r, SHR_AT) for r in rows])
    fd_shs = m.row_samples(t, fd, [at_cycles(r, SHS_AT) for r in rows])
    col_shr = m.row_samples(t, col, [at_cycles(r, SHR_AT) for r in rows])
    col_shs = m.row_samples(t, col, [at_cycles(r, SHS_AT) for r in rows])
    outr = m.row_samples(t, w["v(outr)"], [at_cycles(r, HELD_AT) for r in rows])
    outs = m.row_samples(t, w["v(outs)"], [at_cycles(r, HELD_AT) for r in rows])
    modes = m.modes_from_level(m.row_samples(t, w["v(xcol.dcg)"], [at_cycles(r, SHR_AT) for r in rows]),
                               m.row_samples(t, w["v(vdda)"], [at_cycles(r, SHR_AT) for r in rows]))
    if modes != ["hcg", "hcg", "lcg", "lcg", "hcg"]:
        raise m.MeasureError(f"charge deck: the DCG row line gave modes {modes}")

    # The step row's charge arrives after TX has fallen, so it is left out of fd's capacitance.
    transfer = slice(0, 4)
    cfd = fit.fd_capacitances(modes[transfer], CHARGE_PACKETS[transfer], fd_shr[transfer],
                              fd_shs[transfer])
    reset = fit.dark_levels(modes[transfer], CHARGE_PACKETS[transfer], fd_shr[transfer])
    vcm = fit.dark_levels(modes[transfer], CHARGE_PACKETS[transfer], outr[transfer])["hcg"]
    gain = fit.cds_gain(col_shr - col_shs, outs - outr)
    t_step = at_cycles(4, STEP_AT)
    t_end = at_cycles(4, SHS_AT) - BEFORE_EDGE
    tau = fit.time_constant(t, w["v(outs)"], t_step, t_end)
    slew = fit.slew_rate(t, w["v(outs)"], t_step, t_end)
    for r in rows:
        say(f"charge row {r} {modes[r]} {CHARGE_PACKETS[r]:6d} e-: fd {fd_shr[r]:.6f} -> "
            f"{fd_shs[r]:.6f} V, COL {col_shr[r]:.6f} -> {col_shs[r]:.6f} V, "
            f"OUTR {outr[r]:.6f} V, OUTS {outs[r]:.6f} V")
    sf_chord = ((col_shr[1] - col_shs[1]) - (col_shr[0] - col_shs[0])) / \
               ((fd_shr[1] - fd_shs[1]) - (fd_shr[0] - fd_shs[0]))
    return {"cfd": cfd, "reset": reset, "vcm": vcm, "gain": gain, "tau": tau, "slew": slew,
            "sf_chord": sf_chord, "col_reset": col_shr[0]}


def fit_follower(run, fd_reset):
    """The source follower at fd's HCG reset level, fd's lowest linear level in each mode, fd's
    capacitance with the transfer gate off, and the amplifier's saturated output range."""
    out = {}
    for mode in ("hcg", "lcg"):
        w = m.load_wrdata(os.path.join(run, f"fd_sf_{mode}.txt"))
        got = set(m.modes_from_level(w["v(xcol.dcg)"], w["v(vdda)"]))
        if got != {mode}:
            raise m.MeasureError(f"fd_sf: the {mode} sweep ran with the DCG row line in {got}")
        out[f"sweep_{mode}"] = w
        a = m.load_wrdata(os.path.join(run, f"fd_ac_{mode}.txt"))
        out[f"cfd_ac_{mode}"] = m.capacitance_from_voltage(a["frequency"], a["frequency"],
                                                           a["fd_im"], F_AC)
    h = out["sweep_hcg"]
    out["sf_col"], out["sf_gain"] = fit.follower(h["v(xcol.xcore.fd)"], h["v(xcol.col)"], fd_reset)
    lo = out["sweep_lcg"]
    overdrive = lo["v-sweep"] - lo["v(xcol.dcg)"] - lo["@n.xrepdcg.nsg13_hv_pmos[vth]"]
    out["fd_min_hcg"] = fit.follower_floor(h["v(xcol.xcore.fd)"], h["v(xcol.col)"], fd_reset)
    out["fd_min_lcg"] = fit.level_where(lo["v-sweep"], overdrive, OVERDRIVE_MIN)

    r = m.load_wrdata(os.path.join(run, "ota_range.txt"))
    margin = np.min([np.abs(r[f"@n.xrepota.{d}.nsg13_hv_{kind}[vds]"])
                     - np.abs(r[f"@n.xrepota.{d}.nsg13_hv_{kind}[vdss]"])
                     for d, kind in OTA_DEVICES.items()], axis=0)
    out["vo_low"], out["vo_high"] = fit.saturated_range(r["v(repout)"], margin,
                                                        float(np.mean(r["v(repvcm)"])))
    return out


def fit_noise(run):
    """CDS-weighted output noise (V rms of OUTS - OUTR) and the noise bench's figure in e- rms."""
    out = {}
    for mode in ("hcg", "lcg"):
        w = m.load_wrdata(os.path.join(run, f"noise_psd_{mode}.txt"))
        volts = m.cds_weighted_noise(w["frequency"], w["psd"], DT_CDS)
        gain = noise_post.charge_gain(os.path.join(run, f"noise_gain_{mode}.txt"))
        out[mode] = (volts, volts / gain)
    return out


def transistor_read(run):
    """HCG conversion gain of the transistors in uV/e-: each packet read after one of its own
    size, and (for comparison) the 5 ke- read after a dark read."""
    w = m.load_wrdata(os.path.join(run, "read_wave.txt"))
    t = w["time"]
    rows = range(len(READ_PACKETS))
    rst = m.row_samples(t, w["v(xcol.col)"], [at_cycles(r, SHR_AT) for r in rows])
    sig = m.row_samples(t, w["v(xcol.col)"], [at_cycles(r, SHS_AT) for r in rows])
    modes = m.modes_from_level(m.row_samples(t, w["v(xcol.dcg)"], [at_cycles(r, SHR_AT) for r in rows]),
                               m.row_samples(t, w["v(vdda)"], [at_cycles(r, SHR_AT) for r in rows]))
    if set(modes) != {"hcg"}:
        raise m.MeasureError(f"read deck: the DCG row line gave modes {modes}")
    for r in rows:
        say(f"read row {r} {READ_PACKETS[r]:5d} e-: V_SHR {rst[r]:.6f} V, V_SHS {sig[r]:.6f} V")
    steady = m.conversion_gain([READ_PACKETS[1], READ_PACKETS[3]], rst[[1, 3]], sig[[1, 3]])
    after_dark = m.conversion_gain([READ_PACKETS[1], READ_PACKETS[2]], rst[[1, 2]], sig[[1, 2]])
    return steady, after_dark


# ---------------------------------------------------------------- the model in Icarus

def model_parameters(charge, follower, noise, temp_c):
    return {
        "VRST": 2.5,
        "FD_RESET_HCG": charge["reset"]["hcg"],
        "FD_RESET_LCG": charge["reset"]["lcg"],
        "CFD_HCG": charge["cfd"]["hcg"],
        "CFD_LCG": charge["cfd"]["lcg"],
        "FD_MIN_HCG": follower["fd_min_hcg"],
        "FD_MIN_LCG": follower["fd_min_lcg"],
        "SF_FD": charge["reset"]["hcg"],
        "SF_COL": follower["sf_col"],
        "SF_GAIN": follower["sf_gain"],
        "VCM": charge["vcm"],
        "CDS_GAIN": charge["gain"],
        "TAU": charge["tau"],
        "SLEW": charge["slew"],
        "VO_LOW": follower["vo_low"],
        "VO_HIGH": follower["vo_high"],
        "NOISE_HCG": noise["hcg"][0],
        "NOISE_LCG": noise["lcg"][0],
        "TEMPERATURE": temp_c + 273.15,
    }


def full_well_estimate(p, hcg):
    """Electrons to the first of fd's linear limit and the output's clip, from the parameters."""
    mode = "HCG" if hcg else "LCG"
    c_fd = p[f"CFD_{mode}"]
    at_fd = (p[f"FD_RESET_{mode}"] - p[f"FD_MIN_{mode}"]) * c_fd / m.Q_E
    at_output = (p["VO_HIGH"] - p["VCM"]) * c_fd / (p["CDS_GAIN"] * p["SF_GAIN"] * m.Q_E)
    return min(at_fd, at_output)


def model_reads(parameters):
    """Rows for the model's bench: (mode, packet, what, level). Known packets, dark reads, and
    seeded Poisson packets at each photon-transfer level."""
    rng = np.random.default_rng(SEED)
    rows = []
    for mode in (1, 0):
        full_well = full_well_estimate(parameters, mode == 1)
        if not full_well > 0:
            raise m.MeasureError(f"the parameters leave mode {mode} no range")
        packets = np.unique(np.round(np.linspace(0, 1.5 * full_well, TRANSFER_POINTS)))
        rows += [(mode, float(n), "transfer", float(n)) for n in packets for _ in range(READS_PER_PACKET)]
        rows += [(mode, 0.0, "dark", 0.0)] * DARK_READS
        for level in np.geomspace(full_well / 1000, 1.3 * full_well, PTC_POINTS):
            rows += [(mode, float(n), "ptc", float(level)) for n in rng.poisson(level, PTC_READS)]
    return rows


def run_model(run, parameters, rows):
    with open(os.path.join(run, "model_parameters.svh"), "w") as f:
        f.write(",\n".join(f"    .{k}({v:.9g})" for k, v in parameters.items())
                + f",\n    .SEED({SEED})\n")
    with open(os.path.join(run, "model_reads.txt"), "w") as f:
        f.writelines(f"{mode} {packet:.0f}\n" for mode, packet, _, _ in rows)
    image = os.path.join(run, "model_tb.vvp")
    for command in (["iverilog", "-g2012", "-Wall", "-I", run, "-o", image,
                     os.path.join(ROOT, "rtl", "powdcg_model.sv"),
                     os.path.join(ROOT, "benches", "model", "model_tb.sv")],
                    ["vvp", "-n", image, "+reads=model_reads.txt", "+out=model_rows.txt"]):
        done = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=900)
        with open(os.path.join(run, "model_icarus.log"), "a") as f:
            f.write(" ".join(command) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise SimulationError(f"{command[0]} exit {done.returncode}: {done.stderr[-400:]}")
    return fit.read_model_rows(os.path.join(run, "model_rows.txt"), len(rows))


def model_figures(run, rows, outr, outs):
    """The model's transfer curves, read noise, full well, photon-transfer curve and dynamic range,
    from its own outputs; writes model_transfer.csv and model_ptc.csv."""
    mode = np.array([r[0] for r in rows])
    what = np.array([r[2] for r in rows])
    level = np.array([r[3] for r in rows])
    packet = np.array([r[1] for r in rows])
    cds = outs - outr
    figs = {}
    transfer_rows, ptc_rows = [], []
    for k, name in ((1, "hcg"), (0, "lcg")):
        sel = (mode == k) & (what == "transfer")
        packets, means, _, counts = fit.level_statistics(packet[sel], cds[sel])
        transfer_rows += [(name, int(n), v, c) for n, v, c in zip(packets, means, counts)]
        full_well, at_top = m.linear_range(packets, means)
        if at_top:
            raise m.MeasureError(f"the model's {name} transfer sweep never left 2 % INL")
        low = packets <= full_well / 2
        out_gain = m.conversion_gain(packets[low], means[low], np.zeros(np.count_nonzero(low))) * 1e-6
        dark = cds[(mode == k) & (what == "dark")]
        figs[name] = {"full_well": full_well, "out_gain": out_gain,
                      "e_rms": fit.read_noise_e(dark, out_gain)}

        sel = (mode == k) & (what == "ptc")
        levels, means, variances, counts = fit.level_statistics(level[sel], cds[sel])
        drawn = np.array([packet[sel][level[sel] == lv].mean() for lv in levels])
        ptc_rows += [(name, lv, d, mv, vv, c) for lv, d, mv, vv, c in
                     zip(levels, drawn, means, variances, counts)]
        linear = levels <= PTC_LINEAR_SHARE * full_well
        figs[name]["ptc_gain"], figs[name]["ptc_intercept"] = \
            fit.photon_transfer_gain(means[linear], variances[linear])

    with open(os.path.join(run, "model_transfer.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["mode", "packet_e", "cds_v", "reads"])
        out.writerows((a, b, f"{c:.9g}", d) for a, b, c, d in transfer_rows)
    with open(os.path.join(run, "model_ptc.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["mode", "level_e", "mean_packet_e", "mean_cds_v", "variance_v2", "reads"])
        out.writerows((a, f"{b:.6g}", f"{c:.6g}", f"{d:.9g}", f"{e:.6g}", g)
                      for a, b, c, d, e, g in ptc_rows)
    return figs


# ---------------------------------------------------------------- the command

def main():
    run = os.path.abspath(setting("SIGNOFF_DIR"))
    header = os.path.abspath(setting("SIGNOFF_HEADER"))
    netlist = os.path.abspath(setting("SIGNOFF_NETLIST"))
    temp_c = float(setting("SIGNOFF_TEMP"))
    write_circuit(run, header, netlist)
    write_spiceinit(run)
    for deck in DECKS:
        say(f"model: {deck}")
        simulate(run, deck)

    charge = fit_charge(run)
    follower = fit_follower(run, charge["reset"]["hcg"])
    noise = fit_noise(run)
    parameters = model_parameters(charge, follower, noise, temp_c)
    with open(os.path.join(run, "model_parameters.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["name", "value"])
        out.writerows((k, f"{v:.9g}") for k, v in parameters.items())
    for k, v in parameters.items():
        say(f"parameter {k} = {v:.6g}")

    hcg_cg = m.Q_E * parameters["SF_GAIN"] / parameters["CFD_HCG"] * 1e6
    lcg_cg = m.Q_E * parameters["SF_GAIN"] / parameters["CFD_LCG"] * 1e6
    steady, after_dark = transistor_read(run)
    error = (hcg_cg / steady - 1) * 100

    rows = model_reads(parameters)
    _, _, outr, outs = run_model(run, parameters, rows)
    model = model_figures(run, rows, outr, outs)
    hcg, lcg = model["hcg"], model["lcg"]

    figures = [
        ("hcg_cg_error_pct", abs(error), ".4f"),
        ("hcg_cg_signed_error_pct", error, ".4f"),
        ("hcg_uv_per_e", hcg_cg, ".4f"),
        ("lcg_uv_per_e", lcg_cg, ".4f"),
        ("gain_ratio", hcg_cg / lcg_cg, ".4f"),
        ("transistor_hcg_uv_per_e", steady, ".4f"),
        ("transistor_after_dark_hcg_uv_per_e", after_dark, ".4f"),
        ("hcg_e_rms", hcg["e_rms"], ".4f"),
        ("lcg_e_rms", lcg["e_rms"], ".4f"),
        ("lcg_full_well_ke", lcg["full_well"] / 1e3, ".2f"),
        ("hcg_full_well_ke", hcg["full_well"] / 1e3, ".2f"),
        ("dr_db", fit.dynamic_range_db(lcg["full_well"], hcg["e_rms"]), ".3f"),
        ("hcg_out_uv_per_e", hcg["out_gain"] * 1e6, ".4f"),
        ("lcg_out_uv_per_e", lcg["out_gain"] * 1e6, ".4f"),
        ("hcg_ptc_uv_per_e", hcg["ptc_gain"] * 1e6, ".4f"),
        ("lcg_ptc_uv_per_e", lcg["ptc_gain"] * 1e6, ".4f"),
        ("cfd_hcg_ff", parameters["CFD_HCG"] * 1e15, ".4f"),
        ("cfd_lcg_ff", parameters["CFD_LCG"] * 1e15, ".4f"),
        ("cfd_tx_off_hcg_ff", follower["cfd_ac_hcg"] * 1e15, ".4f"),
        ("cfd_tx_off_lcg_ff", follower["cfd_ac_lcg"] * 1e15, ".4f"),
        ("fd_reset_hcg_v", parameters["FD_RESET_HCG"], ".4f"),
        ("fd_reset_lcg_v", parameters["FD_RESET_LCG"], ".4f"),
        ("fd_min_hcg_v", parameters["FD_MIN_HCG"], ".4f"),
        ("fd_min_lcg_v", parameters["FD_MIN_LCG"], ".4f"),
        ("sf_gain", parameters["SF_GAIN"], ".5f"),
        ("sf_chord_gain", charge["sf_chord"], ".5f"),
        ("col_reset_v", parameters["SF_COL"], ".4f"),
        ("cds_gain", parameters["CDS_GAIN"], ".5f"),
        ("tau_ns", parameters["TAU"] * 1e9, ".3f"),
        ("slew_v_per_us", parameters["SLEW"] * 1e-6, ".4f"),
        ("vo_low_v", parameters["VO_LOW"], ".4f"),
        ("vo_high_v", parameters["VO_HIGH"], ".4f"),
        ("noise_hcg_uv", parameters["NOISE_HCG"] * 1e6, ".3f"),
        ("noise_lcg_uv", parameters["NOISE_LCG"] * 1e6, ".3f"),
        ("noise_bench_hcg_e_rms", noise["hcg"][1], ".4f"),
        ("noise_bench_lcg_e_rms", noise["lcg"][1], ".4f"),
    ]
    return figures


if __name__ == "__main__":
    try:
        figures = main()
    except (m.MeasureError, SimulationError, OSError, ValueError) as exc:
        say(f"model: {exc}")
        sys.exit(1)
    for name, value, fmt in figures:
        if not math.isfinite(value):
            say(f"model: {name} is not finite")
            sys.exit(1)
    for name, value, fmt in figures:
        print(f"{name} = {value:{fmt}}")
