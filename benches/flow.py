#!/usr/bin/env python3
"""The sequencer's gates through the kit's stock OpenROAD flow: routing, slack, equivalence."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "post"))
sys.path.insert(0, HERE)
import logic                                          # noqa: E402
import seq                                            # noqa: E402

FLOW = os.path.join(HERE, "flow")
DESIGN = "powdcg_seq_cells"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TIMEOUT_S = 1800


def run(command, log, env=None):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, env=env)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise logic.LogicError(f"{command[0]} did not run: {exc}") from exc
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise logic.LogicError(f"{command[0]} failed ({done.returncode}); see {log}")
    return done.stdout + done.stderr


def proof_script(lib, gold, gate):
    """yosys: the routed netlist against the given one, flip-flops paired by name."""
    steps = []
    for name, netlist in (("gold", gold), ("gate", gate)):
        steps += [f"read_liberty -ignore_miss_func {lib}", f"read_verilog {netlist}",
                  f"hierarchy -top {DESIGN}", "flatten", "opt_clean", f"rename {DESIGN} {name}",
                  f"design -stash {name}"]
    steps += ["design -copy-from gold -as gold gold", "design -copy-from gate -as gate gate",
              "equiv_make gold gate equiv", "hierarchy -top equiv", "async2sync",
              "equiv_simple -seq 5", "equiv_induct -seq 5", "equiv_status -assert"]
    return "; ".join(steps)


def main():
    out = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    flow_home = os.environ.get("FLOW_HOME")
    if not netlist:
        raise logic.LogicError("SIGNOFF_NETLIST is not set: no netlist to read")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise logic.LogicError(f"FLOW_HOME ({flow_home}) holds no OpenROAD flow")
    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")

    gates = seq.write_gates(netlist, out)
    work = os.path.join(out, "orfs")
    env = dict(os.environ, SEQ_GATES=gates, SEQ_FLOW=FLOW)
    report = os.path.join(work, "logs", "ihp-sg13g2", DESIGN, "base", "6_report.log")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={work}", report],
        os.path.join(out, "flow.log"), env)

    results = os.path.join(work, "results", "ihp-sg13g2", DESIGN, "base")
    routed = os.path.join(results, "6_final.v")
    with open(os.path.join(work, "logs", "ihp-sg13g2", DESIGN, "base", "5_2_route.json")) as metrics:
        violations = logic.read_route_violations(metrics.read())

    with open(gates) as netlist_file:
        gate_text = netlist_file.read()
    slacks = {}
    for corner, lib in CORNERS.items():
        corner_env = dict(os.environ, SEQ_LIB=os.path.join(platform, "lib", lib), SEQ_ROUTED=routed,
                          SEQ_SPEF=os.path.join(results, "6_final.spef"),
                          SEQ_SDC=os.path.join(FLOW, "seq.sdc"))
        text = run(["sta", "-no_init", "-exit", os.path.join(FLOW, "sta.tcl")],
                   os.path.join(out, f"sta_{corner}.log"), corner_env)
        logic.read_check_setup(text)
        slacks[corner] = logic.read_worst_slacks(text)
        start, end, slack = logic.read_worst_hold_path(text)
        sys.stderr.write(f"{corner}: worst hold path from {start} ({logic.held_net(gate_text, start)}) "
                         f"to {end} ({logic.held_net(gate_text, end)}), slack {slack:.4f} ns\n")

    typical = os.path.join(platform, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    run(["yosys", "-q", "-p", proof_script(typical, gates, routed)], os.path.join(out, "equiv.log"))
    sys.stderr.write(f"routed netlist {routed} proved equal to {gates}\n")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {min(slacks[corner].values()):.4f}")
        print(f"setup_slack_{corner}_ns = {slacks[corner]['max']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['min']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (logic.LogicError, OSError) as exc:
        sys.stderr.write(f"flow: {exc}\n")
        sys.exit(1)
