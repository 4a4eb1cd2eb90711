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
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure as m                                   # noqa: E402
import model_fit as fit                               # noqa: E402
import noise as noise_post                            # noqa: E402
import column as column_post                          # noqa: E402
from column_stimulus import read_plan                 # noqa: E402

CYCLE = 100e-9
T0 = 0.8e-6                   # the first row's start, after the photodiode's flush
ROW_CYCLES = 80
ROW = ROW_CYCLES * CYCLE
BEFORE_EDGE = 50e-9
DT_CDS = 3.1e-6               # SHR instant to SHS instant
F_AC = 10e3

# one row of the sequencer, in cycles from the row's start: each phase high over (on, off)
ROW_PHASES = {"rs": [(0, 78)], "rst_n": [(10, 71), (77, 80)], "tx": [(40, 50), (72, 76)],
              "az": [(0, 19)], "shr": [(20, 39)], "shs": [(40, 70)]}
# before the first row: the reset holds fd while TX flushes the photodiode
FLUSH_PHASES = {"rst_n": [(-3, 0)], "tx": [(-7.5, -4)]}
DCG_AT = 1
HELD_AT = 75
SHR_AT, SHS_AT = 39, 70
LIGHT = (2, 7)                # packet into the photodiode
RESTORE = (71.2, 71.8)        # photodiode emptied, before the flush opens TX
EXPOSED, BEFORE_TX, AFTER_TX = 1, 39.5, 60
CHARGE_TAKEN = (42, 47)       # charge deck: N q off fd while TX is high
STEP_AT = 52                  # charge deck: the settling step, after TX has fallen
STEP_TIME = 20e-9

# rows of the decks as (mode, electrons), the charge deck's last row being its settling step
CHARGE_ROWS = [("hcg", 0), ("hcg", 4000), ("lcg", 0), ("lcg", 16000), ("hcg", 6000)]
READ_ROWS = [("hcg", 0), ("hcg", 5000), ("hcg", 5000), ("hcg", 0)]
# the two read orders: a dark read then 5 ke-, and 5 ke- (after 5 ke-) then a dark read
ORDERS = {"dark_first": (0, 1), "lit_first": (2, 3)}

DECKS = ["fd_sf", "fd_cap", "charge", "noise", "read"]
MODEL_SOURCE = os.path.join(ROOT, "rtl", "powdcg_model.sv")
SCHEMATICS = ["column", "bias", "level_shifter", "row_driver", "ota"]
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OVERDRIVE_MIN = 1.0           # V of DCG overdrive that fd keeps in LCG
REPLICA_LOOP = 0.01           # fd_sf: the OTA replica's input per volt of output error
FD_GRID = np.arange(1.2, 2.8 + 1e-9, 0.02)
OTA_DEVICES = {"xmtail": "pmos", "xminp": "pmos", "xminn": "pmos", "xmsinkd": "nmos",
               "xmsinko": "nmos", "xmcasnd": "nmos", "xmcasno": "nmos", "xmcaspd": "pmos",
               "xmcaspo": "pmos", "xmloadd": "pmos", "xmloado": "pmos"}
LOG_TROUBLE = re.compile(r"error|warning|fail|abort|too small|singular|\bnan\b", re.IGNORECASE)
# The kit's r3_cmc resistors warn when a terminal stands more than their vmax from the substrate,
# as the bias block's do at VDDA 3.6 V in every bench; those lines are counted, not failed.
KIT_NOTE = re.compile(r"voltage is greater than specified by vmax")

# the model's reads: the transistor read's rows repeated, known packets up to 1.5 times each
# mode's output range, the column bench's LCG sweep, dark reads, and photon-transfer levels from
# a thousandth of the output range to 1.3 times it
SEED = 1
READ_REPEATS = 16
READS_PER_PACKET = 8
TRANSFER_POINTS = 121
DARK_READS = 10000
PTC_READS = 2000
PTC_POINTS = 16
PTC_LINEAR_SHARE = 0.8        # photon-transfer fit up to this share of the mode's linear range
PD_FULL = 100e3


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


