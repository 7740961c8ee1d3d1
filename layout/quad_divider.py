#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# quad_divider.py    Layout of the CML quadrature divider
# -----------------------------------------------------------------------------

import argparse
from pathlib import Path

import gdstk

# -----------------------------------------------------------------------------
# Kit layers (libs.tech/klayout/tech/sg13g2.map)
# -----------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
PSD       = (14, 0)
SALBLOCK  = (28, 0)
EXTBLOCK  = (111, 0)
POLYRES   = (128, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
MIM       = (36, 0)
VMIM      = (129, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
BOUNDARY  = (189, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]
PIN, LABEL = 2, 25

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred in it."""
        pitch = size + space
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (nx - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, upper, x0, y0, x1, y1):
        """Vias from metal index lower up to upper over the box, with metal on every level."""
        for level in range(lower, upper + 1):
            self.pad(METALS[level], x0, y0, x1, y1)
            if level < upper:
                self.cuts(VIAS[level], x0, y0, x1, y1, 0.19, 0.29)

    def pad(self, layer, x0, y0, x1, y1):
        """Metal over a via array: 0.05 of enclosure, and at least the 0.144 um2 of the smallest area."""
        grow_x = max(0.05, (0.40 - (x1 - x0)) / 2)
        grow_y = max(0.05, (0.40 - (y1 - y0)) / 2)
        self.box(layer, x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)

    def wire(self, layer, x0, y0, x1, y1, width):
        """A horizontal or vertical wire between two points, ends extended by half its width."""
        half = width / 2
        self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def stack(self, lower, upper, x, y, nx=1, ny=1):
        """A via stack centred on (x, y), nx by ny cuts on every level."""
        pitch = 0.48
        width, height = (nx - 1) * pitch + 0.19, (ny - 1) * pitch + 0.19
        self.via(lower, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box((layer[0], PIN), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=LABEL))

    def save(self, path, margin=0.5):
        """Add the cell boundary and write the cell with its lower left corner at the origin."""
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box(BOUNDARY, x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        shift = (-snap(x0 - margin), -snap(y0 - margin))
        for polygon in self.cell.polygons:
            polygon.translate(shift)
        for label in self.cell.labels:
            label.origin = (label.origin[0] + shift[0], label.origin[1] + shift[1])
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(str(path))


# -----------------------------------------------------------------------------
# Transistor rows
# -----------------------------------------------------------------------------

END_DIFF   = 0.34    # active edge to the first gate: enclosure, contact, contact to gate
INNER_DIFF = 0.38    # between gates: contact to gate on both sides
STRIPE     = 0.16    # metal1 on each diffusion, as wide as its contacts
LANDING    = 0.21    # metal1 under a via1
ENDCAP     = 0.18
BAR        = 0.36    # gate end to a gate bar of the other net


class Row:
    """One row of NMOS fingers on a common active, with its diffusions and gates."""

    def __init__(self, layout, x0, y0, finger, length, gates, diffusions, top=None, bottom=None):
        assert len(diffusions) == len(gates) + 1
        self.x0, self.y0, self.y1 = x0, y0, y0 + finger
        self.top, self.bottom = top, bottom
        self.gates, self.stripes = [], []

        x = x0 + END_DIFF
        for net in gates:
            self.gates.append((x, x + length, net))
            x += length + INNER_DIFF
        self.x1 = x - INNER_DIFF + END_DIFF

        centres = [x0 + 0.15] + [right + INNER_DIFF / 2 for _, right, _ in self.gates[:-1]] + [self.x1 - 0.15]
        self.stripes = list(zip(centres, diffusions))
        self.draw(layout, length)

    def stripe_x(self, net):
        return [x for x, name in self.stripes if name == net]

    def gate_x(self, net):
        return [(left + right) / 2 for left, right, name in self.gates if name == net]

    def bar_y(self, net):
        """Centre of the metal1 bar that joins the gates of net."""
        return self.y1 + 0.51 if net == self.top else self.y0 - 0.51

    def draw(self, layout, length):
        y0, y1 = self.y0, self.y1
        layout.box(ACTIV, self.x0, y0, self.x1, y1)

        # diffusion contacts and stripes
        count = int((y1 - y0 - 0.30) / 0.34 + 1e-6) + 1
        first = (y0 + y1 - (count - 1) * 0.34 - 0.16) / 2
        for x, _ in self.stripes:
            for k in range(count):
                layout.box(CONT, x - 0.08, first + k * 0.34, x + 0.08, first + k * 0.34 + 0.16)
            layout.box(METAL1, x - STRIPE / 2, y0, x + STRIPE / 2, y1)

        # gates, joined by a poly bar above (top net) or below (bottom net)
        for side, net in ((+1, self.top), (-1, self.bottom)):
            centres = self.gate_x(net) if net else []
            if not centres:
                continue
            edge = y1 if side > 0 else y0
            layout.box(GATPOLY, centres[0] - 0.15, edge + side * BAR, centres[-1] + 0.15, edge + side * (BAR + 0.30))
            layout.box(METAL1, centres[0] - 0.15, edge + side * 0.38, centres[-1] + 0.15, edge + side * 0.64)
            for x in centres:
                layout.box(CONT, x - 0.08, edge + side * 0.43, x + 0.08, edge + side * 0.59)

        for n, (left, right, net) in enumerate(self.gates):
            low = y0 - (BAR + 0.30 if net == self.bottom else ENDCAP)
            high = y1 + (BAR + 0.30 if net == self.top else ENDCAP)
            if net not in (self.top, self.bottom):
                low = self.dummy(layout, n, left, right, net)
            layout.box(GATPOLY, left, low, right, high)

    def dummy(self, layout, n, left, right, net):
        """Tie an end gate to the diffusion beside it, below the row, so that it is a shorted dummy."""
        outer = n if n == 0 else n + 1
        x, name = self.stripes[outer]
        assert name == net and n in (0, len(self.gates) - 1), "a gate of no bar must be a row's end dummy"
        centre, y0 = (left + right) / 2, self.y0
        layout.box(GATPOLY, centre - 0.15, y0 - 0.53, centre + 0.15, y0 - 0.23)
        layout.box(CONT, centre - 0.08, y0 - 0.46, centre + 0.08, y0 - 0.30)
        inner, outer_edge = (centre + 0.08, x - STRIPE / 2) if n == 0 else (centre - 0.08, x + STRIPE / 2)
        layout.box(METAL1, inner, y0 - 0.51, outer_edge, y0 - 0.25)
        layout.box(METAL1, x - STRIPE / 2, y0 - 0.51, x + STRIPE / 2, y0)
        return y0 - 0.53

    def rail(self, layout, net, y, width, left=None, right=None):
        """A metal2 rail across the row at height y, with via1 on every stripe of net."""
        xs = self.stripe_x(net)
        left = min(xs) - 0.2 if left is None else left
        right = max(xs) + 0.2 if right is None else right
        layout.box(METAL2, left, y - width / 2, right, y + width / 2)
        count = max(1, int((width - 0.10 - 0.19) / 0.41 + 1e-6) + 1)
        span = (count - 1) * 0.41 / 2
        for x in xs:
            layout.box(METAL1, x - LANDING / 2, y - span - 0.145, x + LANDING / 2, y + span + 0.145)
            for k in range(count):
                yc = y - span + k * 0.41
                layout.box(VIA1, x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)


# -----------------------------------------------------------------------------
# Passives and ties
# -----------------------------------------------------------------------------

def rppd(layout, x, y, width, length, vertical=True):
    """The kit's rppd: body from (x, y), heads of 0.43 beyond it with a contact bar each.
    Returns the centres of the two heads' metal1."""

    def put(layer, u0, v0, u1, v1):
        if vertical:
            layout.box(layer, x + u0, y + v0, x + u1, y + v1)
        else:
            layout.box(layer, x + v0, y + u0, x + v1, y + u1)

    put(POLYRES, 0, 0, width, length)
    put(GATPOLY, 0, -0.43, width, 0)
    put(GATPOLY, 0, length, width, length + 0.43)
    put(SALBLOCK, -0.20, 0, width + 0.20, length)
    put(PSD, -0.18, -0.61, width + 0.18, length + 0.61)
    put(EXTBLOCK, -0.20, 0, width + 0.20, length)
    put(EXTBLOCK, -0.18, -0.61, width + 0.18, 0)
    put(EXTBLOCK, -0.18, length, width + 0.18, length + 0.61)
    for v in (-0.36, length + 0.20):
        put(CONT, 0.07, v, width - 0.07, v + 0.16)
    put(METAL1, 0.02, -0.43, width - 0.02, -0.13)
    put(METAL1, 0.02, length + 0.13, width - 0.02, length + 0.43)
    ends = [(width / 2, -0.28), (width / 2, length + 0.28)]
    return [(x + u, y + v) if vertical else (x + v, y + u) for u, v in ends]


def cmim(layout, x, y, width, length):
    """The kit's cap_cmim: Metal5 bottom plate, TopMetal1 top plate through Vmim."""
    layout.box(MIM, x, y, x + width, y + length)
    layout.box(METAL5, x - 0.6, y - 0.6, x + width + 0.6, y + length + 0.6)
    layout.box(TOPMETAL1, x + 0.33, y + 0.33, x + width - 0.33, y + length - 0.33)
    layout.cuts(VMIM, x + 0.75, y + 0.75, x + width - 0.75, y + length - 0.75, 0.42, 0.84)


def ptap_ring(layout, x0, y0, x1, y1, width=0.6):
    """Substrate ties around a box: p+ active, contacts and metal1."""
    sides = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width))
    for bx0, by0, bx1, by1 in sides:
        layout.box(ACTIV, bx0, by0, bx1, by1)
        layout.box(METAL1, bx0, by0, bx1, by1)
        layout.box(PSD, bx0 - 0.03, by0 - 0.03, bx1 + 0.03, by1 + 0.03)
        layout.cuts(CONT, bx0 + 0.1, by0 + 0.1, bx1 - 0.1, by1 - 0.1, 0.16, 0.20)


# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------


# Heights of the transistor rows from the bottom of the substrate ring
TAIL_ROWS  = (2.0, 11.4)
TAIL_WIDTH = 8.0
CLOCK_Y, DATA_Y, CROSS_Y = 21.9, 27.8, 34.7
RING_TOP   = 39.0
INNER      = 2.6      # centre line to the inner end of a latch row
ROW_WIDTH  = 2 * 0.34 + 18 * 0.13 + 17 * 0.38
RING_X     = INNER + ROW_WIDTH + 1.2
BIAS_X     = INNER + ROW_WIDTH + 0.9

# Centre trunks of the outputs, in x from the centre line
OUTPUTS = {"in": -1.8, "ip": -0.6, "qp": 0.6, "qn": 1.8}

# Nets of each latch by role; the slave is the master mirrored about the centre line
MASTER = dict(side=-1, tail="tailm", track="trackm", hold="holdm", clock_track="gckp", clock_hold="gckn",
              out_a="in", out_b="ip", data_a="qn", data_b="qp")
SLAVE = dict(side=+1, tail="tails", track="tracks", hold="holds", clock_track="gckn", clock_hold="gckp",
             out_a="qn", out_b="qp", data_a="ip", data_b="in")

# Outer trunks, in x outward from a latch row's outer end
OUTER = {"track": 0.9, "hold": 1.8, "tail": 2.9, "clock_track": 3.9, "clock_hold": 5.6}


