"""Netlist conversion and log reading for the sequencer's logic and flow benches."""
import json
import os
import re


class LogicError(RuntimeError):
    """A netlist or log that cannot be read as it must be."""


IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


# ---------------------------------------------------------------- SPICE

def spice_lines(text):
    """Logical lines of a SPICE text: comments dropped, '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LogicError(f"continuation with nothing before it: {raw[:80]!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_spice(path, depth=0):
    """The logical lines of a SPICE file with its .include files in place (paths relative to it)."""
    if depth > 8:
        raise LogicError(f"{path}: .include nested too deep")
    try:
        with open(path) as spice:
            text = spice.read()
    except OSError as exc:
        raise LogicError(f"{path}: cannot read: {exc}") from exc
    lines = []
    for line in spice_lines(text):
        match = re.fullmatch(r"\.include\s+(\"[^\"]+\"|'[^']+'|\S+)", line, re.I)
        if match:
            name = match[1].strip("\"'")
            lines += read_spice(os.path.join(os.path.dirname(path), name), depth + 1)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """{name: (ports, [instance lines])} of every .subckt in the lines; LogicError on a .subckt
    without its .ends, a stray .ends, or a nested or repeated definition."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LogicError(f".subckt {words[1]} inside .subckt {current[0]}")
            if len(words) < 2:
                raise LogicError(f"a .subckt without a name: {line[:80]!r}")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise LogicError(f"a .ends outside any .subckt: {line[:80]!r}")
            name, ports, body = current
            if name in found:
                raise LogicError(f".subckt {name} is defined twice")
            found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise LogicError(f".subckt {current[0]} has no .ends: the netlist is cut short")
    return found


def kit_pin_orders(text):
    """{cell: [pins]} from the .subckt lines of the kit's standard-cell SPICE."""
    orders = {}
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 2:
            orders[words[1]] = words[2:]
    if not orders:
        raise LogicError("no .subckt in the kit's SPICE")
    return orders


# ---------------------------------------------------------------- Verilog

def kit_pin_directions(text):
    """{cell: {pin: 'input' | 'output' | 'inout'}} from the module headers and declarations of the kit's
    Verilog; LogicError on a module whose header names a pin it never declares."""
    directions = {}
    body = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", body, re.S):
        name, header, inside = match[1], match[2], match[3]
        pins = [pin.strip() for pin in header.split(",") if pin.strip()]
        declared = {}
        for kind, names in re.findall(r"\b(input|output|inout)\b([^;]*);", inside):
            for pin in names.split(","):
                declared[pin.strip()] = kind
        missing = [pin for pin in pins if pin not in declared]
        if missing:
            raise LogicError(f"module {name}: pins {missing} have no direction")
        directions[name] = {pin: declared[pin] for pin in pins}
    if not directions:
        raise LogicError("no module in the kit's Verilog")
    return directions


def verilog_name(net):
    return net if IDENTIFIER.fullmatch(net) else f"\\{net} "


def gate_netlist(subckt, ports, body, orders, directions, supplies=("VDDD", "VSS"),
                 kit_supplies=("VDD", "VSS")):
    """Verilog text of a SPICE subcircuit of kit cells, each pin connected by name.

    The ports other than the supplies become the module's ports: an output where a cell's output
    drives it, else an input. Returns the text, the inputs and the outputs. LogicError on an
    unknown cell, a wrong node count, a kit supply pin off the supplies, a net with two drivers,
    or an internal net with none."""
    signals = [port for port in ports if port not in supplies]
    missing = [supply for supply in supplies if supply not in ports]
    if missing:
        raise LogicError(f"{subckt}: supplies {missing} are not among its ports {ports}")
    instances = []
    drivers = {}
    readers = set()
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise LogicError(f"{subckt}: {words[0]} is not a cell instance: {line[:80]!r}")
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell not in orders or cell not in directions:
            raise LogicError(f"{subckt}: {name} is a {cell}, which is not a cell of the kit")
        pins = orders[cell]
        if len(nodes) != len(pins):
            raise LogicError(f"{subckt}: {name} ({cell}) has {len(nodes)} nodes for the pins {pins}")
        connections = []
        for pin, node in zip(pins, nodes):
            if pin in kit_supplies:
                want = supplies[kit_supplies.index(pin)]
                if node != want:
                    raise LogicError(f"{subckt}: {name} ({cell}) has its {pin} on {node}, not {want}")
                continue
            if pin not in directions[cell]:
                raise LogicError(f"{subckt}: pin {pin} of {cell} is not in the kit's Verilog")
            if directions[cell][pin] == "output":
                if node in drivers:
                    raise LogicError(f"{subckt}: net {node} is driven by {drivers[node]} and {name}")
                drivers[node] = name
            else:
                readers.add(node)
            connections.append((pin, node))
        instances.append((cell, name, connections))
    outputs = [port for port in signals if port in drivers]
    inputs = [port for port in signals if port not in drivers]
    floating = sorted(node for node in readers if node not in drivers and node not in inputs)
    if floating:
        raise LogicError(f"{subckt}: nets {floating} are read but nothing drives them")
    wires = sorted(node for node in drivers if node not in signals)
    lines = [f"module {subckt} ({', '.join(verilog_name(port) for port in signals)});"]
    lines += [f"  input {verilog_name(port)};" for port in inputs]
    lines += [f"  output {verilog_name(port)};" for port in outputs]
    lines += [f"  wire {verilog_name(wire)};" for wire in wires]
    lines.append("")
    for cell, name, connections in instances:
        pins = ", ".join(f".{pin}({verilog_name(node)})" for pin, node in connections)
        lines.append(f"  {cell} {verilog_name(name)} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", inputs, outputs


# ---------------------------------------------------------------- logs

def read_tally(text, fields):
    """{field: int} from the one line 'tally NAME N NAME M ...' that a bench prints last.

    LogicError when the line is missing or repeated, its fields differ from those asked for, or
    a count is not a whole number."""
    lines = [line.split() for line in text.splitlines() if line.startswith("tally ")]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} tally lines where one must end the bench's log")
    words = lines[0][1:]
    names, values = words[0::2], words[1::2]
    if list(names) != list(fields) or len(values) != len(fields):
        raise LogicError(f"tally line {' '.join(lines[0])!r} does not give {list(fields)}")
    counts = {}
    for name, value in zip(names, values):
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"tally {name} is {value!r}, not a count")
        counts[name] = int(value)
    return counts


