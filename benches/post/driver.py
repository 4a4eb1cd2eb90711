#!/usr/bin/env python3
"""Post script of the driver bench: delay and energy of each driver and level-shifter edge."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m                                   # noqa: E402

T_RISE, T_FALL = 200e-9, 1200e-9      # IN moves up, then down (the deck's PWL)
BEFORE = 10e-9                        # each energy window opens this long before IN moves
WINDOW = 1e-6
SUPPLIES = {
    "dcg": ["vdda_dcg", "vddd_dcg"],
    "tx": ["vdda_tx", "vddd_tx", "vrst_tx"],
    "ls": ["vdda_ls", "vddd_ls"],
}
OPPOSITE = {"rise": "fall", "fall": "rise"}


def power(w, device):
    """Power drawn by one device under test from its own supplies, W on w['time']."""
    return -sum(w[f"v({s})"] * w[f"i({s})"] for s in SUPPLIES[device])


def main():
    figs = []
    run = os.environ.get("SIGNOFF_DIR", ".")
    w = m.load_wrdata(os.path.join(run, "driver_wave.txt"))
    t, vin = w["time"], w["v(in)"]
    in_half = w["v(vddd_dcg)"][0] / 2
    a_half = w["v(vdda_dcg)"][0] / 2
    r_half = w["v(vrst_tx)"][0] / 2
    starts = {"rise": T_RISE - BEFORE, "fall": T_FALL - BEFORE}

    def delay(out, level, edge, out_edge=None):
        return m.crossing_delay(t, vin, w[f"v({out})"], in_half, level, edge, out_edge)

    def joules(device, edge):
        return m.energy(t, power(w, device), starts[edge], starts[edge] + WINDOW)

    notes = {"dcg": "DCG {} (3 pF, VHI = VDDA)", "tx": "TX {} (0.5 pF, VHI = VRST)"}
    for device, out, level in (("dcg", "dcg", a_half), ("tx", "tx", r_half)):
        for edge in ("rise", "fall"):
            d, e = delay(out, level, edge), joules(device, edge)
            figs.append(("delay_ns", d * 1e9, ".6g"))
            figs.append(("energy_pj", e * 1e12, ".6g"))
            sys.stderr.write(f"edge: {notes[device].format(edge)}: {d * 1e9:.4f} ns, "
                             f"{e * 1e12:.4f} pJ\n")
    for edge in ("rise", "fall"):
        d_out = delay("sw", a_half, edge)
        d_outn = delay("sw_n", a_half, edge, OPPOSITE[edge])
        e = joules("ls", edge)
        figs.append(("delay_ns", d_out * 1e9, ".6g"))
        figs.append(("delay_ns", d_outn * 1e9, ".6g"))
        figs.append(("energy_pj", e * 1e12, ".6g"))
        sys.stderr.write(f"edge: level shifter IN {edge} (OUT {edge} {d_out * 1e9:.4f} ns, OUT_N "
                         f"{OPPOSITE[edge]} {d_outn * 1e9:.4f} ns; 50 fF each): "
                         f"{e * 1e12:.4f} pJ\n")
    return figs


if __name__ == "__main__":
    m.run_post(main, "driver")
