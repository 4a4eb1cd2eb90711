"""core: the pixel and column load above the CDS network, its OTA beside it."""
import math
import os
import sys

import gdstk
import klayout.lay

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cds  # noqa: E402
import kit  # noqa: E402
import ota  # noqa: E402
import pixel  # noqa: E402
from kit import label, stack, via, wire  # noqa: E402

STRAP = 2.0  # supply straps on Metal4
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def ports(reference):
    """{text: [(x, y), ...]}, the port labels of a placed piece in the core's coordinates."""
    found = {}
    for text in reference.get_labels(depth=0):
        found.setdefault(text.text, []).append(tuple(round(value, 3) for value in text.origin))
    return found


def core():
    cell = gdstk.Cell("core")

    # CDS network on the bottom strap, OTA to its left with the inputs facing it
    network = cds.cds_network()
    network_width, network_height = network.bounding_box()[1]
    x0, y0 = ota.HEIGHT + 4.15, 2.5
    amp = ports(kit.place(cell, network, x0, y0))
    vg, vo, vp, vcm = (amp[name][0] for name in ("vg", "VO", "vp", "VCM"))
    frame = y0 + network_height - 0.28
    right = x0 + network_width + 3.2

    # The OTA's top edge sits just under the VO line, so the output runs straight to it.
    ota_y = vo[1] - 0.7 - ota.WIDTH
    amplifier = ports(kit.place(cell, ota.ota(), 1.0 + ota.HEIGHT, ota_y, rotation=math.pi / 2))

    # pixel over the network's COL port, column load to its right
    drawn = pixel.pixel()
    band = y0 + network_height + 2.0
    col_offset = next(text.origin[0] for text in drawn.labels if text.text == "COL")
    pixel_x = amp["COL"][0][0] - col_offset
    pix = ports(kit.place(cell, drawn, pixel_x, band))
    sink = pixel.col_load()
    load_x = pixel_x + drawn.bounding_box()[1][0] + 1.4
    load = ports(kit.place(cell, sink, load_x, band))
    top = band + max(drawn.bounding_box()[1][1], sink.bounding_box()[1][1]) + 0.8 + STRAP

    # vg up and vp down one column between OTA and network, clear of the AZ line inside it
    inn, inp = amplifier["INN"][0], amplifier["INP"][0]
    column = inn[0] + 0.9
    wire(cell, 2, [inn, (column, inn[1]), (column, vg[1]), vg], 0.3)
    wire(cell, 2, [inp, (column, inp[1]), (column, vp[1]), vp], 0.3)

    # OTA output to VO on Metal4, over vg
    out = amplifier["OUT"][0]
    landing = vo[0] - 0.75
    wire(cell, 2, [out, (out[0], vo[1])], 0.3)
    wire(cell, 4, [(out[0], vo[1]), (landing, vo[1])], 0.3)
    wire(cell, 2, [(landing, vo[1]), vo], 0.3)
    stack(cell, out[0], vo[1], 2, 4)
    stack(cell, landing, vo[1], 2, 4)

    # column line: pixel, load and the Cs array, and up to the top edge
    col = amp["COL"][0]
    rail = band - 1.3
    riser = load_x - 0.7
    x, y = pix["COL"][0]
    wire(cell, 3, [col, (x, y + 0.1)], 0.3)
    wire(cell, 3, [(x, rail), (riser, rail), (riser, top - 0.15)], 0.3)
    x, y = load["COL"][0]
    wire(cell, 1, [(x, y), (riser, y)])
    stack(cell, riser, y, 1, 3)
    label(cell, 3, "COL", riser, top - 0.1)

    # Row lines from the pixel's left edge up to the top edge, as a row of pixels would carry them
    for name, turn in (("RST_N", 0.8), ("DCG", 1.6), ("TX", 2.4), ("RS", 3.2)):
        x, y = pix[name][0]
        wire(cell, 2, [(x, y), (pixel_x - turn, y)], 0.3)
        stack(cell, pixel_x - turn, y, 2, 3)
        wire(cell, 3, [(pixel_x - turn, y), (pixel_x - turn, top - 0.15)], 0.3)
        label(cell, 3, name, pixel_x - turn, top - 0.1)

    # VRST on its column line. The photodiode's port is labelled on the transfer gate's source, with
    # no wire out of the pixel: the bench's model counts every charge on its node.
    x, y = pix["VRST"][0]
    wire(cell, 3, [(x, y), (x, top - 0.15)], 0.3)
    label(cell, 3, "VRST", x, top - 0.1)
    x, y = pix["PD"][0]
    label(cell, 1, "PD", x, y)

    # load bias up past the load's right side
    x, y = load["VBN_LOAD"][0]
    bias_x = load_x + 7.0
    wire(cell, 1, [(x, y), (x, band - 0.6)])
    stack(cell, x, band - 0.6, 1, 2)
    wire(cell, 2, [(x, band - 0.6), (bias_x, band - 0.6), (bias_x, top - 0.15)], 0.3)
    label(cell, 2, "VBN_LOAD", bias_x, top - 0.1)

    # hold-gate phases and outputs
    for name in ("SHR", "SHR_N"):
        x, y = amp[name][0]
        wire(cell, 3, [(x, y), (x, top - 0.15)], 0.3)
        label(cell, 3, name, x, top - 0.1)
    for name in ("SHS", "SHS_N", "AZ", "AZ_N"):
        x, y = amp[name][0]
        wire(cell, 3, [(x, y), (x, 0.15)], 0.3)
        label(cell, 3, name, x, 0.1)
    for name in ("OUTR", "OUTS"):
        x, y = amp[name][0]
        wire(cell, 2, [(x, y), (right - 0.15, y)], 0.3)
        label(cell, 2, name, right - 0.1, y)

    # biases to the bottom edge, VBPC to the left one
    drop = column + 1.2
    wire(cell, 2, [vcm, (drop, vcm[1]), (drop, 0.15)], 0.3)
    label(cell, 2, "VCM", drop, 0.1)
    for name in ("VBP", "VBN", "VBNC"):
        x, y = amplifier[name][0]
        wire(cell, 2, [(x, y), (x, 0.15)], 0.3)
        label(cell, 2, name, x, 0.1)
    x, y = amplifier["VBPC"][0]
    wire(cell, 2, [(x, y), (x, y + 1.2), (0.15, y + 1.2)], 0.3)
    label(cell, 2, "VBPC", 0.1, y + 1.2)

    # VSS: bottom strap, up the right side, over the network's top frame
    kit.rect(cell, kit.METAL[4], 0, 0, right, STRAP)
    kit.rect(cell, kit.METAL[4], right - 2.6, 0, right - 0.6, frame + 0.25)
    kit.rect(cell, kit.METAL[4], x0, frame - 1.2, right - 0.6, frame + 0.25)
    label(cell, 4, "VSS", 0.5, 0.1)
    for offset in (10, 30, 70, 90):
        wire(cell, 1, [(x0 + offset, y0 + 0.28), (x0 + offset, STRAP / 2)], 0.6)
        via(cell, x0 + offset, STRAP / 2, 1, 4, 0.6, 0.6)
    for offset in (5, 20, 40, 70, 88):
        stack(cell, x0 + offset, frame, 1, 4)
    x, y = amplifier["VSS"][0]
    wire(cell, 1, [(x, y), (x, STRAP / 2)], 0.84)
    via(cell, x, STRAP / 2, 1, 4, 0.6, 0.6)
    x, y = pix["VSS"][0]
    wire(cell, 2, [(x, y), (x0 + 20, y), (x0 + 20, frame)], 0.3)
    x, y = load["VSS"][0]
    wire(cell, 1, [(x, y), (x + 0.6, y), (x + 0.6, frame)])

    # VDDA: top strap, down to the OTA's upper Metal3 strap, the pixel and the network
    supply = top - STRAP / 2
    kit.rect(cell, kit.METAL[4], 0, top - STRAP, right, top)
    label(cell, 4, "VDDA", 0.5, top - 0.1)
    well = ota_y + ota.STRAPS[1]
    wire(cell, 4, [(6.0, well), (6.0, supply)], STRAP)
    via(cell, 6.0, well, 3, 4, 0.6, 0.6)
    x, y = pix["VDDA"][0]
    wire(cell, 3, [(x, y), (x, supply)], 0.3)
    via(cell, x, supply, 3, 4, 0.6, 0.6)
    x, y = max(amp["VDDA"], key=lambda point: point[1])
    wire(cell, 3, [(x, y), (x, supply)], 0.4)
    via(cell, x, supply, 3, 4, 0.6, 0.6)
    return cell


def picture(gds, png):
    """A small PNG of the layout in the kit's layer colours."""
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 600)


if __name__ == "__main__":
    folder = sys.argv[1]
    kit.write(core(), os.path.join(folder, "core.gds"))
    picture(os.path.join(folder, "core.gds"), os.path.join(folder, "core.png"))