# ---------------------------------------------------------------- stimulus from the row table

def row_start(r):
    return T0 + r * ROW


def at_cycles(r, cycles):
    return row_start(r) + cycles * CYCLE


def pwl(spans):
    """An ngspice PWL list from (start, end, level, edge) spans in seconds, 0 between them: each
    span ramps up over its edge from its start and back down over its edge to its end."""
    points = [(0.0, "0")]
    for start, end, level, edge in sorted(spans):
        if start <= points[-1][0] or end - start <= 2 * edge:
            raise m.MeasureError("spans of a stimulus must be apart and longer than their edges")
        points += [(start, "0"), (start + edge, level), (end - edge, level), (end, "0")]
    points.append((points[-1][0] + 1e-9, "0"))
    return "pwl(" + " ".join(f"{t * 1e6:.6g}u {v}" for t, v in points) + ")"


def phase_sources(rows):
    """The sequencer's phases and the DCG row line for the rows, at the VDDD level, with 1 ns
    edges after each phase's cycle."""
    lines = []
    for phase, spans in ROW_PHASES.items():
        cycles = [(0, a, b) for a, b in FLUSH_PHASES.get(phase, [])]
        cycles += [(r, a, b) for r in range(len(rows)) for a, b in spans]
        levels = [(at_cycles(r, a), at_cycles(r, b) + 1e-9, "{vddd}", 1e-9) for r, a, b in cycles]
        lines.append(f"V{phase.replace('_', '')} {phase}_s 0 {pwl(levels)}")
    level = {"hcg": "{vddd}", "lcg": "0"}
    points = [f"0 {level[rows[0][0]]}"]
    for r in range(1, len(rows)):
        if rows[r][0] != rows[r - 1][0]:
            t = at_cycles(r, DCG_AT)
            points += [f"{t * 1e6:.6g}u {level[rows[r - 1][0]]}", f"{(t + 1e-9) * 1e6:.6g}u {level[rows[r][0]]}"]
    points.append(f"{row_start(len(rows)) * 1e6:.6g}u {level[rows[-1][0]]}")
    lines.append("Vdcg dcg_s 0 pwl(" + " ".join(points) + ")")
    return lines


def charge_spans(spans, edge):
    """Trapezoids of current whose areas are the charges, from (start, end, coulombs)."""
    return [(a, b, f"{q / (b - a - edge):.9g}", edge) for a, b, q in spans]


def stimulus(rows, packets_into):
    """The include file of a deck: its phases, the photodiode's restore, the light into the
    photodiode ("pd") or the charge taken off fd ("fd"), and the run's length (t_stop)."""
    lines = ["* written by benches/model.py from its row table", *phase_sources(rows)]
    if packets_into == "pd":
        restore = [(at_cycles(r, RESTORE[0]), at_cycles(r, RESTORE[1]), "1", 5e-9) for r in range(len(rows))]
        lines.append(f"Vrestore restore 0 {pwl(restore)}")
        light = [(at_cycles(r, LIGHT[0]), at_cycles(r, LIGHT[1]), n * m.Q_E)
                 for r, (_, n) in enumerate(rows) if n > 0]
        lines.append(f"Iq 0 qin {pwl(charge_spans(light, 10e-9))}")
    else:
        # Left depleted, the photodiode gives fd nothing while TX is high. Emptied before each
        # flush, it put fd's fitted capacitance 5 % low at tt, so the restore stays off here.
        lines.append("Vrestore restore 0 0")
        taken = [(at_cycles(r, CHARGE_TAKEN[0]), at_cycles(r, CHARGE_TAKEN[1]), n * m.Q_E)
                 for r, (_, n) in enumerate(rows[:-1]) if n > 0]
        step = at_cycles(len(rows) - 1, STEP_AT)
        spans = charge_spans(taken, 10e-9) + charge_spans([(step, step + STEP_TIME, rows[-1][1] * m.Q_E)], 5e-9)
        lines.append(f"Iref xcol.xcore.fd 0 {pwl(spans)}")
    lines.append(f".csparam t_stop = {row_start(len(rows)):.9g}")
    return "\n".join(lines) + "\n"


