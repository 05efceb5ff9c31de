"""Draw ring_core on sky130A with klayout.db: four ring stages, eight band banks and their periphery."""

import argparse
import math
import os

import klayout.db as db
import klayout.lay as lay

# stage bias devices, as sized in circuits/ring_stage.spice (total W, L in um, lvt or standard threshold)
SOURCE_FINGERS, SOURCE_W, SOURCE_L, SOURCE_LVT = 48, 343.2, 0.5, True
SINK_FINGERS, SINK_W, SINK_L, SINK_LVT = 56, 98.0, 0.7, False

# stage switches and latches, as sized in circuits/ring_stage.spice (total W, fingers, L in um), same for both halves
SWITCH_P_W, SWITCH_P_FINGERS = 36.4, 12
SWITCH_N_W, SWITCH_N_FINGERS = 11.76, 2
LATCH_P_W, LATCH_P_FINGERS = 8.82, 4
LATCH_N_W, LATCH_N_FINGERS = 4.41, 2
SWITCH_L = 0.15
SWITCH_N_LVT = True  # the nmos switches and latches are low-threshold devices, one lvtn box over their row

# side of one square MIM unit of the band banks, as in circuits/band_bank.spice
MIM_UNIT = 3.7

# rows of the source and of the sinks, which set the stage width
SOURCE_ROWS = 4
SINK_ROWS = 8

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
TRACK = 0.7          # met3 strap pitch
CHANNEL_PITCH = 0.8  # met4 track pitch
RING_PITCH = 2.0     # ring lanes, spaced to keep their coupling down
LANE_RAISE = 2.9     # top ring lane over the stage's input gate buses
RING_GUARD = 1.4     # plate top to the stages
NODE_INSET = 0.3     # node strap inside the bank plate
PLATE_CLEAR = 1.4    # other met3 to a MIM bottom plate and its capm
HALF_STRIP_W = 2.0   # wider fingers get metal on half of each strip
RISER = 6.5          # bank risers from the plate centre, at most
RISER_GRID = 0.8     # gate risers of a row pair
STRAP_PITCH = 1.6    # ring node straps in a stage
SWITCH_GAP = 3.2     # between the P and N halves of the switch rows

# ring lanes from the top, a tuple being nets that never overlap along one lane
# The two-pitch links get the lanes nearest the input gate buses, and the order was chosen by extraction to keep
# the eight nodes within 1 fF of each other.
RING_LANES = ["P3", "N1", "N3", "P1", ("N2", "P4"), ("P2", "N4")]


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
        self.label_index = {key: layout.layer(*spec) for key, spec in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(snap(x), snap(y))))


def spread(low, high, size, pitch):
    """Centres of cuts of one size, evenly spread between low and high."""
    count = max(1, int(math.floor((high - low - size) / pitch + 1e-9)) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(start + i * pitch) for i in range(count)]


# devices

class Island:
    """One multi-finger device on its own diffusion, with a shorted dummy finger at each end."""

    def __init__(self, name, width, length, nets, gate, lvt=False):
        self.name, self.width, self.length = name, width, length
        self.nets, self.lvt, self.gate = nets, lvt, gate
        self.fingers = len(nets) - 1

    def gate_nets(self):
        return [self.gate]

    def metal_nets(self):
        return list(self.nets)

    def size(self):
        return 2 * 0.29 + (self.fingers + 2) * self.length + (self.fingers + 1) * 0.28


def fingers(net_a, net_b, count):
    return [net_a if i % 2 == 0 else net_b for i in range(count + 1)]


