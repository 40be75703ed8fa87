# ---------------------------------------------------------------------------
# vilmo_core.py   drawn core of the VILMO regulator on SKY130
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers (sky130A klayout tech, sky130A.lyp)
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "npc":   (95, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "via3":  (70, 44),
    "met4":  (71, 20),
    "capm":  (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ---------------------------------------------------------------------------
# Rules used, um
# ---------------------------------------------------------------------------
CUT_SIZE = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.20, "via3": 0.20}
# cut space and the enclosure kept on every side, in a full array
CUT_ARRAY = {"mcon": (0.19, 0.06), "via": (0.17, 0.085), "via2": (0.20, 0.085), "via3": (0.20, 0.09)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]

SD      = 0.36   # source or drain shared by two gates
END     = 0.285  # diffusion beyond an outer gate
BAR     = 0.55   # gate bar bottom, below the diffusion
ENDCAP  = 0.13
STRIP   = 0.26   # met1 over a source or drain, wide enough for a via
ROW_GAP = 1.85   # diffusion top to the next row's diffusion: tap, gate bar and spaces
TAP     = 0.60


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------------------
# Primitives
# ---------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cut_array(canvas, cut, x0, y0, x1, y1):
    """Cuts of one level, centred in a box that both metals cover."""
    size, (space, margin) = CUT_SIZE[cut], CUT_ARRAY[cut]
    pitch = size + space
    spans = []
    for low, high in ((x0, x1), (y0, y1)):
        count = max(1, math.floor((high - low - 2 * margin + space) / pitch + 1e-6))
        start = snap((low + high - count * pitch + space) / 2)
        spans.append([start + i * pitch for i in range(count)])
    for x in spans[0]:
        for y in spans[1]:
            canvas.box(cut, x, y, x + size, y + size)


def contact_line(canvas, x0, y0, x1, y1, cut, pitch):
    """One line of cuts along the long side of a box, centred in it."""
    size = CUT_SIZE[cut]
    horizontal = x1 - x0 >= y1 - y0
    low, high = (x0, x1) if horizontal else (y0, y1)
    count = max(1, math.floor((high - low - size) / pitch + 1e-6) + 1)
    start = snap((low + high - (count - 1) * pitch - size) / 2)
    middle = snap(((y0 + y1) if horizontal else (x0 + x1)) / 2 - size / 2)
    for i in range(count):
        at = start + i * pitch
        if horizontal:
            canvas.box(cut, at, middle, at + size, middle + size)
        else:
            canvas.box(cut, middle, at, middle + size, at + size)


def stack(canvas, x0, y0, x1, y1, bottom, top):
    """Metal on every level from bottom to top over one box, with full cut arrays."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in levels[::2]:
        canvas.box(layer, x0, y0, x1, y1)
    for cut in levels[1::2]:
        cut_array(canvas, cut, x0, y0, x1, y1)


def via1(canvas, x, y):
    """One met1 to met2 via, with its landing pads."""
    canvas.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    canvas.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    canvas.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def tap_strip(canvas, x0, y0, x1, y1, well_tap, metal=None, contacts=None):
    """Tap with li along its length, licons over the span contacts and met1 over the span metal."""
    horizontal = x1 - x0 >= y1 - y0
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box("nsdm" if well_tap else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    low, high = (x0, x1) if horizontal else (y0, y1)
    if contacts is None:
        contacts = (low + 0.12, high - 0.12)
    middle = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2

    def across(start, end, half):
        return (start, middle - half, end, middle + half) if horizontal else (middle - half, start, middle + half, end)

    canvas.box("li", *across(low + 0.04, high - 0.04, 0.165))
    if contacts:
        contact_line(canvas, *across(*contacts, 0.085), "licon", 0.34)
    if metal:
        if contacts:
            inner = (max(metal[0] + 0.06, contacts[0]), min(metal[1] - 0.06, contacts[1]))
            contact_line(canvas, *across(*inner, 0.085), "mcon", 0.36)
        canvas.box("met1", *across(*metal, 0.13))


def guard_ring(canvas, x0, y0, x1, y1, well_tap, metal=True):
    """Tap ring whose outer edge is the box; returns the centre line of each side."""
    for bottom in (y0, y1 - TAP):
        tap_strip(canvas, x0, bottom, x1, bottom + TAP, well_tap, (x0 + 0.3, x1 - 0.3) if metal else None)
    for left in (x0, x1 - TAP):
        tap_strip(canvas, left, y0, left + TAP, y1, well_tap, (y0, y1) if metal else None,
                  (y0 + TAP + 0.2, y1 - TAP - 0.2))
    half = TAP / 2
    return {"left": x0 + half, "right": x1 - half, "bottom": y0 + half, "top": y1 - half}


class Row:
    """Where a drawn row put its gates, strips and gate bars."""

    def __init__(self, **values):
        self.__dict__.update(values)


def mos_row(canvas, x0, y0, w, l, regions, gates, nmos=False, dummies=False):
    """Fingers on one diffusion, regions[i] left of gates[i], with a met1 strip on every region.

    Gates of one net share a contacted poly bar below the diffusion. A strip whose gates on
    both sides are on its own net is joined to their bar, which makes diodes and tied dummies.
    """
    n = len(gates)
    gate_x = [snap(x0 + END + i * (l + SD)) for i in range(n)]
    x1 = snap(gate_x[-1] + l + END)
    top = y0 + w

    # diffusion and gates
    canvas.box("diff", x0, y0, x1, top)
    canvas.box("nsdm" if nmos else "psdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, top + 0.15)
    for x in gate_x:
        canvas.box("poly", x, y0 - BAR, x + l, top + ENDCAP)
    if dummies:
        canvas.box("poly", x0 - 0.075 - l, y0 - ENDCAP, x0 - 0.075, top + ENDCAP)
        canvas.box("poly", x1 + 0.075, y0 - ENDCAP, x1 + 0.075 + l, top + ENDCAP)

    # source and drain contacts
    centres = []
    for i in range(n + 1):
        if i == 0:
            x = gate_x[0] - 0.14
        elif i == n:
            x = gate_x[-1] + l + 0.14
        else:
            x = gate_x[i - 1] + l + SD / 2
        centres.append(snap(x))
        count = max(1, math.floor((w - 0.12 + 0.17) / 0.34 + 1e-6))
        first = snap(y0 + (w - (count * 0.34 - 0.17)) / 2)
        li = (first - 0.08, first + count * 0.34 - 0.17 + 0.08)
        contact_line(canvas, x - 0.085, first, x + 0.085, first + count * 0.34 - 0.17, "licon", 0.34)
        canvas.box("li", x - 0.085, li[0], x + 0.085, li[1])
        contact_line(canvas, x - 0.085, li[0], x + 0.085, li[1], "mcon", 0.36)

    # gate bars
    runs = []
    for i, net in enumerate(gates):
        if runs and runs[-1][2] == net:
            runs[-1][1] = i
        else:
            runs.append([i, i, net])
    extend = max(0.04, 0.135 - l / 2)
    bars = []
    for first, last, net in runs:
        left, right = gate_x[first] + l / 2, gate_x[last] + l / 2
        canvas.box("poly", gate_x[first] - extend, y0 - BAR, gate_x[last] + l + extend, y0 - 0.20)
        canvas.box("li", left - 0.165, y0 - 0.49, right + 0.165, y0 - 0.26)
        for i in range(first, last + 1):
            centre = gate_x[i] + l / 2
            for cut in ("licon", "mcon"):
                canvas.box(cut, centre - 0.085, y0 - 0.46, centre + 0.085, y0 - 0.29)
        bars.append([left - 0.145, right + 0.145, net, first, last])
    canvas.box("npc", gate_x[0] - 0.15, y0 - 0.56, gate_x[-1] + l + 0.15, y0 - 0.19)

    # strips, some joined to their bar
    joined = []
    for i, net in enumerate(regions):
        if all(gates[k] == net for k in (i - 1, i) if 0 <= k < n):
            joined.append(i)
            for bar in bars:
                if bar[3] <= max(i - 1, 0) <= bar[4] or bar[3] <= min(i, n - 1) <= bar[4]:
                    bar[0] = min(bar[0], centres[i] - STRIP / 2)
                    bar[1] = max(bar[1], centres[i] + STRIP / 2)
    for i, x in enumerate(centres):
        canvas.box("met1", x - STRIP / 2, y0 - (0.52 if i in joined else 0.10), x + STRIP / 2, top + 0.10)
    for left, right, *_ in bars:
        canvas.box("met1", left, y0 - 0.52, right, y0 - 0.26)

    return Row(x0=x0, x1=x1, y0=y0, top=top, gate_x=gate_x, centres=centres, regions=regions,
               bars=bars, bar_y=(y0 - 0.52, y0 - 0.26))


def pmos_array(canvas, x0, y0, rows, regions_of, gates_of, source, drain, bar_net, trunks):
    """Rows of 10 um PMOS fingers in one n-well, in a tap ring with a tap strip above every row.

    Drains go up to a met2 band over the lower half of each row, sources to one over the upper
    half and the tap. Each band runs out to the x that trunks gives for its net, and each gate
    bar of bar_net out to the x given for that net.
    """
    w, l = 10.0, 0.25
    drawn = []
    for k in range(rows):
        y = y0 + k * (w + ROW_GAP)
        row = mos_row(canvas, x0, y, w, l, regions_of(k), gates_of(k), dummies=True)
        drawn.append(row)
        for x, net in zip(row.centres, row.regions):
            if net == drain:
                contact_line(canvas, x - 0.075, y + 0.15, x + 0.075, y + 4.45, "via", 0.32)
            elif net == source:
                contact_line(canvas, x - 0.075, y + 5.6, x + 0.075, y + 9.95, "via", 0.32)
        for net, low, high in ((drain, y - 0.6, y + 4.6), (source, y + 5.4, y + w + 0.95)):
            canvas.box("met2", min(x0 - 0.3, trunks[net]), low, max(row.x1 + 0.3, trunks[net]), high)
        for left, right, net, *_ in row.bars:
            if net == bar_net:
                canvas.box("met1", trunks[bar_net], row.bar_y[0], right, row.bar_y[1])

    # taps
    x1 = drawn[0].x1
    left, right = x0 - 1.2, x1 + 1.2
    bottom, top = y0 - BAR - 0.4 - TAP, drawn[-1].top + 0.3 + TAP
    for row in drawn:
        tap_y = row.top + 0.3
        tap_strip(canvas, left, tap_y, right, tap_y + TAP, True, (x0, x1))
        contact_line(canvas, x0 + 0.2, tap_y + 0.225, x1 - 0.2, tap_y + 0.375, "via", 0.32)
    tap_strip(canvas, left, bottom, right, bottom + TAP, True)
    for x in (left, right - TAP):
        tap_strip(canvas, x, bottom, x + TAP, top, True, contacts=False)
    canvas.box("nwell", left - 0.3, bottom - 0.3, right + 0.3, top + 0.3)
    return drawn


def mim_unit(canvas, x, y, side):
    """One capm top plate fed by two met4 lines over via3 columns; the met3 bottom plate is the array's.

    Magic's kit tech counts met4 over met3 as wiring capacitance even where capm lies between
    them at the met4 potential, so the top plate is not covered with met4.
    """
    canvas.box("capm", x, y, x + side, y + side)
    columns = [x + side / 3, x + 2 * side / 3]
    for column in columns:
        canvas.box("met4", column - 0.4, y + 1.0, column + 0.4, y + side - 1.0)
        for k in range(int(side) - 2):
            canvas.box("via3", column - 0.1, y + 1.4 + k, column + 0.1, y + 1.6 + k)
    return columns


# ---------------------------------------------------------------------------
# Pass stage
# ---------------------------------------------------------------------------
def draw_pass(layout):
    canvas = Canvas(layout, "vilmo_pass")
    pass_rows, replica_row = 10, 5
    null_rows, diode_row = 5, 2
    yn = 121.0                  # NMOS diffusion bottom

    # trunks, x in um
    pg_trunk   = (-7.5, -6.0)   # met1 PG beside the pass array, ZG above the mirror
    side_trunk = (-5.0, -2.0)   # met2 VIN beside the pass array, CZ beside Mz
    out_trunk  = (25.0, 28.0)   # met2 VOUT
    bottom     = -6.5
    # VIN and VOUT carry 5 mA on 3 um of met2, good for 8.4 mA at the kit's 2.8 mA/um
    # (met1 and met2 DCCURRENTDENSITY AVERAGE at Tj = 90 C, sky130_fd_sc_hd tech LEF).
    # Each row's bands are over 4 um wide and carry a tenth of it.

    # pass device
    # Every row ends in a slot of one finger, a dummy tied to VIN, but in the middle row
    # the replica, so it has the neighbours and orientation of the same slot in every row.
    def pass_regions(k):
        return ["VOUT" if i % 2 == 0 else "VIN" for i in range(26)] + ["RD" if k == replica_row else "VIN"]

    def pass_gates(k):
        return ["PG"] * 25 + ["PG" if k == replica_row else "VIN"]

    passes = pmos_array(canvas, 0.0, 0.0, pass_rows, pass_regions, pass_gates, "VIN", "VOUT", "PG",
                        {"VIN": side_trunk[0], "VOUT": out_trunk[1], "PG": pg_trunk[0]})
    canvas.box("met2", side_trunk[0], bottom, side_trunk[1], passes[-1].top + 0.95)
    canvas.box("met1", pg_trunk[0], passes[0].bar_y[0] - 0.5, pg_trunk[1], 118.3)

    # PG up to met4
    stack(canvas, pg_trunk[0], 116.6, pg_trunk[1], 118.3, "met1", "met4")

    # NMOS devices in one p-tap ring
    # xmw (w = 20, m = 4) is drawn as eight fingers of 10 um.
    hold = mos_row(canvas, 0.4, yn, 1.0, 0.15, ["VSS", "CZ"], ["ENB"], nmos=True)
    floor = mos_row(canvas, hold.x1 + 0.98, yn, 0.42, 8.0, ["VSS", "ZG"], ["NBIAS"], nmos=True)
    wake = mos_row(canvas, floor.x1 + 0.93, yn, 10.0, 0.15, ["VOUT", "CZ"] * 4 + ["VOUT"], ["VIN"] * 8, nmos=True)

    # mirror, same orientation, between dummy gates
    mirror, x = [], wake.x1 + 0.8
    for drain in ("ZG", "RD"):
        canvas.box("poly", x, yn - ENDCAP, x + 1.0, yn + 2.0 + ENDCAP)
        mirror.append(mos_row(canvas, x + 1.075, yn, 2.0, 1.0, ["VSS", drain], ["RD"], nmos=True))
        x = mirror[-1].x1 + 0.075
    canvas.box("poly", x, yn - ENDCAP, x + 1.0, yn + 2.0 + ENDCAP)
    canvas.box("met1", mirror[0].bars[0][0], yn - 0.52, mirror[-1].centres[1] + STRIP / 2, yn - 0.26)
    ring_right = x + 1.0 + 0.66 + TAP
    assert ring_right < out_trunk[0] - 0.3, "the NMOS ring runs into the VOUT trunk"
    ring = guard_ring(canvas, -1.2, 119.0, ring_right, 132.2, False)
    canvas.box("nsdm", -0.4, 119.8, ring_right - TAP - 0.2, 131.4)
    cz_via = (mirror[0].x0, mirror[0].x0 + 1.2)

    # replica drain, out of the well to the mirror's gate line
    rd_x = mirror[0].gate_x[0] + 0.5
    replica = passes[replica_row]
    canvas.box("met1", replica.centres[-1] - STRIP / 2, replica.y0 + 4.85, rd_x + 0.2, replica.y0 + 5.15)
    canvas.box("met1", rd_x - 0.2, replica.y0 + 4.85, rd_x + 0.2, 118.43)
    via1(canvas, rd_x, 118.3)
    canvas.box("met2", rd_x - 0.15, 118.17, rd_x + 0.15, yn - 0.39)
    via1(canvas, rd_x, yn - 0.39)

    # met2 tracks over the short devices
    tracks = {"VSS": 123.6, "ZG": 124.5, "CZ": 125.4, "VOUT": 126.3}
    reach = {"VSS": (ring["left"], None), "ZG": (pg_trunk[0], None), "CZ": (None, cz_via[1]), "VOUT": (None, out_trunk[0] + 1.0)}
    ends = {net: [] for net in tracks}
    for row in [hold, floor, wake, *mirror]:
        for x, net in zip(row.centres, row.regions):
            if net in tracks:
                if row.top < tracks[net]:
                    canvas.box("met1", x - STRIP / 2, row.top, x + STRIP / 2, tracks[net] + 0.13)
                via1(canvas, x, tracks[net])
                ends[net].append(x)
    for net, y in tracks.items():
        low, high = reach[net]
        low = min(ends[net]) if low is None else low
        high = max(ends[net]) if high is None else high
        canvas.box("met2", low - 0.16, y - 0.2, high + 0.16, y + 0.2)
    via1(canvas, ring["left"], tracks["VSS"])
    via1(canvas, sum(pg_trunk) / 2, tracks["ZG"])
    stack(canvas, cz_via[0], tracks["CZ"] - 0.3, cz_via[1], tracks["CZ"] + 0.3, "met2", "met3")
    canvas.box("met3", cz_via[0], tracks["CZ"] - 0.3, 31.0, tracks["CZ"] + 0.3)

    # gates: ENB and NBIAS out to the left, VIN down to the pass array's top band
    enb_x = hold.gate_x[0] + 0.075
    via1(canvas, enb_x, yn - 0.39)
    canvas.box("met2", -9.0, yn - 0.54, enb_x + 0.16, yn - 0.24)
    nbias_x = floor.gate_x[0] + 4.0
    via1(canvas, nbias_x, yn - 0.39)
    canvas.box("met2", nbias_x - 0.15, 119.75, nbias_x + 0.15, yn - 0.39)
    canvas.box("met2", -9.0, 119.75, nbias_x + 0.15, 120.05)
    vin_x = wake.gate_x[1] + 0.075
    via1(canvas, vin_x, yn - 0.39)
    canvas.box("met2", vin_x - 0.15, passes[-1].top + 0.5, vin_x + 0.15, yn - 0.39)

    # nulling device, with its gate diode in the slot of the middle row
    def null_regions(k):
        return ["VOUT" if i % 2 == 0 else "CZ" for i in range(35)] + ["ZG" if k == diode_row else "VOUT", "VOUT"]

    def null_gates(k):
        return ["ZG"] * 34 + ["ZG" if k == diode_row else "VOUT"] * 2

    nulls = pmos_array(canvas, 0.0, 135.0, null_rows, null_regions, null_gates, "VOUT", "CZ", "ZG",
                       {"VOUT": out_trunk[1], "CZ": side_trunk[0], "ZG": pg_trunk[0]})
    canvas.box("met1", pg_trunk[0], tracks["ZG"] - 0.2, pg_trunk[1], nulls[-1].bar_y[1])
    canvas.box("met2", side_trunk[0], nulls[0].y0 - 1.2, side_trunk[1], 198.2)
    stack(canvas, side_trunk[0], 195.0, side_trunk[1], 198.2, "met2", "met3")
    canvas.box("met3", side_trunk[0], 195.0, 31.0, 198.2)
    canvas.box("met2", out_trunk[0], bottom, out_trunk[1], nulls[-1].top + 0.95)

    # Miller capacitor, 2 x 4 units on one bottom plate
    side, gap = 50.0, 2.0
    cap_x, cap_y = 32.0, -5.0
    canvas.box("met3", cap_x - 1.5, cap_y - 1.5, cap_x + 2 * side + gap + 1.5, cap_y + 4 * side + 3 * gap + 1.5)
    for i in range(2):
        for k in range(4):
            x, y = cap_x + i * (side + gap), cap_y + k * (side + gap)
            columns = mim_unit(canvas, x, y, side)
            if k < 3:
                for column in columns:
                    canvas.box("met4", column - 0.4, y + side - 1.0, column + 0.4, y + side + gap + 1.0)
            if i == 0:
                canvas.box("met4", columns[-1] - 0.4, y + side / 2 - 0.4, columns[0] + side + gap + 0.4, y + side / 2 + 0.4)
    canvas.box("met4", pg_trunk[0], 116.6, cap_x + side / 3 + 0.4, 118.3)

    # ports
    canvas.label("met2", "VIN", sum(side_trunk) / 2, bottom + 0.5)
    canvas.label("met2", "VOUT", sum(out_trunk) / 2, bottom + 0.5)
    canvas.label("met1", "PG", sum(pg_trunk) / 2, 10.0)
    canvas.label("met1", "VSS", ring["left"], 128.0)
    canvas.label("met2", "NBIAS", -8.8, 119.9)
    canvas.label("met2", "ENB", -8.8, yn - 0.39)
    return canvas.cell


# ---------------------------------------------------------------------------
# Error amplifier
# ---------------------------------------------------------------------------
LINE     = 0.36   # met2 line of one net across a tier
LINE_GAP = 0.24
SPINE    = 0.50   # met3 spine of one net, on a 0.9 um pitch
EDGE_PORTS = {"VOUT": 3, "NBOOST": 3, "ENIB": 0}   # met2 lines run out to the right edge, by tier


def tier(canvas, y0, height, devices, lines, nmos):
    """Rows side by side on one baseline, each net on its own met2 line across the tier.

    devices holds (gap before, w, l, regions, gates), lines (net, height) from the bottom up.
    Rail strips go up into the tap above the tier, rail gates (dummies) down into the one below.
    Returns the right end of the rows, the y span of each line and the x of every tie to it.
    """
    rail = "VSS" if nmos else "VIN"
    spans, y = {}, y0 + 0.15
    for net, size in lines:
        spans[net] = (y, y + size)
        y += size + LINE_GAP
    assert y - LINE_GAP <= y0 + height, "the lines do not fit in the tier"
    ties = {net: [] for net in spans}

    def tie(net, x, bottom):
        low, high = spans[net]
        canvas.box("met1", x - 0.13, bottom, x + 0.13, max(bottom, high + 0.05))
        contact_line(canvas, x - 0.075, low + 0.105, x + 0.075, high - 0.105, "via", 0.32)
        ties[net].append(x)

    x = 0.0
    for gap, w, l, regions, gates in devices:
        row = mos_row(canvas, x + gap, y0, w, l, regions, gates, nmos=nmos)
        x = row.x1
        for centre, net in zip(row.centres, regions):
            if net == rail:
                canvas.box("met1", centre - STRIP / 2, row.top, centre + STRIP / 2, y0 + height + 0.73)
            else:
                tie(net, centre, row.top)
        for left, right, net, first, last in row.bars:
            centre = row.gate_x[(first + last + 1) // 2] + l / 2
            if net == rail:
                canvas.box("met1", centre - 0.13, y0 - 1.3, centre + 0.13, y0 - 0.4)
                continue
            # riser beside the row at short L, where the strips leave no room
            if l < 0.5:
                centre = row.x1 + 0.4
                canvas.box("met1", right, row.bar_y[0], centre + 0.13, row.bar_y[1])
            tie(net, centre, row.bar_y[0])
    return x, spans, ties


def tap_frame(canvas, left, right, bottoms, well_tap):
    """Tap strips at the given bottoms, joined at both ends by side strips; met1 over all."""
    top = bottoms[-1] + TAP
    for y in bottoms:
        tap_strip(canvas, left, y, right, y + TAP, well_tap, (left + 0.3, right - 0.3),
                  (left + TAP + 0.2, right - TAP - 0.2))
    for x in (left, right - TAP):
        tap_strip(canvas, x, bottoms[0], x + TAP, top, well_tap, (bottoms[0], top),
                  (bottoms[0] + TAP + 0.2, top - TAP - 0.2))
    return {"left": left + TAP / 2, "right": right - TAP / 2, "top": top}


def draw_ea(layout):
    canvas = Canvas(layout, "vilmo_ea")
    # Row-end dummies tie gate, source and drain to one net, which LVS drops.
    n_tiers = [
        # xmfa5 beside xmfth, diodes xmfd xmcd, xmud beside xmuk, xmu9 and xmu9b, kills xmfk xmck
        (8.0, [(0.0, 8.0, 4.0, ["VSS", "FTAIL", "VSS"], ["NBIAS"] * 2),
               (1.0, 4.44, 4.0, ["VSS", "FBG", "VSS"], ["NBIAS"] * 2),
               (1.0, 2.0, 1.0, ["FBG", "VSS", "CBG"], ["FBG", "CBG"]),
               (1.0, 1.0, 1.0, ["UBG", "VSS", "UBG"], ["UBG", "FBG"]),
               (1.0, 6.0, 1.0, ["UPD", "UPS", "UPD", "UPS", "UPD"], ["UBG"] * 4),
               (1.0, 4.0, 2.0, ["VSS", "UPS"], ["NBIAS"]),
               (1.0, 1.0, 0.15, ["FBG", "VSS", "CBG"], ["ENIB"] * 2)],
         [("NBIAS", LINE), ("FTAIL", LINE), ("FBG", LINE), ("CBG", LINE), ("UBG", LINE), ("UPD", LINE),
          ("UPS", LINE), ("ENIB", LINE)]),
        # thresholds xmcth and xmuth, detector tail xmua5, bleed reference xmbn
        (8.0, [(0.0, 5.4, 4.0, ["VSS", "CBG", "VSS"], ["NBIAS"] * 2),
               (1.0, 8.0, 4.0, ["VSS", "UTAIL", "VSS"], ["NBIAS"] * 2),
               (1.0, 4.5, 4.0, ["VSS", "UBG", "VSS"], ["NBIAS"] * 2),
               (1.0, 1.0, 8.0, ["VSS", "UPB"], ["NBIAS"])],
         [("NBIAS", LINE), ("CBG", LINE), ("UTAIL", LINE), ("UBG", LINE), ("UPB", LINE)]),
        # steering pairs xmfa1 xmfa2 and xmua1 xmua2
        (10.0, [(0.0, 10.0, 4.0, ["FTAIL", "FTAIL", "VIN", "FTAIL", "FSP", "FTAIL", "FTAIL"],
                 ["FTAIL", "FB", "FB", "VREF", "VREF", "FTAIL"]),
                (1.0, 5.0, 2.0, ["UTAIL", "UTAIL", "USP", "UTAIL", "VIN", "UTAIL", "UTAIL"],
                 ["UTAIL", "FB", "FB", "VREF", "VREF", "UTAIL"])],
         [("FB", LINE), ("VREF", LINE), ("VIN", LINE), ("FTAIL", LINE), ("FSP", LINE), ("USP", LINE),
          ("UTAIL", LINE)]),
        # input pair xm1 xm2 as AABBBBAA, tails xm5 xm5w, xmc6, xmf6 xmu6, VOUT sink xmu7
        (10.0, [(0.0, 10.0, 1.0, ["TAIL", "TAIL", "DM", "TAIL", "PG", "TAIL", "PG", "TAIL", "DM", "TAIL", "TAIL"],
                 ["TAIL", "FB", "FB", "VREF", "VREF", "VREF", "VREF", "FB", "FB", "TAIL"]),
                (1.0, 10.0, 2.0, ["VSS", "TAIL", "VSS"], ["NBIAS", "NBOOST"]),
                (1.0, 10.0, 1.0, ["TAIL", "VSS"] * 4 + ["TAIL"], ["CBG"] * 8),
                (1.0, 6.0, 1.0, ["TAIL", "VSS"] * 2 + ["TAIL"], ["FBG"] * 2 + ["UBG"] * 2),
                (1.0, 10.0, 0.15, ["VOUT", "VSS"] * 12 + ["VOUT"], ["UBG"] * 24)],
         [("FB", LINE), ("VREF", LINE), ("NBIAS", LINE), ("NBOOST", LINE), ("CBG", LINE), ("FBG", LINE),
          ("UBG", LINE), ("TAIL", LINE), ("DM", LINE), ("PG", LINE), ("VOUT", 1.0)]),
    ]
    p_tiers = [
        # mirror xm3 xm4 as AABBBBAA, xmu10 xmu11
        (5.0, [(0.0, 5.0, 2.0, ["VIN", "VIN", "DM", "VIN", "PG", "VIN", "PG", "VIN", "DM", "VIN", "VIN"],
                ["VIN"] + ["DM"] * 8 + ["VIN"]),
               (1.0, 2.0, 0.5, ["UPD"] + ["VIN", "PG"] * 3, ["UPD"] * 6)],
         [("DM", LINE), ("UPD", LINE), ("PG", LINE)]),
        # boost mirror xmfa3 with its outputs xmfa4 and xmca4, detector mirror xmua3 xmua4,
        # bleed mirror xmbp xmub
        (8.0, [(0.0, 8.0, 4.0, ["FBG", "VIN", "FSP", "VIN", "CBG", "VIN", "FBG"], ["FSP"] * 6),
               (1.0, 8.0, 4.0, ["UBG", "VIN", "USP", "VIN", "UBG"], ["USP"] * 4),
               (1.0, 1.0, 4.0, ["UPB", "VIN", "UPD"], ["UPB"] * 2)],
         [("FSP", LINE), ("FBG", LINE), ("USP", LINE), ("UBG", LINE), ("CBG", LINE), ("UPB", LINE),
          ("UPD", LINE)]),
    ]

    # tiers, NMOS in a p-tap frame and PMOS above in an n-well
    drawn, frames, bottom = [], [], 0.0
    for tiers, nmos in ((n_tiers, True), (p_tiers, False)):
        taps, right, y0 = [bottom], 0.0, bottom + 1.55
        for height, devices, lines in tiers:
            end, spans, ties = tier(canvas, y0, height, devices, lines, nmos)
            drawn.append((spans, ties))
            right = max(right, end)
            taps.append(y0 + height + 0.3)
            y0 += height + ROW_GAP
        frames.append(tap_frame(canvas, -1.2, right + 1.4, taps, not nmos))
        bottom = taps[-1] + TAP + 1.3
    well = frames[1]
    canvas.box("nwell", -1.5, frames[0]["top"] + 1.0, well["right"] + TAP / 2 + 0.3, well["top"] + 0.3)

    # met3 spines beside the frames, one per net met in more than one tier
    # DM and PG go up on the left, next to the input pair and the mirror.
    right_side = ["VIN", "FB", "VREF", "NBIAS", "UPD", "FSP", "FBG", "USP", "UBG", "CBG", "FTAIL", "UTAIL", "UPB"]
    first = max(frame["right"] for frame in frames) + 1.2
    spines = {net: first + 0.9 * i for i, net in enumerate(right_side)}
    spines.update({"DM": -2.4, "PG": -3.3})
    edge = first + 0.9 * len(right_side)

    # The VOUT line is 1 um of met2, good for 2.8 mA at the kit's 2.8 mA/um (met2
    # DCCURRENTDENSITY AVERAGE at Tj = 90 C) against the sink's 0.9 mA peak. Its 13 drain
    # strips land on it with 3 vias each, 0.29 mA a via.
    reach = {net: [] for net in spines}
    for spans, ties in drawn:
        for net, (low, high) in spans.items():
            if not ties[net]:
                continue
            ends = list(ties[net])
            if net in spines:
                ends.append(spines[net])
            if net in EDGE_PORTS:
                ends.append(edge - SPINE / 2)
            canvas.box("met2", min(ends) - SPINE / 2, low, max(ends) + SPINE / 2, high)
            if net in spines:
                cut_array(canvas, "via2", spines[net] - SPINE / 2, low, spines[net] + SPINE / 2, high)
                reach[net] += [low, high]

    # VIN spine to the n-tap frame
    vin_y = frames[0]["top"] + 5.0
    via1(canvas, well["right"], vin_y)
    canvas.box("met2", well["right"], vin_y - 0.18, spines["VIN"] + SPINE / 2, vin_y + 0.18)
    cut_array(canvas, "via2", spines["VIN"] - SPINE / 2, vin_y - 0.18, spines["VIN"] + SPINE / 2, vin_y + 0.18)
    reach["VIN"] += [vin_y - 0.18, vin_y + 0.18]
    for net, x in spines.items():
        canvas.box("met3", x - SPINE / 2, min(reach[net]), x + SPINE / 2, max(reach[net]))

    # ports
    for net in ("VIN", "FB", "VREF", "NBIAS", "PG"):
        canvas.label("met3", net, spines[net], (min(reach[net]) + max(reach[net])) / 2)
    for net, tier_index in EDGE_PORTS.items():
        low, high = drawn[tier_index][0][net]
        canvas.label("met2", net, edge - 0.3, (low + high) / 2)
    canvas.label("met1", "VSS", frames[0]["left"], frames[0]["top"] / 2)
    return canvas.cell


CELLS = {"vilmo_pass": draw_pass, "vilmo_ea": draw_ea}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CELLS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        layout.write(str(folder / f"{name}.gds"))
        print(f"wrote {folder / name}.gds")


if __name__ == "__main__":
    main()