# ---------------------------------------------------------------- flow reports

def read_route_violations(text):
    """Violations left after detailed routing, from the metrics (JSON) of the flow's routing step;
    LogicError when the figure is missing or not a count."""
    try:
        metrics = json.loads(text)
    except ValueError as exc:
        raise LogicError(f"the routing metrics are not JSON: {exc}") from exc
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise LogicError(f"no count of violations after detailed routing (read {value!r})")
    return value


def read_worst_slacks(text):
    """{'max': ns, 'min': ns} from OpenSTA's 'worst slack max|min X' lines; LogicError when one is
    missing, repeated or not a finite number (a corner with no timed path reads INF)."""
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*worst slack (max|min) (\S+)\s*", line)
        if not match:
            continue
        if match[1] in slacks:
            raise LogicError(f"worst {match[1]} slack reported twice")
        try:
            value = float(match[2])
        except ValueError as exc:
            raise LogicError(f"worst {match[1]} slack is {match[2]!r}") from exc
        if value != value or value in (float("inf"), float("-inf")):
            raise LogicError(f"worst {match[1]} slack is {match[2]}: no timed path")
        slacks[match[1]] = value
    if sorted(slacks) != ["max", "min"]:
        raise LogicError(f"OpenSTA gave worst slacks for {sorted(slacks)}, not max and min")
    return slacks


def read_check_setup(text):
    """Passes when OpenSTA's check_setup, printed as the one line 'check_setup N', gave 1;
    LogicError when the line is missing or repeated, or when it found anything (its warnings go in
    the message)."""
    verdicts = re.findall(r"(?m)^check_setup (\S+)\s*$", text)
    if len(verdicts) != 1:
        raise LogicError(f"{len(verdicts)} check_setup lines where OpenSTA must print one")
    if verdicts[0] != "1":
        warnings = [line.strip() for line in text.splitlines() if line.startswith("Warning")]
        raise LogicError(f"check_setup gave {verdicts[0]}: {'; '.join(warnings) or 'no reason'}")


def read_worst_hold_path(text):
    """(start pin, end pin, slack in ns) from the one line 'worst hold path A to B slack X'."""
    paths = re.findall(r"(?m)^worst hold path (\S+) to (\S+) slack (\S+)\s*$", text)
    if len(paths) != 1:
        raise LogicError(f"{len(paths)} worst hold path lines where OpenSTA must print one")
    start, end, slack = paths[0]
    try:
        value = float(slack)
    except ValueError as exc:
        raise LogicError(f"worst hold path slack is {slack!r}") from exc
    if value != value or value in (float("inf"), float("-inf")):
        raise LogicError(f"worst hold path slack is {slack}")
    return start, end, value


def held_net(gates, pin):
    """The net on the Q of the flip-flop that a pin belongs to, from a gate netlist's text; the pin
    itself for a port or for a cell that the netlist does not hold (a buffer the flow added)."""
    if "/" not in pin:
        return pin
    instance = pin.rsplit("/", 1)[0]
    match = re.search(rf"(?m)^\s*\S+ {re.escape(instance)} \(.*\.Q\(([^)]+)\)", gates)
    return match[1].strip() if match else pin