class Row:
    """One row of islands with its met2 buses.

    slots gives a bus slot for a net, counted down from the top of the diffusion, or up from its bottom for a
    negative slot (-1 is the lowest), so that nets on opposite halves share a height or two nets of one
    island sit at opposite edges. The row is drawn in its own frame, diffusion up from 0 and gates above it.
    A mirrored row is flipped about its base when placed, and with share_gates it lands on the gate buses of
    the row below, in the reverse order. The body tap sits beyond the gate buses, or below the diffusion for
    tap_side "diff", and align "gate" lifts narrow islands up against the gate bar.
    """

    def __init__(self, kind, islands, lvt=False, top_w=0.0, sd_slots=0, gate_slots=0, centre_gap=None,
                 slots=None, gate_order=None, tap_side="gate", align="diff", mirror=False, share_gates=False,
                 start=None, end=None):
        self.kind, self.islands, self.lvt, self.centre_gap = kind, islands, lvt, centre_gap
        self.start, self.end = start, end
        self.tap_side, self.align, self.mirror, self.share_gates = tap_side, align, mirror, share_gates
        self.share_pair = False
        self.top_w = max([top_w] + [island.width for island in islands])
        self.sd_nets = []
        for island in islands:
            for net in island.metal_nets():
                if net not in self.sd_nets:
                    self.sd_nets.append(net)
        # a tuple in gate_order is a set of nets on opposite halves that share one gate bus height
        gate_at = {}
        for slot, entry in enumerate(gate_order or []):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                gate_at[net] = slot
        self.gate_nets = list(gate_at)
        for island in islands:
            for net in island.gate_nets():
                if net not in gate_at:
                    gate_at[net] = max(gate_at.values(), default=-1) + 1
                    self.gate_nets.append(net)
        self.rail = "VDD" if kind == "p" else "VSS"

        # bus heights, S/D buses downward from the top of the diffusion, gate buses above
        slots = slots or {net: i for i, net in enumerate(self.sd_nets)}
        self.sd_bus = {net: snap(self.top_w - 0.35 - slots[net] * 0.52) if slots[net] >= 0
                       else snap(0.35 + (-slots[net] - 1) * 0.52) for net in self.sd_nets}
        self.gate_bus = {net: snap(self.top_w + 0.9 + gate_at[net] * 0.52) for net in self.gate_nets}
        gate_count = max(gate_slots, max(gate_at.values(), default=-1) + 1)
        sd_count = max(sd_slots, len(self.sd_nets), max(slots.values(), default=0) + 1)
        low = snap(min(-0.8, self.top_w - 0.35 - (sd_count - 1) * 0.52 - 0.5))
        if tap_side == "gate":
            self.tap_y = snap(self.top_w + 0.9 + gate_count * 0.52 + 0.15)
            self.bottom = low
            self.top = snap(self.tap_y + 0.41 + 0.4)
        else:
            self.tap_y = snap(low - 0.56)
            self.bottom = snap(self.tap_y - 0.4)
            self.top = snap(self.top_w + 0.9 + (gate_count - 1) * 0.52 + 0.16 + 0.3)
        self.tap_bus = self.tap_y + 0.205

    def offset(self, island):
        return snap(self.top_w - island.width) if self.align == "gate" else 0.0

    def span(self):
        gap = 0.6 if self.centre_gap is None else self.centre_gap
        return sum(island.size() for island in self.islands) + 0.6 * (len(self.islands) - 2) + gap + 0.8

    def buses(self):
        """(net, y) of every met2 bus, tap included."""
        found = [(net, y) for net, y in self.sd_bus.items()]
        found += [(net, y) for net, y in self.gate_bus.items()]
        found.append((self.rail, self.tap_bus))
        return found


class Flipped:
    """A canvas seen through a mirror about the line y = axis."""

    def __init__(self, canvas, axis):
        self.canvas, self.axis = canvas, axis

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, x0, 2 * self.axis - y0, x1, 2 * self.axis - y1)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, x, 2 * self.axis - y, size)


def draw_island(canvas, island, x, base, row):
    w, l = island.width, island.length
    top = row.top_w
    y = base + row.offset(island)
    diff_x1 = x + island.size()
    canvas.box("diff", x, y, diff_x1, y + w)

    # strips and gates, left to right
    strips = []
    gates = []
    cursor = x
    for index in range(island.fingers + 3):
        strip_w = 0.29 if index in (0, island.fingers + 2) else 0.28
        strips.append((cursor, cursor + strip_w))
        cursor += strip_w
        if index < island.fingers + 2:
            gates.append((cursor, cursor + l))
            cursor += l
    nets = [island.nets[0]] + island.nets + [island.nets[-1]]

    licons = spread(y + 0.06, y + w - 0.06, 0.17, 0.34)
    mcons = spread(licons[0] - 0.085, licons[-1] + 0.085, 0.17, 0.36)
    for (x0, x1), net in zip(strips, nets):
        centre = (x0 + x1) / 2
        for cy in licons:
            canvas.square("licon", centre, cy, 0.17)
        li_low = licons[0] - 0.085 - 0.08
        li_high = licons[-1] + 0.085 + 0.08
        canvas.box("li", centre - 0.085, li_low, centre + 0.085, li_high)
        bus = base + row.sd_bus[net]
        reached = mcons
        if w >= HALF_STRIP_W:
            # metal on the half of the strip nearer its own bus, so the two nets' strips never run side by side
            middle = y + w / 2
            reached = [cy for cy in mcons if (cy > middle) == (bus > middle)] or mcons
        for cy in reached:
            canvas.square("mcon", centre, cy, 0.17)
        low = min(reached[0] - 0.085 - 0.06, bus - 0.16)
        high = max(reached[-1] + 0.085 + 0.06, bus + 0.16)
        canvas.box("met1", centre - 0.13, low, centre + 0.13, high)
        canvas.square("via", centre, bus, 0.15)

    # dummy fingers, gate tied to the outer strip through a poly head below the diffusion
    for side in (0, -1):
        gx0, gx1 = gates[side]
        outer = strips[side]
        outer_centre = (outer[0] + outer[1]) / 2
        if side == 0:
            head = (min(gx0, gx1 - 0.33), gx1)
        else:
            head = (gx0, max(gx1, gx0 + 0.33))
        canvas.box("poly", gx0, y - 0.3, gx1, y + w + 0.13)
        canvas.box("poly", head[0], y - 0.57, head[1], y - 0.3)
        head_centre = (head[0] + head[1]) / 2
        canvas.square("licon", head_centre, y - 0.435, 0.17)
        canvas.box("npc", head_centre - 0.185, y - 0.62, head_centre + 0.185, y - 0.25)
        li_x0 = min(outer_centre - 0.085, head_centre - 0.165)
        li_x1 = max(outer_centre + 0.085, head_centre + 0.165)
        canvas.box("li", li_x0, y - 0.52, li_x1, y - 0.35)
        canvas.box("li", outer_centre - 0.085, y - 0.52, outer_centre + 0.085, licons[0])

    # active gates
    active = gates[1:-1]
    for gx0, gx1 in active:
        canvas.box("poly", gx0, y - 0.13, gx1, base + top + 0.58)
    draw_gate_bar(canvas, island, active, base, row)

    # threshold implant
    if island.lvt:
        canvas.box("lvtn", x - 0.2, y - 0.4, diff_x1 + 0.2, y + w + 0.4)
    return diff_x1


