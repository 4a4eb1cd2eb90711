"""The logic bench's netlist conversion, its log reading and its reset test."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import logic

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seq                                            # noqa: E402

KIT_SPICE = """\
* two cells in the kit's pin order
.subckt sg13g2_inv_1 Y A VDD VSS
MN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

KIT_VERILOG = """\
module sg13g2_inv_1 (Y, A);
  output Y;
  input A;
  not (Y, A);
endmodule
// a flip-flop
module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
  output Q;
  input CLK, D, RESET_B;
endmodule
"""

# a divider by two with an inverted output, clk and reset_n in, q and q_n out
NETLIST = """\
* divider
.subckt divider VDDD VSS {ports}
X1 d q VDDD VSS sg13g2_inv_1
X2 q clk d reset_n VDDD VSS sg13g2_dfrbpq_1
X3 q_n q
+ VDDD VSS sg13g2_inv_1
.ends
"""


def convert(ports="clk reset_n q q_n", netlist=NETLIST):
    body = logic.subcircuits(logic.spice_lines(netlist.format(ports=ports)))
    orders = logic.kit_pin_orders(KIT_SPICE)
    directions = logic.kit_pin_directions(KIT_VERILOG)
    return logic.gate_netlist("divider", *body["divider"], orders, directions)


# ---- the kit's views ----

def test_kit_pin_orders():
    assert logic.kit_pin_orders(KIT_SPICE) == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
                                               "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B",
                                                                   "VDD", "VSS"]}


def test_kit_pin_orders_refuses_a_text_without_cells():
    with pytest.raises(logic.LogicError):
        logic.kit_pin_orders("* nothing here\nR1 a b 1k\n")