def row_header():
    """model_row.svh for the model's testbench: the same row table as SystemVerilog."""
    bits = []
    for phase in ("rs", "rst_n", "tx", "az", "shr", "shs"):
        spans = " || ".join(f"(cycle >= {a} && cycle < {b})" for a, b in ROW_PHASES[phase])
        bits.append(f"      {spans}")
    return ("// written by benches/model.py from its row table\n"
            f"localparam int RowCycles = {ROW_CYCLES};\n"
            f"localparam int DcgAt = {DCG_AT};\n"
            f"localparam int HeldAt = {HELD_AT};\n\n"
            "// {rs, rst_n, tx, az, shr, shs} in each cycle of the row\n"
            "function automatic logic [5:0] row_phases(input int cycle);\n"
            "  return {\n" + ",\n".join(bits) + "\n  };\nendfunction\n")


def write_stimulus(run):
    with open(os.path.join(run, "charge_stimulus.spice"), "w") as f:
        f.write(stimulus(CHARGE_ROWS, "fd"))
    with open(os.path.join(run, "read_stimulus.spice"), "w") as f:
        f.write(stimulus(READ_ROWS, "pd"))
    with open(os.path.join(run, "model_row.svh"), "w") as f:
        f.write(row_header())


# ---------------------------------------------------------------- fits

def row_modes(w, t, rows):
    at = [at_cycles(r, SHR_AT) for r in range(len(rows))]
    return m.modes_from_level(m.row_samples(t, w["v(xcol.dcg)"], at), m.row_samples(t, w["v(vdda)"], at))


def fit_charge(run):
    """fd's reset levels and capacitances, the CDS stage's gain, settling and output level."""
    w = m.load_wrdata(os.path.join(run, "charge_wave.txt"))
    t = w["time"]
    rows = range(len(CHARGE_ROWS))
    packets = [n for _, n in CHARGE_ROWS]
    fd = w["v(xcol.xcore.fd)"]
    col = w["v(xcol.col)"]
    fd_shr = m.row_samples(t, fd, [at_cycles(r, SHR_AT) for r in rows])
    fd_shs = m.row_samples(t, fd, [at_cycles(r, SHS_AT) for r in rows])
    col_shr = m.row_samples(t, col, [at_cycles(r, SHR_AT) for r in rows])
    col_shs = m.row_samples(t, col, [at_cycles(r, SHS_AT) for r in rows])
    outr = m.row_samples(t, w["v(outr)"], [at_cycles(r, HELD_AT) for r in rows])
    outs = m.row_samples(t, w["v(outs)"], [at_cycles(r, HELD_AT) for r in rows])
    modes = row_modes(w, t, CHARGE_ROWS)
    if modes != [mode for mode, _ in CHARGE_ROWS]:
        raise m.MeasureError(f"charge deck: the DCG row line gave modes {modes}")

    # The step row's charge arrives after TX has fallen, so it is left out of fd's capacitance.
    transfer = slice(0, len(CHARGE_ROWS) - 1)
    cfd = fit.fd_capacitances(modes[transfer], packets[transfer], fd_shr[transfer], fd_shs[transfer])
    reset = fit.dark_levels(modes[transfer], packets[transfer], fd_shr[transfer])
    vcm = fit.dark_levels(modes[transfer], packets[transfer], outr[transfer])["hcg"]
    gain = fit.cds_gain(col_shr - col_shs, outs - outr)
    step = len(CHARGE_ROWS) - 1
    t_step = at_cycles(step, STEP_AT)
    t_end = at_cycles(step, SHS_AT) - BEFORE_EDGE
    tau = fit.time_constant(t, w["v(outs)"], t_step, t_end)
    slew = fit.slew_rate(t, w["v(outs)"], t_step, t_end)
    spans = {}
    for r in rows:
        say(f"charge row {r} {modes[r]} {packets[r]:6d} e-: fd {fd_shr[r]:.6f} -> "
            f"{fd_shs[r]:.6f} V, COL {col_shr[r]:.6f} -> {col_shs[r]:.6f} V, "
            f"OUTR {outr[r]:.6f} V, OUTS {outs[r]:.6f} V")
        if r < step and packets[r] > 0:
            spans[modes[r]] = (fd_shs[r], fd_shr[r])
    return {"cfd": cfd, "reset": reset, "vcm": vcm, "gain": gain, "tau": tau, "slew": slew,
            "spans": spans}