def draw_gate_bar(canvas, island, active, y, row):
    top = row.top_w
    extend = 0.09 if island.fingers == 1 else 0.0
    bar_x0, bar_x1 = active[0][0] - extend, active[-1][1] + extend
    canvas.box("poly", bar_x0, y + top + 0.25, bar_x1, y + top + 0.58)
    bar_licons = spread(bar_x0 + 0.08, bar_x1 - 0.08, 0.17, 0.34)
    for cx in bar_licons:
        canvas.square("licon", cx, y + top + 0.415, 0.17)
    canvas.box("npc", bar_licons[0] - 0.185, y + top + 0.23, bar_licons[-1] + 0.185, y + top + 0.6)

    # one contact under the riser and no met1 along the bar, whose length would add to the gate's net
    # the two rows of a pair keep their risers on interleaved grids, because two risers on one bus must not touch
    riser = (bar_x0 + bar_x1) / 2
    if row.share_pair:
        phase = RISER_GRID / 2 if row.mirror else 0.0
        riser = round((riser - phase) / RISER_GRID) * RISER_GRID + phase
    riser = snap(riser)
    canvas.box("li", min(bar_licons[0] - 0.165, riser - 0.085), y + top + 0.33,
               max(bar_licons[-1] + 0.165, riser + 0.085), y + top + 0.5)
    canvas.square("mcon", riser, y + top + 0.415, 0.17)
    canvas.box("met1", riser - 0.145, y + top + 0.285, riser + 0.145, y + top + 0.605)
    bus = y + row.gate_bus[island.gate]
    canvas.box("met1", riser - 0.13, y + top + 0.285, riser + 0.13, bus + 0.16)
    canvas.square("via", riser, bus, 0.15)


