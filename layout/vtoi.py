"""Draw vtoi on sky130A with klayout.db, from the device drawing of ring_core.py."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from ring_core import Block, Canvas, Island, Row, TRACK, draw_png, fingers, snap, spread  # noqa: E402

# as sized in circuits/vtoi.spice: (total W, fingers, L) in um
BIAS_W, BIAS_L = 1.0, 2.0             # finger of the IBIAS diode and its copies
DIODE_FINGERS, FIX_FINGERS, CASCODE_BIAS_FINGERS, PEDESTAL_FINGERS = 6, 8, 12, 2
VI_W, VI_FINGERS, VI_L = 136.0, 16, 0.35
MIRROR_W, MIRROR_L = 5.72, 0.5        # finger of the mirror input and its sink copy
INPUT_FINGERS, SINK_FINGERS = 6, 10
CASCODE_W, CASCODE_L = 3.335, 0.35    # finger of both cascodes
CASCODE_DIODE_W, CASCODE_DIODE_FINGERS, CASCODE_DIODE_L = 15.75, 7, 2.0
VBN_W, VBN_FINGERS, VBN_L = 14.0, 8, 0.7
FOOT_W, FOOT_FINGERS, FOOT_L = 48.0, 8, 0.15
BOOST_COPY_W, BOOST_COPY_FINGERS, BOOST_COPY_L = 16.0, 4, 0.5
BOOST_CASCODE_COPY_W, BOOST_CASCODE_COPY_FINGERS = 4.0, 2
BOOST_SWITCH_W, BOOST_CASCODE_SWITCH_W, BOOST_PMOS_W, BOOST_PMOS_L = 4.0, 2.0, 3.5, 1.0
OFF_N_W, OFF_P_W, OFF_FINGERS, OFF_C_W = 4.0, 4.0, 2, 1.0
DRAIN_SWITCH_W = 2.0
DELAY_CAP_W, DELAY_CAP_L = 5.0, 5.0
INVERTER_N_W, INVERTER_P_W, NOR_P_W = 0.5, 1.0, 2.0
SHORT_L, LVT_P_L = 0.15, 0.35

# res_high_po legs
DEGENERATION_W, DEGENERATION_L = 1.41, 29.0
DELAY_W, DELAY_L = 0.35, 10.5

LAYERS = {"dnwell": (64, 18), "polyres": (66, 13), "rpm": (86, 20)}

HEAD = 2.08           # poly beyond a resistor body: a 2.0 um contact slot and its 0.08 um surround
SLOT_PITCH = 0.71     # slots across a head, 0.52 um apart
DEGENERATION_PITCH = 2.0
DELAY_PITCH = 0.9
HOLE_MARGIN = 0.4     # V-to-I block to the inner edge of its n-well ring
DNW_INSIDE, DNW_OUTSIDE = 1.03, 0.4
GAP = 1.0

# mirror input and sink copy drains, one strip each and two fingers between, ends with one finger
# so that both share one centroid
MIRROR_DRAINS = ["pin", "pn", "pn", "pin", "pn", "pin", "pn", "pn", "pin"]

# cascode islands of two fingers, one at the ends, in the mirror's order
CASCODE_ISLANDS = [("pin", 1), ("pn", 2), ("pn", 2), ("pin", 2), ("pn", 2), ("pin", 2), ("pn", 2), ("pn", 2),
                   ("pin", 1)]

# drains of one bias row, the last strip at the row end; the second row is this one turned about the centre
BIAS_DRAINS = ["bcd", "fixd", "IBIAS", "bcd", "fixd", "bcd", "IBIAS"]

PORTS = ["VCTRL", "IBIAS", "EN", "VBP", "VBN", "VDD", "VSS"]


def check_sizes():
    bias = {net: 2 * (2 * BIAS_DRAINS[:-1].count(net) + (BIAS_DRAINS[-1] == net))
            for net in ("IBIAS", "fixd", "bcd")}
    assert bias == {"IBIAS": DIODE_FINGERS, "fixd": FIX_FINGERS, "bcd": CASCODE_BIAS_FINGERS}, bias
    mirror = {net: 2 * MIRROR_DRAINS[1:-1].count(net) + (MIRROR_DRAINS[0] == net) + (MIRROR_DRAINS[-1] == net)
              for net in ("pin", "pn")}
    assert mirror == {"pin": INPUT_FINGERS, "pn": SINK_FINGERS}, mirror
    cascode = {net: sum(count for name, count in CASCODE_ISLANDS if name == net) for net in ("pin", "pn")}
    assert cascode == {"pin": INPUT_FINGERS, "pn": SINK_FINGERS}, cascode
    assert PEDESTAL_FINGERS == 2


# transistors

def n_lvt(name, width, length, nets, gate):
    return Island(name, width, length, nets, gate, lvt=True)


def mirror_island():
    nets = []
    for index, drain in enumerate(MIRROR_DRAINS):
        nets += [drain] if index == 0 else ["VDD", drain]
    return Island("mirror", MIRROR_W, MIRROR_L, nets, "VBP", lvt=True)


def bias_islands(turned):
    nets = []
    for drain in BIAS_DRAINS:
        nets += ["VSS", drain]
    main = n_lvt("bias", BIAS_W, BIAS_L, nets[::-1] if turned else nets, "IBIAS")
    pedestal = n_lvt("pedestal", BIAS_W, BIAS_L, ["rb", "vs"] if turned else ["vs", "rb"], "IBIAS")
    return [pedestal, main] if turned else [main, pedestal]


def transistor_block(layout, strap_at):
    rows = []

    # power-down switches and boost copies
    rows.append(Row("n", [
        n_lvt("foot", FOOT_W / FOOT_FINGERS, FOOT_L, fingers("VSS", "rb", FOOT_FINGERS), "EN"),
        n_lvt("boost_copy", BOOST_COPY_W / BOOST_COPY_FINGERS, BOOST_COPY_L,
              fingers("VSS", "bstp", BOOST_COPY_FINGERS), "IBIAS"),
        n_lvt("boost_switch", BOOST_SWITCH_W, SHORT_L, ["bstp", "VBP"], "boost"),
        n_lvt("boost_cascode_copy", BOOST_CASCODE_COPY_W / BOOST_CASCODE_COPY_FINGERS, BOOST_COPY_L,
              fingers("VSS", "bstc", BOOST_CASCODE_COPY_FINGERS), "IBIAS"),
        n_lvt("boost_cascode_switch", BOOST_CASCODE_SWITCH_W, SHORT_L, ["bstc", "VBPC"], "boost"),
        n_lvt("fix_switch", DRAIN_SWITCH_W, SHORT_L, ["fixd", "VBP"], "EN"),
        n_lvt("cascode_bias_switch", DRAIN_SWITCH_W, SHORT_L, ["bcd", "VBPC"], "EN"),
        n_lvt("off_n", OFF_N_W / OFF_FINGERS, SHORT_L, fingers("VSS", "VBN", OFF_FINGERS), "enb"),
        n_lvt("enable_n", INVERTER_N_W, SHORT_L, ["VSS", "enb"], "EN"),
    ], lvt=True))

    # IBIAS diode and its copies, common centroid over two rows on one gate bus
    rows.append(Row("n", bias_islands(False), lvt=True, tap_side="diff"))
    rows.append(Row("n", bias_islands(True), lvt=True, tap_side="diff", mirror=True, share_gates=True))

    # VBN diode, delay capacitor and the pulse logic
    rows.append(Row("n", [
        Island("vbn", VBN_W / VBN_FINGERS, VBN_L, fingers("VSS", "VBN", VBN_FINGERS), "VBN"),
        Island("delay_cap", DELAY_CAP_W, DELAY_CAP_L, ["VSS", "VSS"], "dly"),
        Island("late_n", INVERTER_N_W, SHORT_L, ["VSS", "late"], "dly"),
        Island("nor_n1", INVERTER_N_W, SHORT_L, ["VSS", "boost"], "enb"),
        Island("nor_n2", INVERTER_N_W, SHORT_L, ["boost", "VSS"], "late"),
        Island("boostb_n", INVERTER_N_W, SHORT_L, ["VSS", "boostb"], "boost"),
    ]))
    rows.append(Row("p", [
        Island("late_p", INVERTER_P_W, SHORT_L, ["VDD", "late"], "dly"),
        Island("nor_p1", NOR_P_W, SHORT_L, ["VDD", "nor1"], "enb"),
        Island("nor_p2", NOR_P_W, SHORT_L, ["nor1", "boost"], "late"),
        Island("boostb_p", INVERTER_P_W, SHORT_L, ["VDD", "boostb"], "boost"),
    ]))

    # cascodes and the pull-ups
    cascodes = []
    for index, (net, count) in enumerate(CASCODE_ISLANDS):
        drain = "VBP" if net == "pin" else "VBN"
        cascodes.append(Island("cascode%d" % index, CASCODE_W, CASCODE_L, fingers(net, drain, count), "VBPC",
                               lvt=True))
    rows.append(Row("p", cascodes + [
        Island("enable_p", INVERTER_P_W, LVT_P_L, ["VDD", "enb"], "EN", lvt=True),
        Island("off_p", OFF_P_W / OFF_FINGERS, LVT_P_L, fingers("VDD", "VBP", OFF_FINGERS), "EN", lvt=True),
        Island("off_c", OFF_C_W, LVT_P_L, ["VDD", "VBPC"], "EN", lvt=True),
    ], lvt=True))

    # mirror, cascode bias diode and the VBN boost
    rows.append(Row("p", [
        mirror_island(),
        Island("cascode_diode", CASCODE_DIODE_W / CASCODE_DIODE_FINGERS, CASCODE_DIODE_L,
               fingers("VDD", "VBPC", CASCODE_DIODE_FINGERS), "VBPC", lvt=True),
        Island("boost_p", BOOST_PMOS_W, BOOST_PMOS_L, ["VBN", "VDD"], "boostb", lvt=True),
    ], lvt=True))

    ports = {"VBP": "through", "VDD": "through", "VSS": "through", "IBIAS": "up", "EN": "up", "VBN": "up",
             "vs": "down", "rb": "down", "enb": "down", "dly": "down"}
    return Block(layout, "vtoi_devices", rows, ports, strap_at=strap_at)


def vi_block(layout, strap_at, keep_clear):
    island = n_lvt("vi", VI_W / VI_FINGERS, VI_L, fingers("vs", "VBP", VI_FINGERS), "VCTRL")
    row = Row("n", [island], lvt=True, tap_side="diff")
    # the body is the source, in its own p-well
    row.rail = "vs"
    ports = {"vs": "through", "VBP": "up", "VCTRL": "through"}
    return Block(layout, "vtoi_vi", [row], ports, strap_at=strap_at, keep_clear=keep_clear)


# resistors

def resistor_legs(canvas, x, y, width, length, pitch, count):
    """Horizontal res_high_po legs, body from x to x + length, the first centred on y; their centres."""
    centres = [snap(y + index * pitch) for index in range(count)]
    half = width / 2
    slots = spread(-half + 0.08, half - 0.08, 0.19, SLOT_PITCH)
    for yc in centres:
        canvas.box("poly", x - HEAD, yc - half, x + length + HEAD, yc + half)
        canvas.box("polyres", x, yc - half, x + length, yc + half)
        for start in (x - 2.0, x + length):
            for offset in slots:
                canvas.box("licon", start, yc + offset - 0.095, start + 2.0, yc + offset + 0.095)
        canvas.box("li", x - HEAD, yc - half, x + 0.08, yc + half)
        canvas.box("li", x + length - 0.08, yc - half, x + length + HEAD, yc + half)
    low, high = centres[0] - half, centres[-1] + half
    canvas.box("rpm", x - HEAD - 0.2, low - 0.2, x + length + HEAD + 0.2, high + 0.2)
    canvas.box("psdm", x - HEAD - 0.2, low - 0.2, x + length + HEAD + 0.2, high + 0.2)
    canvas.box("npc", x - HEAD - 0.1, low - 0.1, x + length + HEAD + 0.1, high + 0.1)
    return centres


def head_metal(canvas, x0, x1, y):
    """mcon row and met1 along one head, from x0 to x1."""
    cuts = spread(x0, x1, 0.17, 0.36)
    for cx in cuts:
        canvas.square("mcon", cx, y, 0.17)
    canvas.box("met1", cuts[0] - 0.145, y - 0.17, cuts[-1] + 0.145, y + 0.17)


def link_heads(canvas, x0, x1, y0, y1, width):
    canvas.box("li", x0, y0 - width / 2, x1, y1 + width / 2)


def tie_dummy(canvas, x, length, y):
    """Both heads of a dummy leg on one met1 line."""
    head_metal(canvas, x - 2.0, x, y)
    head_metal(canvas, x + length, x + length + 2.0, y)
    canvas.box("met1", x - 1.9, y - 0.15, x + length + 1.9, y + 0.15)


def stack(canvas, x, y):
    """met1 up to a met3 strap at x."""
    canvas.square("met1", x, y, 0.4)
    canvas.square("via", x, y, 0.15)
    canvas.square("met2", x, y, 0.4)
    canvas.square("via2", x, y, 0.2)


def degeneration_array(canvas, x, y):
    """D, XR1, XR3, XR4, XR2, D: the two series pairs share one centroid. Heads of the left end carry vs and rb."""
    length = DEGENERATION_L
    legs = resistor_legs(canvas, x, y, DEGENERATION_W, length, DEGENERATION_PITCH, 6)
    half = DEGENERATION_W / 2
    left, right = (x - HEAD, x + 0.08), (x + length - 0.08, x + length + HEAD)

    # vs on XR1 and XR3, rb on XR4 and XR2, r3 joins XR3 and XR4 at the right end in li
    link_heads(canvas, left[0], left[1], legs[1], legs[2], DEGENERATION_W)
    link_heads(canvas, left[0], left[1], legs[3], legs[4], DEGENERATION_W)
    link_heads(canvas, right[0], right[1], legs[2], legs[3], DEGENERATION_W)
    head_metal(canvas, x - 2.0, x, legs[2])
    head_metal(canvas, x - 2.0, x, legs[4])

    # r1 joins XR1 and XR2 in met1 over the r3 heads
    head_metal(canvas, x + length, x + length + 2.0, legs[1])
    head_metal(canvas, x + length, x + length + 2.0, legs[4])
    bar = x + length + 1.0
    canvas.box("met1", bar - 0.2, legs[1] - 0.17, bar + 0.2, legs[4] + 0.17)

    for index in (0, 5):
        tie_dummy(canvas, x, length, legs[index])
    return {"vs": (x - 1.6, legs[2]), "rb": (x - 0.6, legs[4]), "dummies": [legs[0], legs[5]],
            "box": (x - HEAD - 0.2, legs[0] - half - 0.2, x + length + HEAD + 0.2, legs[5] + half + 0.2)}


def delay_array(canvas, x, y):
    """D, XRDLY1, XRDLY2, XRDLY3, D in series from enb at the left to dly at the right."""
    length = DELAY_L
    legs = resistor_legs(canvas, x, y, DELAY_W, length, DELAY_PITCH, 5)
    half = DELAY_W / 2
    link_heads(canvas, x + length - 0.08, x + length + HEAD, legs[1], legs[2], DELAY_W)
    link_heads(canvas, x - HEAD, x + 0.08, legs[2], legs[3], DELAY_W)
    head_metal(canvas, x - 2.0, x, legs[1])
    head_metal(canvas, x + length, x + length + 2.0, legs[3])
    for index in (0, 4):
        tie_dummy(canvas, x, length, legs[index])
    return {"enb": (x - 1.0, legs[1]), "dly": (x + length + 1.0, legs[3]), "dummies": [legs[0], legs[4]],
            "box": (x - HEAD - 0.2, legs[0] - half - 0.2, x + length + HEAD + 0.2, legs[4] + half + 0.2)}


# deep n-well
# The V-to-I device's body is its own source, so it sits in a p-well of its own inside a deep n-well.

def well_ring(canvas, x0, y0, x1, y1):
    """Deep n-well under the hole (x0, y0, x1, y1), its n-well ring, and an n tap along the top of the ring; the
    tap's centre height."""
    dx0, dy0, dx1, dy1 = x0 - DNW_INSIDE, y0 - DNW_INSIDE, x1 + DNW_INSIDE, y1 + DNW_INSIDE
    canvas.box("dnwell", dx0, dy0, dx1, dy1)
    outer = (dx0 - DNW_OUTSIDE, dy0 - DNW_OUTSIDE, dx1 + DNW_OUTSIDE, dy1 + DNW_OUTSIDE)
    canvas.box("nwell", outer[0], outer[1], x0, outer[3])
    canvas.box("nwell", x1, outer[1], outer[2], outer[3])
    canvas.box("nwell", x0, outer[1], x1, y0)
    canvas.box("nwell", x0, y1, x1, outer[3])

    tap_y = snap((y1 + outer[3]) / 2)
    canvas.box("tap", x0, tap_y - 0.205, x1, tap_y + 0.205)
    canvas.box("nsdm", x0 - 0.125, tap_y - 0.33, x1 + 0.125, tap_y + 0.33)
    licons = spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for cx in licons:
        canvas.square("licon", cx, tap_y, 0.17)
    canvas.box("li", licons[0] - 0.165, tap_y - 0.085, licons[-1] + 0.165, tap_y + 0.085)
    mcons = spread(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.36)
    for cx in mcons:
        canvas.square("mcon", cx, tap_y, 0.17)
    canvas.box("met1", mcons[0] - 0.145, tap_y - 0.145, mcons[-1] + 0.145, tap_y + 0.145)
    return tap_y, outer


