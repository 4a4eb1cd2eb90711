#!/usr/bin/env python3
"""The sequencer's logic bench: the model bench and the reset test, on the RTL and the gates."""
import argparse
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "post"))
import logic                                          # noqa: E402

CELL = "powdcg_seq_cells"
INPUTS = ["clk", "reset_n", "mode"]
OUTPUTS = ["rs", "rst_n", "dcg", "tx", "az", "shr", "shs", "valid", "held_mode"]
MODEL_BENCH = os.path.join(HERE, "seq", "tb_seq_model.sv")
RESET_BENCH = os.path.join(HERE, "seq", "tb_seq_reset.sv")
RTL = os.path.join(ROOT, "rtl", "powdcg_seq.sv")
TIMEOUT_S = 600


def kit_files():
    stdcell = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell")
    files = {"spice": os.path.join(stdcell, "spice", "sg13g2_stdcell.spice"),
             "cells": os.path.join(stdcell, "verilog", "sg13g2_stdcell.v"),
             "primitives": os.path.join(stdcell, "verilog", "sg13g2_udp.v")}
    for path in files.values():
        if not os.path.isfile(path):
            raise logic.LogicError(f"{path}: the kit's file is missing")
    return files


def write_gates(netlist, out):
    """The listed SPICE netlist as a Verilog netlist of kit cells; returns its path."""
    kit = kit_files()
    subckts = logic.subcircuits(logic.read_spice(netlist))
    if CELL not in subckts:
        raise logic.LogicError(f"{netlist}: no .subckt {CELL} (found {sorted(subckts)})")
    with open(kit["spice"]) as spice, open(kit["cells"]) as verilog:
        orders = logic.kit_pin_orders(spice.read())
        directions = logic.kit_pin_directions(verilog.read())
    text, inputs, outputs = logic.gate_netlist(CELL, *subckts[CELL], orders, directions)
    if sorted(inputs) != sorted(INPUTS) or sorted(outputs) != sorted(OUTPUTS):
        raise logic.LogicError(f"{CELL} has inputs {inputs} and outputs {outputs}, not the "
                               f"sequencer's {INPUTS} and {OUTPUTS}")
    path = os.path.join(out, f"{CELL}.v")
    with open(path, "w") as gates:
        gates.write(f"// written by benches/seq.py from {netlist}\n`timescale 1ns / 1ps\n")
        gates.write(text)
    return path


def designs(gates):
    kit = kit_files()
    return {"rtl": ("powdcg_seq", [RTL]),
            "gates": (CELL, [gates, kit["cells"], kit["primitives"]])}


def run(command, log):
    """Runs a tool, keeps its output in log, and returns it; LogicError when it fails."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise logic.LogicError(f"{command[0]} did not run: {exc}") from exc
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise logic.LogicError(f"{command[0]} failed ({done.returncode}); see {log}")
    return done.stdout


def simulate(name, top, sources, bench, out, plusargs=()):
    """Compiles a bench around one design in Icarus and returns what it printed."""
    image = os.path.join(out, f"{name}.vvp")
    # The kit's Verilog has specify paths that Icarus cannot build, so we simulate without them.
    run(["iverilog", "-g2012", "-gno-specify", f"-DDUT={top}", "-o", image, *sources, bench],
        os.path.join(out, f"{name}.compile.log"))
    return run(["vvp", "-n", image, *plusargs], os.path.join(out, f"{name}.log"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default=os.path.join(ROOT, "rtl", "powdcg_model.sv"))
    args = parser.parse_args()
    out = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise logic.LogicError("SIGNOFF_NETLIST is not set: no netlist to read")
    if not os.path.isfile(args.model):
        raise logic.LogicError(f"{args.model}: the column's model is missing")

    gates = write_gates(netlist, out)
    failures = {}
    unknowns = {}
    for name, (top, sources) in designs(gates).items():
        log = simulate(f"model_{name}", top, [*sources, args.model], MODEL_BENCH, out)
        tally = logic.read_tally(log, ("checks", "failures"))
        failures[name] = tally["failures"]
        sys.stderr.write(f"{name}: {tally['checks']} checks, {tally['failures']} failures\n")

        log = simulate(f"reset_{name}", top, sources, RESET_BENCH, out)
        tally = logic.read_tally(log, ("edges", "unknowns"))
        unknowns[name] = tally["unknowns"]
        sys.stderr.write(f"{name}: {tally['edges']} clock edges after the release, "
                         f"{tally['unknowns']} unknown outputs\n")

    print(f"failures = {sum(failures.values())}")
    print(f"reset_unknowns = {sum(unknowns.values())}")
    for name in failures:
        print(f"failures_{name} = {failures[name]}")
        print(f"reset_unknowns_{name} = {unknowns[name]}")


if __name__ == "__main__":
    try:
        main()
    except logic.LogicError as exc:
        sys.stderr.write(f"seq: {exc}\n")
        sys.exit(1)