class Block:
    """Rows stacked bottom to top, joined by met3 straps, one for each net that needs one.

    ports maps each port to the side ("up" or "down") where its strap leaves the block, "through" for both, or
    "inside" for a strap that spans its own buses only.
    """

    def __init__(self, layout, name, rows, ports, width=None, strap_at=None, strap_from=0.5, keep_clear=()):
        self.canvas = Canvas(layout, name)
        self.rows = rows
        self.width = snap(width or max(row.span() for row in rows))
        self.row_y = []
        cursor = 0.0
        for index, row in enumerate(rows):
            if row.mirror and row.share_gates:
                below, below_y = rows[index - 1], self.row_y[-1]
                row.share_pair = below.share_pair = True
                first = row.gate_nets[0]
                base = snap(below_y + below.gate_bus[first] + row.gate_bus[first])
                assert all(abs(below_y + below.gate_bus[net] - base + row.gate_bus[net]) < 1e-6
                           for net in row.gate_nets), "shared gate buses must line up"
            elif row.mirror:
                base = snap(cursor + row.top)
            else:
                base = snap(cursor - row.bottom)
            self.row_y.append(base)
            cursor = base - row.bottom + 0.1 if row.mirror else base + row.top + 0.1
        self.height = snap(cursor)
        self.ports = ports
        self.strap_at = dict(strap_at or {})
        self.strap_from = strap_from
        self.keep_clear = list(keep_clear)
        self.draw()

    def absolute(self, row, y, local):
        return y - local if row.mirror else y + local

    def place_islands(self, row):
        if row.start is not None or row.end is not None:
            cursor = row.start
            if cursor is None:
                cursor = row.end - sum(island.size() for island in row.islands) - 0.6 * (len(row.islands) - 1)
            starts = []
            for island in row.islands:
                starts.append(snap(cursor))
                cursor += island.size() + 0.6
            return starts
        if row.centre_gap is None:
            starts, cursor = [], 0.4
            for island in row.islands:
                starts.append(cursor)
                cursor += island.size() + 0.6
            return starts
        half = len(row.islands) // 2
        left, right = row.islands[:half], row.islands[half:]
        cursor = self.width / 2 - row.centre_gap / 2 - sum(i.size() for i in left) - 0.6 * (len(left) - 1)
        starts = []
        for island in left:
            starts.append(snap(cursor))
            cursor += island.size() + 0.6
        cursor = self.width / 2 + row.centre_gap / 2
        for island in right:
            starts.append(snap(cursor))
            cursor += island.size() + 0.6
        return starts

    def draw(self):
        canvas = self.canvas
        x0, x1 = 0.0, self.width
        starts = [self.place_islands(row) for row in self.rows]

        # strap places
        buses = {}
        for row, y in zip(self.rows, self.row_y):
            for net, bus in row.buses():
                heights = buses.setdefault(net, [])
                if all(abs(self.absolute(row, y, bus) - other) > 1e-6 for other in heights):
                    heights.append(self.absolute(row, y, bus))
        nets = [net for net in self.ports] + sorted(net for net in buses if net not in self.ports)
        nets = [net for net in nets if net in self.ports or len(buses.get(net, [])) > 1]
        taken = list(self.strap_at.values()) + self.keep_clear
        cursor = self.strap_from
        for net in nets:
            if net not in self.strap_at:
                while any(abs(cursor - other) < TRACK - 1e-6 for other in taken):
                    cursor += TRACK
                self.strap_at[net] = snap(cursor)
                taken.append(cursor)
                cursor += TRACK
        assert max(self.strap_at[net] for net in nets) < self.width - 0.3, "straps overflow the block"

        # wells, closed up where two come nearer than their spacing rule
        wells = []
        for row, y in zip(self.rows, self.row_y):
            if row.kind == "p":
                well_top = row.top + 0.1 if row.tap_side == "gate" else row.top_w + 1.0
                wells.append(sorted((self.absolute(row, y, row.bottom), self.absolute(row, y, well_top))))
        wells.sort()
        for (low, high), (next_low, next_high) in zip(wells, wells[1:]):
            if next_low - high < 1.3:
                wells.append((high, next_low))
        for low, high in wells:
            self.canvas.box("nwell", x0, low, x1, high)

        for row, y, row_starts in zip(self.rows, self.row_y, starts):
            canvas = Flipped(self.canvas, y) if row.mirror else self.canvas
            implant = "psdm" if row.kind == "p" else "nsdm"
            tap_implant = "nsdm" if row.kind == "p" else "psdm"
            canvas.box(implant, x0, y - 0.125, x1, y + row.top_w + 0.125)
            if row.lvt:
                canvas.box("lvtn", x0, y - 0.4, x1, y + row.top_w + 0.4)
            for island, start in zip(row.islands, row_starts):
                draw_island(canvas, island, start, y, row)

            # body tap along the top of the row
            tap_y = y + row.tap_y
            canvas.box("tap", x0 + 0.3, tap_y, x1 - 0.3, tap_y + 0.41)
            canvas.box(tap_implant, x0, tap_y - 0.125, x1, tap_y + 0.535)
            tap_licons = spread(x0 + 0.3 + 0.12, x1 - 0.3 - 0.12, 0.17, 0.34)
            for cx in tap_licons:
                canvas.square("licon", cx, tap_y + 0.205, 0.17)
            canvas.box("li", tap_licons[0] - 0.165, tap_y + 0.12, tap_licons[-1] + 0.165, tap_y + 0.29)
            tap_mcons = spread(tap_licons[0] - 0.085, tap_licons[-1] + 0.085, 0.17, 0.36)
            for cx in tap_mcons:
                canvas.square("mcon", cx, tap_y + 0.205, 0.17)
            canvas.box("met1", tap_mcons[0] - 0.145, tap_y + 0.075, tap_mcons[-1] + 0.145, tap_y + 0.335)
            for cx in spread(tap_mcons[0], tap_mcons[-1], 0.15, 1.0):
                canvas.square("via", cx, tap_y + 0.205, 0.15)
            canvas.box("met2", x0 + 0.2, y + row.tap_bus - 0.16, x1 - 0.2, y + row.tap_bus + 0.16)

            # buses run only from the devices that use them to the net's strap
            for net, bus in list(row.sd_bus.items()) + list(row.gate_bus.items()):
                reach = []
                for island, start in zip(row.islands, row_starts):
                    if (net in island.metal_nets() and bus == row.sd_bus.get(net)) or \
                            (net in island.gate_nets() and bus == row.gate_bus.get(net)):
                        reach += [start, start + island.size()]
                if net in self.strap_at:
                    reach += [self.strap_at[net] - 0.3, self.strap_at[net] + 0.3]
                canvas.box("met2", min(reach), y + bus - 0.16, max(reach), y + bus + 0.16)

        # straps
        canvas = self.canvas
        self.straps = {}
        for net in nets:
            x = self.strap_at[net]
            heights = buses.get(net, [])
            low, high = min(heights) - 0.2, max(heights) + 0.2
            if self.ports.get(net) in ("down", "through"):
                low = 0.0
            if self.ports.get(net) in ("up", "through"):
                high = self.height
            canvas.box("met3", x - 0.19, low, x + 0.19, high)
            for bus in heights:
                canvas.square("via2", x, bus, 0.2)
            self.straps[net] = (x, low, high)


# circuit blocks

def split(total_fingers, rows):
    assert total_fingers % (2 * rows) == 0, "fingers must split into even rows"
    return total_fingers // rows


