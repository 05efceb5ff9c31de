"""Draw tune_mux on sky130A with klayout.db, from the device drawing of ring_core.py."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402

from ring_core import Block, Island, RISER_GRID, Row, TRACK, draw_png, fingers, label_straps, snap  # noqa: E402

# as sized in circuits/tune_mux.spice: (total W, fingers, L) in um, all lvt
PATH_N_W, PATH_N_FINGERS, PATH_N_L = 4.0, 2, 0.15
PATH_P_W, PATH_P_FINGERS, PATH_P_L = 10.0, 4, 0.35
INV_N_W, INV_N_L = 4.0, 0.15
INV_P_W, INV_P_L = 8.0, 0.35
KICK_W, KICK_FINGERS, KICK_L = 7.0, 2, 4.0

EDGE = 0.4        # block edge to the outer islands and straps
ISLAND_GAP = 0.6  # between islands, as ring_core's rows
BUS_GAP = 0.2     # a bus end to the next island's bus at the same height, at least

# inverter straps, left to right: TEST_EN and its complement two tracks apart, the output nearest the paths
INVERTER_STRAPS = ["VSS", "TEST_EN", "VDD", "test_enb"]

# VCTRL's strap joins only its two buses, and is labelled there
PORTS = {"VTUNE": "down", "VTEST": "down", "TEST_EN": "down", "EN": "down", "VSS": "down", "VCTRL": "inside",
         "VDD": "up"}


class PlacedRow(Row):
    """A row whose islands start at given x places."""

    def __init__(self, kind, islands, starts, **options):
        super().__init__(kind, islands, **options)
        self.starts = [snap(x) for x in starts]


class MuxBlock(Block):
    def place_islands(self, row):
        return row.starts


def path_islands(net):
    """The n and p device of one path, net being its input; VCTRL takes the inner strips."""
    n = Island("n_" + net.lower(), PATH_N_W / PATH_N_FINGERS, PATH_N_L, fingers(net, "VCTRL", PATH_N_FINGERS),
               "test_enb" if net == "VTUNE" else "TEST_EN", lvt=True)
    p = Island("p_" + net.lower(), PATH_P_W / PATH_P_FINGERS, PATH_P_L, fingers(net, "VCTRL", PATH_P_FINGERS),
               "TEST_EN" if net == "VTUNE" else "test_enb", lvt=True)
    return n, p


# The inverter sits beside the two paths, not between them: there the VCTRL buses ran over its output and the
# extracted mux_settle lost about 5 ns. The path columns are one drawing shifted by whole gate riser pitches, with
# VCTRL strapped half way between them, so both paths load VCTRL alike.
def mux_block(layout):
    tune_n, tune_p = path_islands("VTUNE")
    test_n, test_p = path_islands("VTEST")
    inv_n = Island("inv_n", INV_N_W / 2, INV_N_L, fingers("VSS", "test_enb", 2), "TEST_EN", lvt=True)
    inv_p = Island("inv_p", INV_P_W / 2, INV_P_L, fingers("VDD", "test_enb", 2), "TEST_EN", lvt=True)
    kick = Island("kick", KICK_W / KICK_FINGERS, KICK_L, fingers("EN", "EN", KICK_FINGERS), "VTUNE", lvt=True)

    # inverter column and its four straps; the paths start clear of its island and of its output's buses
    p_size = tune_p.size()
    inverter = snap(EDGE + max(inv_p.size() / 2, 1.5 * TRACK + 0.3))
    strap_at = {net: inverter + (i - 1.5) * TRACK for i, net in enumerate(INVERTER_STRAPS)}
    first = snap(max(inverter + inv_p.size() / 2 + ISLAND_GAP, strap_at["test_enb"] + 0.3 + BUS_GAP))

    # path columns a whole number of gate riser pitches apart, so that their risers land alike
    pitch = math.ceil((p_size + ISLAND_GAP) / RISER_GRID - 1e-9) * RISER_GRID
    columns = {"VTUNE": first + p_size / 2, "VTEST": first + p_size / 2 + pitch}
    strap_at.update(columns)
    strap_at["VCTRL"] = first + p_size / 2 + pitch / 2

    # charge return on VTUNE, beyond the tester path
    kick_start = snap(columns["VTEST"] + p_size / 2 + ISLAND_GAP + TRACK)
    strap_at["EN"] = kick_start + kick.size() / 2
    width = snap(kick_start + kick.size() + EDGE)

    def starts(islands):
        inv, tune, test = islands
        return [inverter - inv.size() / 2, columns["VTUNE"] - tune.size() / 2, columns["VTEST"] - test.size() / 2]

    # S/D buses: VCTRL at the top of the diffusion and the inverter output below it, the path inputs and the
    # inverter's supply at the bottom, on disjoint spans; an empty gate slot between TEST_EN and test_enb
    n_row = PlacedRow("n", [inv_n, tune_n, test_n, kick], starts([inv_n, tune_n, test_n]) + [kick_start], lvt=True,
                      slots={"VCTRL": 0, "test_enb": 1, "VTUNE": -1, "VSS": -1, "VTEST": -1, "EN": -1},
                      gate_order=["TEST_EN", "VTUNE", "test_enb"], tap_side="diff", align="gate")
    p_row = PlacedRow("p", [inv_p, tune_p, test_p], starts([inv_p, tune_p, test_p]), lvt=True,
                      slots={"VCTRL": 0, "test_enb": 1, "VTUNE": -1, "VDD": -1, "VTEST": -1},
                      gate_order=["test_enb", (), "TEST_EN"], tap_side="diff", align="gate", mirror=True,
                      share_gates=True)
    block = MuxBlock(layout, "tune_mux", [n_row, p_row], PORTS, width=width, strap_at=strap_at)
    label_straps(block)
    return block


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/tune_mux.gds")
    parser.add_argument("--png", default="doc/figures/tune_mux.png", help='"" for none')
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    block = mux_block(layout)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    if args.png:
        draw_png(args.gds, args.png, (640, max(160, round(640 * block.height / block.width))))
    print("wrote", args.gds, "width %.2f height %.2f area %.1f um2" % (block.width, block.height,
                                                                      block.width * block.height))


if __name__ == "__main__":
    main()