def test_kit_pin_directions():
    assert logic.kit_pin_directions(KIT_VERILOG) == {
        "sg13g2_inv_1": {"Y": "output", "A": "input"},
        "sg13g2_dfrbpq_1": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"}}


def test_kit_pin_directions_refuses_an_undeclared_pin():
    with pytest.raises(logic.LogicError):
        logic.kit_pin_directions("module cut (Y, A);\n  output Y;\nendmodule\n")


def test_the_kits_own_views_agree():
    """Every cell of the kit's SPICE has a Verilog module with the same signal pins."""
    kit = seq.kit_files()
    orders = logic.kit_pin_orders(pathlib.Path(kit["spice"]).read_text())
    directions = logic.kit_pin_directions(pathlib.Path(kit["cells"]).read_text())
    assert directions["sg13g2_dfrbpq_1"] == {"Q": "output", "CLK": "input", "D": "input",
                                             "RESET_B": "input"}
    for cell in ("sg13g2_dfrbpq_1", "sg13g2_a21oi_1", "sg13g2_tiehi", "sg13g2_inv_1"):
        signals = [pin for pin in orders[cell] if pin not in ("VDD", "VSS")]
        assert sorted(signals) == sorted(directions[cell]), cell


# ---- SPICE to gates ----

def test_gate_netlist_known_answer():
    text, inputs, outputs = convert()
    assert inputs == ["clk", "reset_n"] and outputs == ["q", "q_n"]
    assert "module divider (clk, reset_n, q, q_n);" in text
    assert "  wire d;" in text
    assert "  sg13g2_inv_1 X1 (.Y(d), .A(q));" in text
    assert "  sg13g2_dfrbpq_1 X2 (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_n));" in text
    assert "  sg13g2_inv_1 X3 (.Y(q_n), .A(q));" in text


def test_gate_netlist_directions_do_not_follow_the_port_order():
    """Outputs first or inputs first, each port gets the direction of what drives it."""
    _, inputs, outputs = convert("q_n q reset_n clk")
    assert inputs == ["reset_n", "clk"] and outputs == ["q_n", "q"]


def test_gate_netlist_simulates_as_a_divider(tmp_path):
    """The converted netlist in Icarus with the kit's cells: q toggles at every edge after reset."""
    text, _, _ = logic.gate_netlist(
        "divider", *logic.subcircuits(logic.spice_lines(NETLIST.format(ports="clk reset_n q q_n")))
        ["divider"], logic.kit_pin_orders(pathlib.Path(seq.kit_files()["spice"]).read_text()),
        logic.kit_pin_directions(pathlib.Path(seq.kit_files()["cells"]).read_text()))
    (tmp_path / "divider.v").write_text("`timescale 1ns / 1ps\n" + text)
    (tmp_path / "tb.v").write_text("""`timescale 1ns / 1ps
module tb;
  reg clk = 0, reset_n = 0;
  wire q, q_n;
  divider dut (.clk(clk), .reset_n(reset_n), .q(q), .q_n(q_n));
  always #5 clk = ~clk;
  initial begin
    #12 reset_n = 1;
    repeat (4) begin @(posedge clk); #1 $display("q %b q_n %b", q, q_n); end
    $finish;
  end
endmodule
""")
    kit = seq.kit_files()
    out = seq.simulate("divider", "divider", [str(tmp_path / "divider.v"), kit["cells"],
                                              kit["primitives"]], str(tmp_path / "tb.v"),
                       str(tmp_path))
    levels = [line for line in out.splitlines() if line.startswith("q ")]
    assert levels == ["q 1 q_n 0", "q 0 q_n 1", "q 1 q_n 0", "q 0 q_n 1"], out


@pytest.mark.parametrize("slip, message", [
    ("X3 q_n q VDDD VSS sg13g2_nand9_1", "not a cell of the kit"),
    ("X3 q_n VDDD VSS sg13g2_inv_1", "nodes for the pins"),
    ("X3 q_n q VSS VSS sg13g2_inv_1", "not VDDD"),
    ("X3 d q VDDD VSS sg13g2_inv_1", "driven by"),
    ("X3 q_n stray VDDD VSS sg13g2_inv_1", "nothing drives"),
    ("R3 q_n q 1k", "not a cell instance"),
])
def test_gate_netlist_refuses_a_broken_netlist(slip, message):
    broken = NETLIST.replace("X3 q_n q\n+ VDDD VSS sg13g2_inv_1", slip)
    with pytest.raises(logic.LogicError, match=message):
        convert(netlist=broken)


def test_subcircuits_refuses_a_cut_netlist():
    cut = NETLIST.format(ports="clk reset_n q q_n").replace(".ends\n", "")
    with pytest.raises(logic.LogicError, match="no .ends"):
        logic.subcircuits(logic.spice_lines(cut))


def test_subcircuits_refuses_a_stray_ends():
    with pytest.raises(logic.LogicError, match="outside"):
        logic.subcircuits(logic.spice_lines("X1 a b inv\n.ends\n"))


def test_read_spice_follows_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "divider.spice").write_text(NETLIST.format(ports="clk reset_n q q_n"))
    (tmp_path / "top.spice").write_text('* the cells of a bench\n.include "cells/divider.spice"\n')
    lines = logic.read_spice(str(tmp_path / "top.spice"))
    assert lines[0] == ".subckt divider VDDD VSS clk reset_n q q_n" and lines[-1] == ".ends"
    assert "X3 q_n q VDDD VSS sg13g2_inv_1" in lines


def test_read_spice_refuses_a_missing_include(tmp_path):
    (tmp_path / "top.spice").write_text('.include "gone.spice"\n')
    with pytest.raises(logic.LogicError, match="cannot read"):
        logic.read_spice(str(tmp_path / "top.spice"))


# ---- the benches' tallies ----

def test_read_tally_known_answer():
    log = "reference HCG: offset 0.000120 V\ntally checks 12332 failures 3\nsome.sv:9: $finish\n"
    assert logic.read_tally(log, ("checks", "failures")) == {"checks": 12332, "failures": 3}


@pytest.mark.parametrize("log", [
    "FAIL at 100 ns: valid = 0, expected 1\n",                     # cut before its tally
    "tally checks 10 failures 0\ntally checks 10 failures 0\n",     # two tallies
    "tally failures 0 checks 10\n",                                 # fields swapped
    "tally checks 10 failures\n",                                   # cut short
    "tally checks 10 failures x\n",                                 # not a count
    "tally checks 10 failures -1\n",
])
def test_read_tally_refuses_a_broken_log(log):
    with pytest.raises(logic.LogicError):
        logic.read_tally(log, ("checks", "failures"))