def stage_block(layout):
    src_w, sink_w = SOURCE_W / SOURCE_FINGERS, SINK_W / SINK_FINGERS
    rows = []

    # switches and latch at the foot of the stage, P half left of the centre and N half right
    # the n row has its tap below and the p row is mirrored onto the same gate buses, so each output joins its two
    # rows across the gate buses alone
    switch_n, latch_n = SWITCH_N_W / SWITCH_N_FINGERS, LATCH_N_W / LATCH_N_FINGERS
    switch_p, latch_p = SWITCH_P_W / SWITCH_P_FINGERS, LATCH_P_W / LATCH_P_FINGERS
    gate_order = [("INP", "INN"), "OUTN", "OUTP"]
    rows.append(Row("n", [
        Island("inp", switch_n, SWITCH_L, fingers("sinkp", "OUTP", SWITCH_N_FINGERS), "INP"),
        Island("lnp", latch_n, SWITCH_L, fingers("sinkp", "OUTP", LATCH_N_FINGERS), "OUTN"),
        Island("lnn", latch_n, SWITCH_L, fingers("sinkn", "OUTN", LATCH_N_FINGERS), "OUTP"),
        Island("inn", switch_n, SWITCH_L, fingers("sinkn", "OUTN", SWITCH_N_FINGERS), "INN"),
    ], centre_gap=SWITCH_GAP, slots={"OUTP": 0, "OUTN": 0, "sinkp": -1, "sinkn": -1}, gate_order=gate_order,
        tap_side="diff", align="gate", lvt=SWITCH_N_LVT))
    rows.append(Row("p", [
        Island("ipp", switch_p, SWITCH_L, fingers("rail", "OUTP", SWITCH_P_FINGERS), "INP"),
        Island("lpp", latch_p, SWITCH_L, fingers("rail", "OUTP", LATCH_P_FINGERS), "OUTN"),
        Island("lpn", latch_p, SWITCH_L, fingers("rail", "OUTN", LATCH_P_FINGERS), "OUTP"),
        Island("ipn", switch_p, SWITCH_L, fingers("rail", "OUTN", SWITCH_P_FINGERS), "INN"),
    ], centre_gap=SWITCH_GAP, slots={"OUTP": 0, "OUTN": 0, "rail": -1}, gate_order=gate_order[::-1],
        tap_side="diff", align="gate", mirror=True, share_gates=True))

    # source rows
    for _ in range(SOURCE_ROWS):
        nets = fingers("VDD", "rail", split(SOURCE_FINGERS, SOURCE_ROWS))
        rows.append(Row("p", [Island("source", src_w, SOURCE_L, nets, "VBP", lvt=SOURCE_LVT)],
                        lvt=SOURCE_LVT, slots={"VDD": 0, "rail": -1}))

    # sinks, one half per row in ABBA order so both halves share one centroid
    for net in (["sinkp", "sinkn", "sinkn", "sinkp"] * SINK_ROWS)[:SINK_ROWS]:
        nets = fingers("VSS", net, split(2 * SINK_FINGERS, SINK_ROWS))
        rows.append(Row("n", [Island("sink", sink_w, SINK_L, nets, "VBN", lvt=SINK_LVT)], lvt=SINK_LVT,
                        slots={"VSS": 0, net: -1}))

    ports = {"INP": "inside", "OUTP": "inside", "OUTN": "inside", "INN": "inside",
             "VDD": "up", "VSS": "up", "VBP": "up", "VBN": "up"}
    width = snap(max(row.span() for row in rows))
    centre = width / 2
    strap_at = {"INP": centre - 1.5 * STRAP_PITCH, "OUTP": centre - 0.5 * STRAP_PITCH,
                "OUTN": centre + 0.5 * STRAP_PITCH, "INN": centre + 1.5 * STRAP_PITCH}

    # sinkn is strapped on its own side, so the sink buses of both halves share one height
    strap_at["sinkn"] = width - 0.8

    # rail strap away from the bias straps
    strap_at["rail"] = centre + 2.5
    return Block(layout, "ring_stage", rows, ports, width=width, strap_at=strap_at)


def switch_block(layout, width, strap_at):
    islands = [
        Island("s0", 2.0, 0.15, ["bot0", "VSS"], "S0"),
        Island("s1", 2.0, 0.15, fingers("VSS", "bot1", 2), "S1"),
        Island("s2", 2.0, 0.15, fingers("VSS", "bot2", 4), "S2"),
    ]
    ports = {"S0": "down", "S1": "down", "S2": "down", "VSS": "down", "bot0": "up", "bot1": "up", "bot2": "up"}
    return Block(layout, "band_switches", [Row("n", islands)], ports, width=width, strap_at=strap_at)