def mode_sweep(run, deck, name, mode):
    """A sweep file of one mode, refused when its DCG row line ran in another mode."""
    w = m.load_wrdata(os.path.join(run, name))
    got = set(m.modes_from_level(w["v(xcol.dcg)"], w["v(vdda)"]))
    if got != {mode}:
        raise m.MeasureError(f"{deck}: the {mode} sweep ran with the DCG row line in {got}")
    return w


def fit_follower(run, fd_reset):
    """The source follower's transfer over fd, its level and slope at fd's HCG reset level, fd's
    lowest level at 1 V of DCG overdrive in LCG, fd's capacitance with the transfer gate off at
    one level, and the amplifier replica's saturated range and settled output over its target."""
    out = {}
    for mode in ("hcg", "lcg"):
        out[f"sweep_{mode}"] = mode_sweep(run, "fd_sf", f"fd_sf_{mode}.txt", mode)
        a = m.load_wrdata(os.path.join(run, f"fd_ac_{mode}.txt"))
        out[f"cfd_ac_{mode}"] = m.capacitance_from_voltage(a["frequency"], a["frequency"],
                                                           a["fd_im"], F_AC)
    h = out["sweep_hcg"]
    out["col_table"] = fit.resampled(h["v(xcol.xcore.fd)"], h["v(xcol.col)"], FD_GRID)
    out["sf_col"], out["sf_gain"] = fit.follower(h["v(xcol.xcore.fd)"], h["v(xcol.col)"], fd_reset)
    lo = out["sweep_lcg"]
    overdrive = lo["v-sweep"] - lo["v(xcol.dcg)"] - lo["@n.xrepdcg.nsg13_hv_pmos[vth]"]
    out["fd_min_lcg"] = fit.level_where(lo["v-sweep"], overdrive, OVERDRIVE_MIN)

    r = m.load_wrdata(os.path.join(run, "ota_range.txt"))
    margin = np.min([np.abs(r[f"@n.xrepota.{d}.nsg13_hv_{kind}[vds]"])
                     - np.abs(r[f"@n.xrepota.{d}.nsg13_hv_{kind}[vdss]"])
                     for d, kind in OTA_DEVICES.items()], axis=0)
    out["vcm_replica"] = float(np.mean(r["v(repvcm)"]))
    out["vo_low"], out["vo_high"] = fit.saturated_range(r["v(repout)"], margin, out["vcm_replica"])
    out["replica"] = r
    return out