def units(pattern, source, drains, gate_nets):
    """Source-drain-source units, one letter a unit, with a shorted dummy at each end."""
    gates, diffusions = [source], [source, source]
    for letter in pattern:
        gates += [gate_nets[letter]] * 2
        diffusions += [drains[letter], source]
    return gates + [source], diffusions + [source]


def vertical(layout, x, y0, y1, width=0.5):
    layout.wire(METAL3, x, y0, x, y1, width)


def to_trunk(layout, x_from, x_to, y, width=0.3):
    """A metal2 stub at height y from x_from to a metal3 trunk at x_to."""
    layout.wire(METAL2, x_from, y, x_to, y, width)
    layout.stack(1, 2, x_to, y)


def bar_end(layout, row, net, toward):
    """Via1 on the left (toward -1) or right end of a gate bar. Returns its place."""
    centres = row.gate_x(net)
    x = centres[-1] if toward > 0 else centres[0]
    y = row.bar_y(net)
    layout.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    layout.box(METAL2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    return x, y


# -----------------------------------------------------------------------------
# Latches
# -----------------------------------------------------------------------------

def latch(layout, nets):
    """Clock switches, data pair and cross pair of one latch, with their rails and trunks."""
    side = nets["side"]
    x0 = INNER if side > 0 else -INNER - ROW_WIDTH
    outer_end = x0 + ROW_WIDTH if side > 0 else x0
    outer = {role: outer_end + side * step for role, step in OUTER.items()}

    def row(y, finger, source, drains, top, bottom):
        gates, diffusions = units("ABBAABBA", nets[source], {k: nets[v] for k, v in drains.items()},
                                  {"A": nets[top], "B": nets[bottom]})
        return Row(layout, x0, y, finger, 0.13, gates, diffusions, top=nets[top], bottom=nets[bottom])

    clock = row(CLOCK_Y, 3.0, "tail", {"A": "track", "B": "hold"}, "clock_track", "clock_hold")
    data = row(DATA_Y, 4.0, "track", {"A": "out_a", "B": "out_b"}, "data_a", "data_b")
    cross = row(CROSS_Y, 3.0, "hold", {"A": "out_a", "B": "out_b"}, "out_b", "out_a")

    # rails: sources and switched currents outward, outputs inward
    rails = [(clock, "tail", 0.5, 0.6), (clock, "track", 1.5, 0.6), (clock, "hold", 2.5, 0.6),
             (data, "track", 0.6, 0.8), (data, "out_a", 2.1, 0.4), (data, "out_b", 3.4, 0.4),
             (cross, "hold", 0.5, 0.6), (cross, "out_a", 1.6, 0.4), (cross, "out_b", 2.6, 0.4)]
    for made, role, height, thickness in rails:
        net, y = nets[role], made.y0 + height
        x = outer[role] if role in outer else OUTPUTS[net]
        xs = made.stripe_x(net)
        made.rail(layout, net, y, thickness, left=min(x, min(xs) - 0.2), right=max(x, max(xs) + 0.2))
        layout.stack(1, 2, x, y)

    # clock bars to the outer trunks
    for role in ("clock_track", "clock_hold"):
        x, y = bar_end(layout, clock, nets[role], side)
        to_trunk(layout, x, outer[role], y)

    # cross pair bars to their own outputs
    for role in ("out_a", "out_b"):
        x, y = bar_end(layout, cross, nets[role], -side)
        to_trunk(layout, x, OUTPUTS[nets[role]], y)

    # data pair bars cross to the other latch's outputs on tracks of their own
    for role, level in (("data_a", data.y1 + (1.1 if side < 0 else 1.7)),
                        ("data_b", data.y0 - (2.0 if side < 0 else 1.4))):
        x, y = bar_end(layout, data, nets[role], -side)
        layout.wire(METAL2, x, y, x, level, 0.3)
        to_trunk(layout, x, OUTPUTS[nets[role]], level)

    # trunks
    vertical(layout, outer["track"], clock.y0 + 1.5, data.y0 + 0.6, 0.6)
    vertical(layout, outer["hold"], clock.y0 + 2.5, cross.y0 + 0.5, 0.6)
    vertical(layout, outer["clock_track"], CAP_LINES[nets["clock_track"]], clock.bar_y(nets["clock_track"]), 0.4)
    vertical(layout, outer["clock_hold"], CAP_LINES[nets["clock_hold"]], clock.bar_y(nets["clock_hold"]), 0.4)
    return outer


# -----------------------------------------------------------------------------
# Tails and bias mirror
# -----------------------------------------------------------------------------

def tails(layout, tail_x):
    """Each tail in its own half of two rows, mirrored as the latches are, the diode at the upper row's end."""
    rows = []
    for y, half in zip(TAIL_ROWS, (6, 7)):
        gates, diffusions = units("M" * half + "S" * half, "vss", {"M": "tailm", "S": "tails"},
                                  {"M": "ibias", "S": "ibias"})
        if half == 7:
            gates, diffusions = gates[:-1] + ["ibias", "ibias"], diffusions[:-1] + ["ibias", "ibias"]

        # the vss diffusion between the halves sits on the centre line
        middle = 2 * half + 1
        x0 = -(END_DIFF + middle * 0.3 + (middle - 1) * INNER_DIFF + INNER_DIFF / 2)
        made = Row(layout, x0, y, TAIL_WIDTH, 0.3, gates, diffusions, bottom="ibias")
        rows.append(made)

        # rails: about 1 mA of a tail in each row
        for height in (1.2, 6.8):
            made.rail(layout, "vss", y + height, 1.2, left=-RING_X - 0.3, right=RING_X + 0.3)
            for x in (-RING_X - 0.3, RING_X + 0.3):
                layout.stack(0, 1, x, y + height, ny=2)
        made.rail(layout, "tailm", y + 4.0, 1.2, left=-tail_x - 0.4)
        made.rail(layout, "tails", y + 4.0, 1.2, right=tail_x + 0.4)
        for x in (-tail_x, tail_x):
            layout.stack(1, 2, x, y + 4.0, ny=2)

        # gate bar out to the bias trunk
        x, y_bar = bar_end(layout, made, "ibias", -1)
        to_trunk(layout, x, -BIAS_X, y_bar)

    # diode drain onto its gate bar
    upper = rows[1]
    drains = upper.stripe_x("ibias")
    layout.box(METAL1, drains[0] - STRIPE / 2, upper.y0 - 0.64, drains[-1] + STRIPE / 2, upper.y0)

    vertical(layout, -BIAS_X, rows[0].bar_y("ibias"), rows[1].bar_y("ibias"), 0.5)
    for x in (-tail_x, tail_x):
        vertical(layout, x, TAIL_ROWS[0] + 4.0, CLOCK_Y + 0.5, 0.8)
    return rows


# -----------------------------------------------------------------------------
# Loads and outputs
# -----------------------------------------------------------------------------

LOAD_Y, TOP_Y = 41.6, 47.1
FAN = {"in": 40.1, "qn": 40.1, "ip": 40.7, "qp": 40.7}
LOAD_X = {"in": -11.6, "ip": -6.6, "qp": 2.6, "qn": 7.6}


def loads(layout):
    top = LOAD_Y + 4.04 + 0.28
    for net, x in LOAD_X.items():
        bottom, _ = rppd(layout, x, LOAD_Y, 4.0, 4.04)
        layout.wire(METAL1, bottom[0], bottom[1], bottom[0], FAN[net], 0.3)
        layout.stack(0, 1, bottom[0], FAN[net])
        to_trunk(layout, bottom[0], OUTPUTS[net], FAN[net])
        layout.via(0, 1, x + 0.3, top - 0.095, x + 3.7, top + 0.095)

    # supply rail over the upper heads, down to the strap on the left
    layout.wire(METAL2, -SUPPLY_X, top, RING_X + 0.6, top, 2.0)
    layout.stack(1, 2, -SUPPLY_X, top, nx=3, ny=3)

    for net, x in OUTPUTS.items():
        vertical(layout, x, CLOCK_Y + 3.0, TOP_Y, 0.36)
        layout.pin(METAL3, net, x - 0.18, TOP_Y - 0.5, x + 0.18, TOP_Y)


# -----------------------------------------------------------------------------
# Clock coupling, clock bias and common-mode cap
# -----------------------------------------------------------------------------

CAP_LINES = {"gckp": -7.0, "gckn": -8.6}
SUPPLY_X = 20.0     # centre line to the supply straps, 2 um of Metal3 on each side


def bias(layout, outer):
    # clock gate resistors, vcm between them
    left = rppd(layout, -11.6, -2.3, 0.5, 10.0, vertical=False)
    right = rppd(layout, 1.6, -2.3, 0.5, 10.0, vertical=False)
    y = left[0][1]
    layout.wire(METAL1, -2.12, y, right[0][0], y, 0.3)
    for (x, _), side in ((left[0], -1), (right[1], 1)):
        layout.stack(0, 1, x, y)
        to_trunk(layout, x, outer[side]["clock_track"], y)

    # divider: 7.5 um to vdd, 38.2 um to vss
    top = rppd(layout, -9.9, -4.1, 0.5, 7.5, vertical=False)
    layout.wire(METAL1, top[1][0], top[1][1], top[1][0], y, 0.3)
    layout.stack(0, 1, top[0][0], top[0][1])
    layout.wire(METAL2, -SUPPLY_X, top[0][1], top[0][0], top[0][1], 0.6)
    layout.stack(1, 2, -SUPPLY_X, top[0][1], ny=2)
    vertical(layout, -SUPPLY_X, top[0][1], LOAD_Y + 4.04 + 0.28, 2.0)
    layout.pin(METAL3, "vdd", -SUPPLY_X - 1.0, 30.0, -SUPPLY_X + 1.0, 31.0)

    low = rppd(layout, -19.1, -5.9, 0.5, 38.2, vertical=False)
    (xa, ya), (xb, yb) = low
    layout.stack(0, 1, xa, ya)
    layout.wire(METAL2, xa, ya, top[1][0] + 0.6, ya, 0.3)
    layout.wire(METAL2, top[1][0] + 0.6, ya, top[1][0] + 0.6, top[1][1], 0.3)
    layout.stack(0, 1, top[1][0] + 0.6, top[1][1])
    layout.wire(METAL1, top[1][0], top[1][1], top[1][0] + 0.6, top[1][1], 0.3)
    layout.stack(0, 2, xb, yb)

    # supply strap on the right, joined to the tails' source rails
    top_rail = TAIL_ROWS[1] + 6.8
    vertical(layout, SUPPLY_X, yb, top_rail, 2.0)
    for y in (TAIL_ROWS[0] + 1.2, TAIL_ROWS[0] + 6.8, TAIL_ROWS[1] + 1.2, top_rail):
        layout.wire(METAL2, RING_X, y, SUPPLY_X, y, 1.2)
        layout.stack(1, 2, SUPPLY_X, y, nx=2, ny=2)
    layout.pin(METAL3, "vss", SUPPLY_X - 1.0, 0.0, SUPPLY_X + 1.0, 1.0)


def capacitors(layout, outer):
    for x, net, pin in ((-14.0, "gckp", "clkp"), (2.0, "gckn", "clkn")):
        cmim(layout, x, -21.5, 12.0, 12.0)
        tab = x + 6.0 + (-2.0 if net == "gckp" else 2.0)
        line = CAP_LINES[net]
        layout.box(METAL5, tab - 0.5, -8.9, tab + 0.5, line + 0.25)
        layout.stack(3, 4, tab, line)
        layout.pin(TOPMETAL1, pin, x + 5.0, -23.0, x + 7.0, -21.17)

    # clock lines under the resistors, one end on each side
    for net in ("gckp", "gckn"):
        ends = [outer[side][role] for side in (-1, 1) for role in ("clock_track", "clock_hold")
                if {-1: MASTER, 1: SLAVE}[side][role] == net]
        layout.wire(METAL4, ends[0], CAP_LINES[net], ends[1], CAP_LINES[net], 0.4)
        for x in ends:
            layout.stack(2, 3, x, CAP_LINES[net])

    # common-mode cap over the tails: vcm on the top plate, vss below
    cmim(layout, -10.0, 0.5, 20.0, 20.0)
    layout.box(TOPMETAL1, -1.0, -2.9, 1.0, 0.9)
    layout.box(METAL5, -0.6, -2.6, 0.6, -1.5)
    layout.box(TOPVIA1, -0.21, -2.26, 0.21, -1.84)
    layout.stack(0, 4, 0.0, -2.05)
    layout.box(METAL5, -11.6, 2.7, -10.0, 3.7)
    layout.stack(1, 4, -11.2, TAIL_ROWS[0] + 1.2)


# -----------------------------------------------------------------------------
# Substrate ties
# -----------------------------------------------------------------------------

def ties(layout):
    ptap_ring(layout, -RING_X - 0.6, 0.0, RING_X + 0.6, RING_TOP + 0.6)
    strip = TAIL_ROWS[1] + TAIL_WIDTH + 0.7
    for x0, y0, x1, y1 in ((-RING_X, strip, RING_X, strip + 0.6), (-0.3, strip + 0.6, 0.3, RING_TOP)):
        layout.box(ACTIV, x0, y0, x1, y1)
        layout.box(METAL1, x0, y0, x1, y1)
        layout.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        layout.cuts(CONT, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.16, 0.20)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def build():
    layout = Layout("quad_divider")
    outer = {-1: latch(layout, MASTER), 1: latch(layout, SLAVE)}
    tails(layout, outer[1]["tail"])
    loads(layout)
    bias(layout, outer)
    capacitors(layout, outer)
    ties(layout)
    edge = -SUPPLY_X - 1.0
    layout.pin(METAL2, "ibias", edge - 0.5, TAIL_ROWS[0] - 0.66, edge, TAIL_ROWS[0] - 0.36)
    layout.wire(METAL2, edge, TAIL_ROWS[0] - 0.51, -BIAS_X, TAIL_ROWS[0] - 0.51, 0.3)
    return layout


def main():
    parser = argparse.ArgumentParser(description="Draw the quadrature divider.")
    parser.add_argument("--out", default="build/gds/quad_divider.gds", help="GDS file to write")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    build().save(out)


if __name__ == "__main__":
    main()