def bank_cell(layout, width, room):
    """Seven MIM units in one column over their three switches, with room between them for the node's own
    devices."""
    canvas = Canvas(layout, "band_bank")
    centre = snap(width / 2)
    side = min(RISER, snap(width - 0.8 - centre))
    risers = {"bot2": centre - side, "bot0": centre - side + TRACK, "bot1": centre + side}
    switches = switch_block(layout, width, risers)
    canvas.place(switches.canvas, 0, 0)

    # unit order from the bottom, bits 1 and 2 share a centroid
    order = ["bot0", "bot2", "bot1", "bot2", "bot2", "bot1", "bot2"]
    unit, gap, margin = MIM_UNIT, 0.84, 0.14
    room_y = switches.height + 0.2
    plate_y0 = snap(room_y + room + PLATE_CLEAR + 0.4)
    first = plate_y0 + margin
    units = [first + i * (unit + gap) for i in range(len(order))]
    plate_y1 = units[-1] + unit + margin
    canvas.box("met3", centre - unit / 2 - margin, plate_y0, centre + unit / 2 + margin, plate_y1)

    # one via3 at the edge of each unit, on a short met4 tab from its riser
    # met4 over the bottom plate couples the ring node to the switched plate in the extraction, capm or not, so
    # the tabs stay short and the risers keep well clear of the plate
    tabs = {}
    for net, y in zip(order, units):
        canvas.box("capm", centre - unit / 2, y, centre + unit / 2, y + unit)
        side_x = centre + unit / 2 - 0.24 if net == "bot1" else centre - unit / 2 + 0.24
        via = (side_x, y + unit / 2)
        canvas.square("via3", via[0], via[1], 0.2)
        tabs.setdefault(net, []).append(via)

    via_y = plate_y0 - PLATE_CLEAR - 0.3
    for net, x in risers.items():
        strap_x, low, high = switches.straps[net]
        canvas.box("met3", x - 0.19, high - 0.2, x + 0.19, via_y + 0.25)
        canvas.square("via3", x, via_y, 0.2)
        top = max(vy for vx, vy in tabs[net])
        canvas.box("met4", x - 0.2, via_y - 0.2, x + 0.2, top + 0.165)
        for vx, vy in tabs[net]:
            canvas.box("met4", min(x - 0.2, vx - 0.165), vy - 0.165, max(x + 0.2, vx + 0.165), vy + 0.165)

    bank = {
        "canvas": canvas, "switches": switches, "centre": centre, "plate": (centre - unit / 2 - margin, plate_y0,
                                                                            centre + unit / 2 + margin, plate_y1),
        "height": plate_y1, "room": room_y, "risers": list(risers.values()),
    }
    return bank


def node_block(layout, node, width, node_x, keep_clear=()):
    """Reset switches of one node, and on P2, P4, N2 and N4 the dummy buffer input.

    The devices on the node sit in the top pair of rows, a p row with its tap below and an n row mirrored
    onto the same gate buses, next to the node strap, which is right of them on a P node and left on an N
    node. The rest of the dummy chain sits in a pair below.
    """
    reset_n, reset_p = ("enb", "VDD") if node in ("P1", "P3") else ("VSS", "EN")
    upper_n = [Island("rn", 0.5, 0.15, [node, "VSS"], reset_n)]
    upper_p = [Island("rp", 0.5, 0.15, [node, "VDD"], reset_p)]
    ports = {net: "down" for net in ("VDD", "VSS", "EN" if reset_p == "EN" else "enb")}
    ports[node] = "up"
    upper_gates = [reset_n, reset_p, ()]
    rows = []
    if node in ("P2", "P4", "N2", "N4"):
        tag = node.lower()
        d1, d2, d3 = "d1_" + tag, "d2_" + tag, "d3_" + tag
        upper_n.append(Island("d1n", 1.2, 0.25, [d1, "VSS"], node))
        upper_p.append(Island("d1p", 2.4, 0.25, [d1, "VDD"], node))
        upper_gates[-1] = node
        lower_gates = [d1, d2]
        rows.append(Row("n", [Island("d2n", 1.0, 0.15, [d2, "VSS"], d1), Island("d3n", 2.0, 0.15, [d3, "VSS"], d2)],
                        slots={d2: 0, d3: 1, "VSS": 2}, gate_order=lower_gates, tap_side="diff"))
        rows.append(Row("p", [Island("d2p", 2.0, 0.15, [d2, "VDD"], d1), Island("d3p", 4.0, 0.15, [d3, "VDD"], d2)],
                        slots={d2: 0, d3: 1, "VDD": 2}, gate_order=lower_gates[::-1], tap_side="diff",
                        mirror=True, share_gates=True))
    if node.startswith("P"):
        place = {"end": node_x - 0.8}
        upper_n, upper_p = upper_n[::-1], upper_p[::-1]
    else:
        place = {"start": node_x + 0.8}

    # the same top pair on every node, dummy or not, so that neighbouring blocks line up
    inner = "d1_" + node.lower()
    rows.append(Row("p", upper_p, top_w=2.4, sd_slots=3, slots={node: 0, inner: 1, "VDD": 2},
                    gate_order=upper_gates, tap_side="diff", align="gate", **place))
    rows.append(Row("n", upper_n, top_w=1.2, sd_slots=3, slots={node: 0, inner: 1, "VSS": 2},
                    gate_order=upper_gates[::-1], tap_side="diff", align="gate", mirror=True, share_gates=True,
                    **place))
    return Block(layout, "node_" + node.lower(), rows, ports, width=width, strap_at={node: node_x},
                 strap_from=0.5, keep_clear=keep_clear)