def fit_capacitance(run, charge):
    """fd's capacitance against fd in each mode on FD_GRID, from the ramps with the transfer gate
    off, scaled so that each mode's charge deck transfer reads its own capacitance."""
    out = {}
    for mode in ("hcg", "lcg"):
        w = mode_sweep(run, "fd_cap", f"fd_cap_{mode}.txt", mode)
        caps = fit.ramp_capacitance(w["time"], w["v(xcol.xcore.fd)"], w["i(vfd)"], FD_GRID)
        low, high = charge["spans"][mode]
        scale = charge["cfd"][mode] / fit.mean_capacitance(FD_GRID, caps, low, high)
        out[mode] = caps * scale
        out[f"scale_{mode}"] = scale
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
    """The read deck's rows: electrons moved, the column line at SHR and SHS, and OUTS - OUTR."""
    w = m.load_wrdata(os.path.join(run, "read_wave.txt"))
    t = w["time"]
    rows = range(len(READ_ROWS))
    modes = row_modes(w, t, READ_ROWS)
    if modes != [mode for mode, _ in READ_ROWS]:
        raise m.MeasureError(f"read deck: the DCG row line gave modes {modes}")
    moved = m.electrons_moved(t, w["v(xpd.ne)"], w["v(xpd.gathered)"],
                              [at_cycles(r, EXPOSED) for r in rows],
                              [at_cycles(r, BEFORE_TX) for r in rows],
                              [at_cycles(r, AFTER_TX) for r in rows])
    rst = m.row_samples(t, w["v(xcol.col)"], [at_cycles(r, SHR_AT) for r in rows])
    sig = m.row_samples(t, w["v(xcol.col)"], [at_cycles(r, SHS_AT) for r in rows])
    cds = (m.row_samples(t, w["v(outs)"], [at_cycles(r, HELD_AT) for r in rows])
           - m.row_samples(t, w["v(outr)"], [at_cycles(r, HELD_AT) for r in rows]))
    for r in rows:
        say(f"read row {r} {READ_ROWS[r][1]:5d} e- set, {moved[r]:9.2f} e- moved: "
            f"V_SHR {rst[r]:.6f} V, V_SHS {sig[r]:.6f} V, OUTS - OUTR {cds[r]:.6f} V")
    return {"moved": moved, "rst": rst, "sig": sig, "cds": cds}


def order_gains(moved, fall):
    """Gain in uV/e- of each read order: the slope of the fall against the electrons moved."""
    gains = {}
    for order, ks in ORDERS.items():
        ks = list(ks)
        gains[order] = m.conversion_gain(np.asarray(moved)[ks], np.asarray(fall)[ks], np.zeros(len(ks)))
    return gains


# ---------------------------------------------------------------- the model in Icarus

def model_parameters(charge, noise, temp_c, tables):
    return {
        "VRST": 2.5,
        "FD_RESET_HCG": charge["reset"]["hcg"],
        "FD_RESET_LCG": charge["reset"]["lcg"],
        "PD_FULL": PD_FULL,
        "VCM": charge["vcm"],
        "CDS_GAIN": charge["gain"],
        "TAU": charge["tau"],
        "SLEW": charge["slew"],
        "NOISE_HCG": noise["hcg"][0],
        "NOISE_LCG": noise["lcg"][0],
        "TEMPERATURE": temp_c + 273.15,
        "TABLES": tables,
    }


def write_tables(path, col, caps, output):
    """The model's table file: fd, column line and capacitance in each mode, then the output."""
    target, vo = output
    with open(path, "w") as f:
        f.write(f"{len(FD_GRID)} {len(target)}\n")
        for v, c, ch, cl in zip(FD_GRID, col, caps["hcg"], caps["lcg"]):
            f.write(f"{v:.6f} {c:.9f} {ch:.6e} {cl:.6e}\n")
        for a, b in zip(target, vo):
            f.write(f"{a:.9f} {b:.9f}\n")


def sweep_top(caps, col, reset, vcm, vo_high, cds_gain):
    """1.5 times the electrons that bring the output to the replica's saturated top, at most the
    photodiode's capacity."""
    reach = fit.electrons_to_output(FD_GRID, caps, col, reset, vo_high - vcm, cds_gain)
    return min(PD_FULL, 1.5 * reach)


def column_sweep():
    """The packets of the column bench's LCG sweep, from its row list."""
    _, plan = read_plan()
    return [plan[k][1] for k in column_post.lcg_sweep(plan)]