# ---- the reset test on the synthesised sequencer ----

@pytest.fixture(scope="module")
def sequencer_gates(tmp_path_factory):
    """The sequencer's standard-cell SPICE, written by scripts/synth_seq.sh, as kit gates."""
    assert shutil.which("yosys") and shutil.which("iverilog") and shutil.which("vvp"), \
        "yosys and Icarus Verilog must be on PATH"
    done = subprocess.run(["bash", str(ROOT / "scripts" / "synth_seq.sh")],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    out = tmp_path_factory.mktemp("seq")
    netlist = out / "cells.spice"
    netlist.write_text(f'* the listed cell\n.include "{ROOT / "build" / "seq" / "powdcg_seq_cells.spice"}"\n')
    return seq.write_gates(str(netlist), str(out)), out


@pytest.mark.parametrize("design", ["rtl", "gates"])
def test_reset_test_finds_no_unknowns_after_the_reset(sequencer_gates, design):
    gates, out = sequencer_gates
    top, sources = seq.designs(gates)[design]
    log = seq.simulate(f"reset_{design}", top, sources, seq.RESET_BENCH, str(out))
    assert logic.read_tally(log, ("edges", "unknowns")) == {"edges": 800, "unknowns": 0}


@pytest.mark.parametrize("design", ["rtl", "gates"])
def test_reset_test_sees_unknowns_without_the_reset(sequencer_gates, design):
    """With RESET_N never low, every flip-flop stays x from power-up: the kit's flip-flop models
    and the RTL start unknown, and the reset test counts it."""
    gates, out = sequencer_gates
    top, sources = seq.designs(gates)[design]
    log = seq.simulate(f"no_reset_{design}", top, sources, seq.RESET_BENCH, str(out),
                       ["+no_reset"])
    tally = logic.read_tally(log, ("edges", "unknowns"))
    assert tally["edges"] == 800 and tally["unknowns"] > 0


def test_gates_keep_the_sequencers_pins(sequencer_gates):
    gates, _ = sequencer_gates
    text = pathlib.Path(gates).read_text()
    assert "module powdcg_seq_cells (clk, reset_n, mode, rs, rst_n, dcg, tx, az, shr, shs, valid, " \
           "held_mode);" in text
    assert text.count("sg13g2_dfrbpq_1 ") == 20


# ---- the flow's reports ----

def test_read_route_violations_known_answer():
    metrics = ('{"detailedroute__route__drc_errors__iter:0": 86, '
               '"detailedroute__route__drc_errors__iter:3": 0, "detailedroute__route__drc_errors": 4}')
    assert logic.read_route_violations(metrics) == 4


@pytest.mark.parametrize("metrics", [
    '{"detailedroute__route__drc_errors__iter:0": 86}',         # routing never finished
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 4',                   # cut short
    '[4]',
])
def test_read_route_violations_refuses_a_broken_report(metrics):
    with pytest.raises(logic.LogicError):
        logic.read_route_violations(metrics)


def test_read_worst_slacks_known_answer():
    text = "Warning: ...\nworst slack max 79.1567\nworst slack min 0.4800\n"
    assert logic.read_worst_slacks(text) == {"max": 79.1567, "min": 0.48}


def test_read_worst_slacks_in_either_order_and_sign():
    """Hold reported first and negative: each goes under its own name."""
    text = "worst slack min -0.0312\nworst slack max 12.5\n"
    assert logic.read_worst_slacks(text) == {"max": 12.5, "min": -0.0312}


@pytest.mark.parametrize("text", [
    "worst slack max 79.1567\n",                                    # hold missing
    "worst slack max 79.1567\nworst slack min 0.48\nworst slack min 0.40\n",
    "worst slack max INF\nworst slack min 0.48\n",                  # nothing timed
    "worst slack max 79.1567\nworst slack min n/a\n",
    "",
])
def test_read_worst_slacks_refuses_a_broken_report(text):
    with pytest.raises(logic.LogicError):
        logic.read_worst_slacks(text)


def test_read_check_setup_passes_a_clean_report():
    logic.read_check_setup("OpenSTA 3.1.0\ncheck_setup 1\nworst slack max 48.2\n")


@pytest.mark.parametrize("text, message", [
    ("Warning: There are 9 unconstrained endpoints.\n  az\ncheck_setup 0\n", "unconstrained"),
    ("Warning: There is 1 input port missing set_input_delay.\n  mode\ncheck_setup 0\n",
     "missing set_input_delay"),
    ("worst slack max 48.2\n", "0 check_setup lines"),                # never ran
    ("check_setup 1\ncheck_setup 1\n", "2 check_setup lines"),
    ("check_setup\n", "0 check_setup lines"),                        # cut short
])
def test_read_check_setup_refuses_warnings_and_broken_reports(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_check_setup(text)


def test_read_worst_hold_path_known_answer():
    text = "worst slack min 0.2184\nworst hold path X094/Q to X097/D slack 0.2184\n"
    assert logic.read_worst_hold_path(text) == ("X094/Q", "X097/D", 0.2184)


@pytest.mark.parametrize("text", [
    "worst slack min 0.2184\n",                                        # missing
    "worst hold path X094/Q to X097/D slack 0.2\nworst hold path X1/Q to X2/D slack 0.3\n",
    "worst hold path X094/Q to X097/D slack INF\n",
    "worst hold path X094/Q to X097/D slack\n",
])
def test_read_worst_hold_path_refuses_a_broken_report(text):
    with pytest.raises(logic.LogicError):
        logic.read_worst_hold_path(text)


def test_held_net_names_the_flip_flops_net():
    gates = ("  sg13g2_dfrbpq_1 X081 (.Q(held_mode), .CLK(clk), .D(n98), .RESET_B(run));\n"
             "  sg13g2_inv_1 X3 (.Y(q_n), .A(q));\n")
    assert logic.held_net(gates, "X081/D") == "held_mode"
    assert logic.held_net(gates, "X081/Q") == "held_mode"
    assert logic.held_net(gates, "hold12/A") == "hold12/A"             # added by the flow
    assert logic.held_net(gates, "valid") == "valid"                   # a port


# ---- the flow's timing script on the unplaced gates ----

SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "powdcg_seq_cells"
*DATE "0"
*VENDOR "none"
*PROGRAM "none"
*VERSION "0"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET clk 0.001
*CONN
*P clk I
*END
"""


def timing(gates, out, sdc):
    """benches/flow/sta.tcl at the fast corner on the gates, wired but not placed."""
    assert shutil.which("sta"), "OpenSTA must be on PATH"
    spef = out / "wires.spef"
    spef.write_text(SPEF)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    env = dict(os.environ, SEQ_ROUTED=str(gates), SEQ_SPEF=str(spef), SEQ_SDC=str(sdc),
               SEQ_LIB=os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib",
                                    "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "benches" / "flow" / "sta.tcl")],
                          capture_output=True, text=True, timeout=120, env=env)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def test_timing_script_passes_the_constraints(sequencer_gates):
    gates, out = sequencer_gates
    text = timing(gates, out, ROOT / "benches" / "flow" / "seq.sdc")
    logic.read_check_setup(text)
    start, end, _ = logic.read_worst_hold_path(text)
    assert start.startswith("X") and end.startswith("X")


def test_timing_script_fails_outputs_without_a_delay(sequencer_gates, tmp_path):
    """With the output delays left out of the constraints, check_setup finds the outputs
    unconstrained and the flow's reading of it fails."""
    gates, out = sequencer_gates
    lines = (ROOT / "benches" / "flow" / "seq.sdc").read_text().splitlines()
    cut = [line for line in lines if not line.startswith("set_output_delay")]
    assert len(cut) == len(lines) - 2
    sdc = tmp_path / "seq.sdc"
    sdc.write_text("\n".join(cut) + "\n")
    with pytest.raises(logic.LogicError, match="unconstrained endpoints"):
        logic.read_check_setup(timing(gates, out, sdc))