def periphery_block(layout):
    n_islands, p_islands = [], []
    for bit in range(3):
        n_islands.append(Island("bn%d" % bit, 1.0, 0.15, ["s%d" % bit, "VSS"], "BAND%d" % bit))
        p_islands.append(Island("bp%d" % bit, 2.0, 0.15, ["s%d" % bit, "VDD"], "BAND%d" % bit))
    n_islands.append(Island("enn", 2.0, 0.15, ["enb", "VSS"], "EN"))
    p_islands.append(Island("enp", 2.0, 0.15, fingers("VDD", "enb", 2), "EN"))
    ports = {net: "up" for net in ("s0", "s1", "s2", "BAND0", "BAND1", "BAND2", "EN", "enb", "VDD", "VSS")}
    return Block(layout, "band_select", [Row("n", n_islands), Row("p", p_islands)], ports)


# assembly

STAGE_NETS = {
    1: {"INP": "N4", "INN": "P4", "OUTP": "P1", "OUTN": "N1"},
    2: {"INP": "P1", "INN": "N1", "OUTP": "P2", "OUTN": "N2"},
    3: {"INP": "P2", "INN": "N2", "OUTP": "P3", "OUTN": "N3"},
    4: {"INP": "P3", "INN": "N3", "OUTP": "P4", "OUTN": "N4"},
}
STAGE_ORDER = [1, 4, 2, 3]
NODES = ["P1", "N1", "P2", "N2", "P3", "N3", "P4", "N4"]


class Channel:
    """Horizontal met4 tracks that straps from the blocks above and below drop onto.

    A lane holds one net, or a tuple of nets that never overlap along it. Each net's track runs only between
    its outermost drops, and is drawn by finish().
    """

    def __init__(self, canvas, lanes, y, pitch=CHANNEL_PITCH, downward=False):
        self.canvas = canvas
        self.track = {}
        self.lane = {}
        step = -pitch if downward else pitch
        cursor = y + step / 2
        for index, lane in enumerate(lanes):
            for net in (lane if isinstance(lane, tuple) else (lane,)):
                self.track[net] = snap(cursor)
                self.lane[net] = index
            cursor += step
        self.top = cursor - step / 2
        self.reach = {net: [] for net in self.track}
        self.straps = []

    def drop(self, net, x, end, width=0.38, clear=0.3):
        """A met3 strap at x from height end onto the track of net."""
        ty = self.track[net]
        low, high = min(end, ty - 0.2), max(end, ty + 0.2)
        if high - low < 0.7:
            low, high = (low + high) / 2 - 0.35, (low + high) / 2 + 0.35
        self.canvas.box("met3", x - width / 2, low, x + width / 2, high)
        self.canvas.square("via3", x, ty, 0.2)
        self.reach[net].append(x)
        self.straps.append((x - width / 2, x + width / 2, clear))

    def touch(self, net, x):
        self.reach[net].append(x)

    def finish(self):
        spans = {}
        for net, ty in self.track.items():
            x0, x1 = min(self.reach[net]) - 0.4, max(self.reach[net]) + 0.4
            self.canvas.box("met4", x0, ty - 0.2, x1, ty + 0.2)
            spans.setdefault(self.lane[net], []).append((x0, x1))
        for lane in spans.values():
            lane.sort()
            for (a0, a1), (b0, b1) in zip(lane, lane[1:]):
                assert b0 - a1 >= 1.0, "nets overlap on a shared lane at x %.2f" % a1
        ordered = sorted(self.straps)
        for (a0, a1, clear_a), (b0, b1, clear_b) in zip(ordered, ordered[1:]):
            assert b0 - a1 >= max(clear_a, clear_b) - 1e-6, "straps too close in a channel at x %.2f" % a1

    def left(self, net):
        return min(self.reach[net]) - 0.2