def model_reads(read_moved, tops):
    """Rows for the model's testbench: (mode, packet, what, level). The transistor read's rows,
    known packets, the column bench's LCG sweep, dark reads, and seeded Poisson packets at each
    photon-transfer level."""
    rng = np.random.default_rng(SEED)
    rows = []
    for _ in range(READ_REPEATS):
        rows += [(1 if mode == "hcg" else 0, max(0.0, float(n)), "read", float(r))
                 for r, ((mode, _), n) in enumerate(zip(READ_ROWS, read_moved))]
    for mode, name in ((1, "hcg"), (0, "lcg")):
        packets = np.unique(np.round(np.linspace(0, tops[name], TRANSFER_POINTS)))
        rows += [(mode, float(n), "transfer", float(n)) for n in packets for _ in range(READS_PER_PACKET)]
        rows += [(mode, 0.0, "dark", 0.0)] * DARK_READS
        for level in np.geomspace(tops[name] / 1500, tops[name] / 1.5 * 1.3, PTC_POINTS):
            rows += [(mode, float(n), "ptc", float(level)) for n in rng.poisson(level, PTC_READS)]
    rows += [(0, float(n), "column", float(n)) for n in column_sweep() for _ in range(READS_PER_PACKET)]
    return rows


def run_model(run, parameters, rows):
    with open(os.path.join(run, "model_parameters.svh"), "w") as f:
        f.write(",\n".join(f'    .{k}("{v}")' if isinstance(v, str) else f"    .{k}({v:.9g})"
                           for k, v in parameters.items()) + f",\n    .SEED({SEED})\n")
    with open(os.path.join(run, "model_reads.txt"), "w") as f:
        f.writelines(f"{mode} {packet:.3f}\n" for mode, packet, _, _ in rows)
    image = os.path.join(run, "model_tb.vvp")
    for command in (["iverilog", "-g2012", "-Wall", "-I", run, "-o", image,
                     MODEL_SOURCE,
                     os.path.join(ROOT, "benches", "model", "model_tb.sv")],
                    ["vvp", "-n", image, "+reads=model_reads.txt", "+out=model_rows.txt"]):
        done = subprocess.run(command, cwd=run, capture_output=True, text=True, timeout=900)
        with open(os.path.join(run, "model_icarus.log"), "a") as f:
            f.write(" ".join(command) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise SimulationError(f"{command[0]} exit {done.returncode}: {done.stderr[-400:]}")
    return fit.read_model_rows(os.path.join(run, "model_rows.txt"), len(rows))


def model_figures(run, rows, outr, outs, cds_gain):
    """The model's own reads: its HCG gain in each read order, transfer curves, linear ranges,
    read noise and photon-transfer curve; writes model_transfer.csv and model_ptc.csv."""
    mode = np.array([r[0] for r in rows])
    what = np.array([r[2] for r in rows])
    level = np.array([r[3] for r in rows])
    packet = np.array([r[1] for r in rows])
    cds = outs - outr
    figs = {}

    sel = what == "read"
    gains = {}
    for order, ks in ORDERS.items():
        mine = sel & np.isin(level, ks)
        gains[order] = m.conversion_gain(packet[mine], cds[mine], np.zeros(np.count_nonzero(mine))) / cds_gain
    figs["read"] = gains

    transfer_rows, ptc_rows = [], []
    for k, name in ((1, "hcg"), (0, "lcg")):
        sel = (mode == k) & (what == "transfer")
        packets, means, _, counts = fit.level_statistics(packet[sel], cds[sel])
        transfer_rows += [(name, int(n), v, c) for n, v, c in zip(packets, means, counts)]
        linear, at_top = m.linear_range(packets, means)
        low = packets <= linear / 2
        out_gain = m.conversion_gain(packets[low], means[low], np.zeros(np.count_nonzero(low))) * 1e-6
        dark = cds[(mode == k) & (what == "dark")]
        figs[name] = {"linear": linear, "at_top": at_top, "out_gain": out_gain,
                      "e_rms": fit.read_noise_e(dark, out_gain)}

        sel = (mode == k) & (what == "ptc")
        levels, means, variances, counts = fit.level_statistics(level[sel], cds[sel])
        drawn = np.array([packet[sel][level[sel] == lv].mean() for lv in levels])
        ptc_rows += [(name, lv, d, mv, vv, c) for lv, d, mv, vv, c in
                     zip(levels, drawn, means, variances, counts)]
        fitted = levels <= PTC_LINEAR_SHARE * linear
        figs[name]["ptc_gain"], figs[name]["ptc_intercept"] = \
            fit.photon_transfer_gain(means[fitted], variances[fitted])

    sel = what == "column"
    packets, means, _, _ = fit.level_statistics(packet[sel], cds[sel])
    figs["column"] = {"range": m.linear_range(packets, means), "inl": float(m.inl(packets, means)[-1])}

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
    write_stimulus(run)
    for deck in DECKS:
        say(f"model: {deck}")
        simulate(run, deck)

    charge = fit_charge(run)
    follower = fit_follower(run, charge["reset"]["hcg"])
    caps = fit_capacitance(run, charge)
    noise = fit_noise(run)
    replica = follower["replica"]
    output = fit.output_curve(replica["v(repout)"], REPLICA_LOOP * (replica["v(repout)"] - replica["v-sweep"]),
                              charge["vcm"], charge["gain"])
    write_tables(os.path.join(run, "model_tables.txt"), follower["col_table"], caps, output)
    parameters = model_parameters(charge, noise, temp_c, "model_tables.txt")
    with open(os.path.join(run, "model_parameters.csv"), "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["name", "value"])
        out.writerows((k, v if isinstance(v, str) else f"{v:.9g}") for k, v in parameters.items())

    # the fitted product over the HCG 5 ke- read
    col = follower["col_table"]
    reset_hcg = charge["reset"]["hcg"]
    after = fit.level_after(FD_GRID, caps["hcg"], reset_hcg, max(n for _, n in READ_ROWS))
    chord = (np.interp(reset_hcg, FD_GRID, col) - np.interp(after, FD_GRID, col)) / (reset_hcg - after)
    fitted = {mode: m.Q_E * chord / charge["cfd"][mode] * 1e6 for mode in ("hcg", "lcg")}
    full_well = fit.charge_between(FD_GRID, caps["lcg"], follower["fd_min_lcg"], charge["reset"]["lcg"]) / m.Q_E
    output_well = {mode: fit.electrons_to_output(FD_GRID, caps[mode], col, charge["reset"][mode],
                                                 follower["vo_high"] - charge["vcm"], charge["gain"])
                   for mode in ("hcg", "lcg")}

    read = transistor_read(run)
    transistor = order_gains(read["moved"], read["rst"] - read["sig"])
    transistor_out = order_gains(read["moved"], read["cds"])

    tops = {mode: sweep_top(caps[mode], col, charge["reset"][mode], charge["vcm"], follower["vo_high"],
                            charge["gain"]) for mode in ("hcg", "lcg")}
    rows = model_reads(read["moved"], tops)
    _, _, outr, outs = run_model(run, parameters, rows)
    model = model_figures(run, rows, outr, outs, charge["gain"])
    hcg, lcg = model["hcg"], model["lcg"]
    errors = {order: (model["read"][order] / transistor[order] - 1) * 100 for order in ORDERS}
    for order in ORDERS:
        say(f"HCG read, {order.replace('_', ' ')}: model {model['read'][order]:.4f} uV/e-, "
            f"transistors {transistor[order]:.4f} uV/e-, {errors[order]:+.3f} %")
    if lcg["at_top"]:
        say("lcg_linear_range_ke: the model's sweep never left 2 % INL, so the range is its top or more")
    stated_well = min(full_well, output_well["lcg"])
    say("dr_db: the stated LCG full well (1 V of DCG overdrive, or the OTA replica's saturated top "
        "if lower) over the HCG read noise; dr_linear_db: the LCG linear range within 2 % INL over it")

    figures = [
        ("hcg_cg_error_pct", max(abs(e) for e in errors.values()), ".4f"),
        ("hcg_cg_dark_first_error_pct", errors["dark_first"], ".4f"),
        ("hcg_cg_lit_first_error_pct", errors["lit_first"], ".4f"),
        ("hcg_uv_per_e", min(model["read"].values()), ".4f"),
        ("hcg_dark_first_uv_per_e", model["read"]["dark_first"], ".4f"),
        ("hcg_lit_first_uv_per_e", model["read"]["lit_first"], ".4f"),
        ("transistor_hcg_dark_first_uv_per_e", transistor["dark_first"], ".4f"),
        ("transistor_hcg_lit_first_uv_per_e", transistor["lit_first"], ".4f"),
        ("transistor_hcg_out_dark_first_uv_per_e", transistor_out["dark_first"], ".4f"),
        ("transistor_hcg_out_lit_first_uv_per_e", transistor_out["lit_first"], ".4f"),
        ("transistor_moved_5ke_e", float(read["moved"][ORDERS["dark_first"][1]]), ".2f"),
        ("fitted_hcg_uv_per_e", fitted["hcg"], ".4f"),
        ("fitted_lcg_uv_per_e", fitted["lcg"], ".4f"),
        ("hcg_out_uv_per_e", hcg["out_gain"] * 1e6, ".4f"),
        ("lcg_out_uv_per_e", lcg["out_gain"] * 1e6, ".4f"),
        ("gain_ratio", hcg["out_gain"] / lcg["out_gain"], ".4f"),
        ("hcg_ptc_uv_per_e", hcg["ptc_gain"] * 1e6, ".4f"),
        ("lcg_ptc_uv_per_e", lcg["ptc_gain"] * 1e6, ".4f"),
        ("hcg_e_rms", hcg["e_rms"], ".4f"),
        ("lcg_e_rms", lcg["e_rms"], ".4f"),
        ("lcg_linear_range_ke", lcg["linear"] / 1e3, ".2f"),
        ("lcg_linear_range_at_sweep_top", int(lcg["at_top"]), "d"),
        ("hcg_linear_range_ke", hcg["linear"] / 1e3, ".2f"),
        ("lcg_range_column_sweep_ke", model["column"]["range"][0] / 1e3, ".2f"),
        ("lcg_range_column_sweep_at_top", int(model["column"]["range"][1]), "d"),
        ("lcg_inl_column_top_pct", model["column"]["inl"] * 100, ".3f"),
        ("lcg_full_well_overdrive_ke", full_well / 1e3, ".2f"),
        ("lcg_full_well_output_ke", output_well["lcg"] / 1e3, ".2f"),
        ("hcg_full_well_output_ke", output_well["hcg"] / 1e3, ".2f"),
        ("dr_db", fit.dynamic_range_db(stated_well, hcg["e_rms"]), ".3f"),
        ("dr_linear_db", fit.dynamic_range_db(lcg["linear"], hcg["e_rms"]), ".3f"),
        ("cfd_hcg_ff", charge["cfd"]["hcg"] * 1e15, ".4f"),
        ("cfd_lcg_ff", charge["cfd"]["lcg"] * 1e15, ".4f"),
        ("cfd_tx_off_hcg_ff", follower["cfd_ac_hcg"] * 1e15, ".4f"),
        ("cfd_tx_off_lcg_ff", follower["cfd_ac_lcg"] * 1e15, ".4f"),
        ("cfd_table_scale_hcg", caps["scale_hcg"], ".5f"),
        ("cfd_table_scale_lcg", caps["scale_lcg"], ".5f"),
        ("fd_reset_hcg_v", charge["reset"]["hcg"], ".4f"),
        ("fd_reset_lcg_v", charge["reset"]["lcg"], ".4f"),
        ("fd_overdrive_lcg_v", follower["fd_min_lcg"], ".4f"),
        ("sf_gain", follower["sf_gain"], ".5f"),
        ("sf_chord_gain", chord, ".5f"),
        ("col_reset_v", follower["sf_col"], ".4f"),
        ("cds_gain", charge["gain"], ".5f"),
        ("tau_ns", charge["tau"] * 1e9, ".3f"),
        ("slew_v_per_us", charge["slew"] * 1e-6, ".4f"),
        ("vo_low_v", follower["vo_low"], ".4f"),
        ("vo_high_v", follower["vo_high"], ".4f"),
        ("noise_hcg_uv", noise["hcg"][0] * 1e6, ".3f"),
        ("noise_lcg_uv", noise["lcg"][0] * 1e6, ".3f"),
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