# assembly

class Top(Canvas):
    def __init__(self, layout, name):
        super().__init__(layout, name)
        for key, spec in LAYERS.items():
            self.index[key] = layout.layer(*spec)


def vtoi_cell(layout):
    check_sizes()
    top = Top(layout, "vtoi")

    # V-to-I block first, since the resistors under it and the straps over it line up with its straps
    vi_straps = {"vs": 0.5, "VBP": 2.2, "VCTRL": 3.9}
    rb_x = 1.5
    assert all(abs(rb_x - x) >= TRACK for x in vi_straps.values()), "rb passes too near a V-to-I strap"
    vi = vi_block(layout, vi_straps, keep_clear=[rb_x])
    ring_out = HOLE_MARGIN + DNW_INSIDE + DNW_OUTSIDE

    # degeneration legs at the bottom, vs under the V-to-I's own strap
    vi_x = snap(ring_out + 0.2)
    body_x = vi_x + vi_straps["vs"] + 1.6
    degeneration = degeneration_array(top, body_x, 0.2 + DEGENERATION_W / 2 + 0.2)
    assert abs(degeneration["rb"][0] - (vi_x + rb_x)) < 1e-6

    # V-to-I in its well, and the delay legs beside it
    vi_y = snap(degeneration["box"][3] + GAP + ring_out)
    top.place(vi.canvas, vi_x, vi_y)
    hole = (vi_x - HOLE_MARGIN, vi_y - HOLE_MARGIN, vi_x + vi.width + HOLE_MARGIN, vi_y + vi.height + HOLE_MARGIN)
    tap_y, outer = well_ring(top, *hole)
    delay_x = snap(outer[2] + GAP + HEAD + 0.2)
    delay = delay_array(top, delay_x, vi_y + DELAY_W / 2 + 0.2)
    assert delay["box"][2] < degeneration["box"][2]

    # devices over them, their straps down onto the stacks below
    devices_y = snap(outer[3] + GAP)
    vss_x = snap(delay_x + DELAY_L / 2)
    vdd_x = snap(vi_x + vi.width - 0.6)
    down = {"vs": vi_x + vi_straps["vs"], "rb": vi_x + rb_x, "VBP": vi_x + vi_straps["VBP"],
            "VDD": vdd_x, "VSS": vss_x, "enb": delay["enb"][0], "dly": delay["dly"][0]}
    vctrl_x = vi_x + vi_straps["VCTRL"]
    devices = transistor_block(layout, down)
    top.place(devices.canvas, 0.0, devices_y)

    # strap extensions
    def extend(x, low, high):
        top.box("met3", x - 0.19, low, x + 0.19, high)

    extend(down["vs"], degeneration["vs"][1] - 0.2, devices_y)
    stack(top, *degeneration["vs"])
    extend(down["rb"], degeneration["rb"][1] - 0.2, devices_y)
    stack(top, *degeneration["rb"])
    extend(down["VBP"], vi_y + vi.height, devices_y)
    extend(vctrl_x, 0.0, vi_y)
    extend(vdd_x, tap_y - 0.2, devices_y)
    stack(top, vdd_x, tap_y)
    extend(vss_x, degeneration["dummies"][0] - 0.2, devices_y)
    for y in degeneration["dummies"] + delay["dummies"]:
        stack(top, vss_x, y)
    for net in ("enb", "dly"):
        extend(delay[net][0], delay[net][1] - 0.2, devices_y)
        stack(top, *delay[net])

    # ports on the straps at the edges
    height = devices_y + devices.height
    for net in PORTS:
        if net == "VCTRL":
            top.label("met3", net, vctrl_x, 0.3)
        else:
            top.label("met3", net, devices.strap_at[net], height - 0.3)
    top.width, top.height = devices.width, height
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/vtoi.gds")
    parser.add_argument("--png", default="doc/figures/vtoi.png", help='"" for none')
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = vtoi_cell(layout)
    top.cell.flatten(True)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    if args.png:
        draw_png(args.gds, args.png, (400, max(160, round(400 * top.height / top.width))))
    print("wrote", args.gds, "width %.2f height %.2f area %.1f um2" % (top.width, top.height, top.width * top.height))


if __name__ == "__main__":
    main()