def core_cell(layout):
    canvas = Canvas(layout, "ring_core")
    stage = stage_block(layout)
    pitch = stage.width
    column = snap(pitch / 2)
    select = periphery_block(layout)
    right = 4 * pitch
    risers = {"VDD": -1.0, "VSS": -1.8, "EN": -2.6, "enb": -3.4}

    # band select and its channel
    select_x = right + 1.0
    canvas.place(select.canvas, select_x, 0.0)
    channel_b = Channel(canvas, ["VSS", "VDD", "s0", "s1", "s2", "BAND0", "BAND1", "BAND2", "EN", "enb"],
                        select.height + 1.0)
    for net in select.ports:
        x, low, high = select.straps[net]
        channel_b.drop(net, select_x + x, high - 0.2)

    # banks, each under its own node, with the node's reset and dummy devices under the plate
    columns = []
    for index in STAGE_ORDER:
        columns += [STAGE_NETS[index]["OUTP"], STAGE_NETS[index]["OUTN"]]
    probe = bank_cell(db.Layout(), column, 0.0)
    node_at = {"P": snap(probe["plate"][2] - NODE_INSET), "N": snap(probe["plate"][0] + NODE_INSET)}
    blocks = {node: node_block(layout, node, column, node_at[node[0]], probe["risers"]) for node in columns}

    # node blocks at the top of the room, their supply tracks along its bottom, clear of the node straps
    room = max(block.height for block in blocks.values()) + 4 * CHANNEL_PITCH + 0.4
    bank = bank_cell(layout, column, room)
    bank_y = snap(channel_b.top + 1.0)
    plate_bottom = bank_y + bank["plate"][1]
    plate_top = bank_y + bank["plate"][3]
    room_top = bank_y + bank["room"] + room
    supplies = Channel(canvas, ["VDD", "VSS", "EN", "enb"], bank_y + bank["room"] + 0.2)
    for position, node in enumerate(columns):
        bx, block = position * column, blocks[node]
        canvas.place(bank["canvas"], bx, bank_y)
        for net, track in (("S0", "s0"), ("S1", "s1"), ("S2", "s2"), ("VSS", "VSS")):
            x, low, high = bank["switches"].straps[net]
            channel_b.drop(track, bx + x, bank_y + low + 0.2)
        by = room_top - block.height
        canvas.place(block.canvas, bx, by)
        node_x = node_at[node[0]]
        canvas.box("met3", bx + node_x - 0.19, room_top - 0.3, bx + node_x + 0.19, plate_bottom + 0.5)
        for net in block.ports:
            if net != node:
                x, low, high = block.straps[net]
                supplies.drop(net, bx + x, by + low + 0.2)

    # stages in the order 1, 4, 2, 3, over the plates
    stage_y = snap(plate_top + RING_GUARD)
    channel_t_y = stage_y + stage.height + 1.0
    channel_t = Channel(canvas, ["VDD", "VSS", "VBP", "VBN"], channel_t_y)
    for slot in range(len(STAGE_ORDER)):
        canvas.place(stage.canvas, slot * pitch, stage_y)
        for port in ("VDD", "VSS", "VBP", "VBN"):
            x, low, high = stage.straps[port]
            channel_t.drop(port, slot * pitch + x, stage_y + high - 0.2)

    # ring lanes over the stages' switch rows, each node dropping from its lane straight into its plate
    x, low, high = stage.straps["INP"]
    channel_a = Channel(canvas, RING_LANES, stage_y + (low + high) / 2 + RING_PITCH / 2 + LANE_RAISE,
                        pitch=RING_PITCH, downward=True)
    assert min(channel_a.track.values()) - 0.2 > stage_y + 0.2, "ring lanes below the stages"
    for slot, index in enumerate(STAGE_ORDER):
        for port, node in STAGE_NETS[index].items():
            x, low, high = stage.straps[port]
            channel_a.drop(node, slot * pitch + x, stage_y + (low + high) / 2)
    for position, node in enumerate(columns):
        channel_a.drop(node, position * column + node_at[node[0]], plate_top - 0.5)

    # supplies and reset lines down the left edge
    for net, x in risers.items():
        low = channel_b.track[net]
        high = channel_t.track[net] if net in channel_t.track else supplies.track[net]
        canvas.box("met3", x - 0.19, low - 0.2, x + 0.19, high + 0.2)
        for channel in (channel_b, supplies, channel_t):
            if net in channel.track:
                canvas.square("via3", x, channel.track[net], 0.2)
                channel.touch(net, x)
    for channel in (channel_b, supplies, channel_a, channel_t):
        channel.finish()

    # ports
    for net in NODES:
        canvas.label("met4", net, channel_a.left(net), channel_a.track[net])
    for net in ["VDD", "VSS", "VBP", "VBN"]:
        canvas.label("met4", net, channel_t.left(net), channel_t.track[net])
    for net in ["BAND0", "BAND1", "BAND2", "EN"]:
        canvas.label("met4", net, channel_b.left(net), channel_b.track[net])
    canvas.width, canvas.height = right + 1.0 + select.width + 4.0, channel_t.top
    return canvas


def draw_png(gds, png, size=(640, 960)):
    """A small picture of the layout, in the kit's layer colours."""
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, *size)


def label_straps(block):
    for net in block.ports:
        x, low, high = block.straps[net]
        block.canvas.label("met3", net, x, high - 0.3)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/ring_core.gds")
    parser.add_argument("--png", default="doc/figures/ring_core.png")
    parser.add_argument("--cell", default="ring_core", help="ring_core, or one block alone for a check")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    if args.cell == "ring_stage":
        top = stage_block(layout)
        label_straps(top)
    elif args.cell == "band_bank":
        bank = bank_cell(layout, 12.25, 0.0)
        top = bank["canvas"]
        for net in ("S0", "S1", "S2", "VSS"):
            x, low, high = bank["switches"].straps[net]
            top.label("met3", net, x, low + 0.3)
        x0, y0, x1, y1 = bank["plate"]
        top.label("met3", "NODE", (x0 + x1) / 2, y1 - 0.2)
        top.width, top.height = 12.25, bank["height"]
    else:
        top = core_cell(layout)
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    if args.cell == "ring_core" and args.png:
        draw_png(args.gds, args.png)
    print("wrote", args.gds, "width %.2f height %.2f" % (top.width, top.height))


if __name__ == "__main__":
    main()
