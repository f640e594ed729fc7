# ---------------------------------------------------------------------------
# ingrot_interp.py : drawn interpolator core from the kit's PCells
# ---------------------------------------------------------------------------
"""Draw ingrot_interp and write build/gds/ingrot_interp.gds.

Run from the project root with the kit's KLayout path:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ingrot_interp.py
Coordinates are in um, from the lower left corner of the unit array.
"""

import os

import klayout.db as db

OUT = globals().get("out", "build/gds/ingrot_interp.gds")

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
CUT = 0.19

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

AXIS            = 30.0                  # mirror line of the core
UNIT_W          = 6.0                   # unit cell pitch
UNIT_H          = 13.0                  # unit row pitch
GRID            = 10                    # unit array with its ring of dummies
TRACK_Y         = 6.10                  # first control track above a row's origin
TRACK_PITCH     = 0.44
BUS_X           = -2.5                  # left end of the t/tb bus

# Unit device sizes (width in um, length as the PCell takes it)
UNIT_TAIL_W     = 4.0
UNIT_TAIL_L     = "1.25u"
UNIT_SWITCH_W   = 1.0
UNIT_SWITCH_L   = "0.13u"

FAN_Y           = 130.5                 # lowest source-line bend between the array and the pairs
FAN_PITCH       = 0.5
PAIR_Y          = 136.0                 # pair row, devices 2.5 um tall
PAIR_W          = 4.0                   # pair column pitch
OUTN_Y, OUTP_Y  = PAIR_Y + 0.65, PAIR_Y + 1.85

# Gate tracks of pair A lie above the row and those of pair B below it, each
# pair of lines between vss shields. B's side is A's turned half a turn.
CENTRE_Y        = PAIR_Y + 1.25
A_TRACKS        = [("vss", PAIR_Y + 3.6), ("gap", PAIR_Y + 4.6), ("gan", PAIR_Y + 5.6), ("vss", PAIR_Y + 6.6)]
B_NAMES         = {"gap": "gbp", "gan": "gbn", "vss": "vss"}
TRACKS          = A_TRACKS + [(B_NAMES[name], 2 * CENTRE_Y - y) for name, y in A_TRACKS]
GATE_TRACK      = {name: y for name, y in TRACKS if name != "vss"}
# A's tracks run on past the row so that they carry as much wire as B's,
# whose tracks the source lines cross below the row (matched in extraction).
A_TRACK_TAIL    = {"gap": 3.5, "gan": 5.5}
LOAD_Y          = PAIR_Y + 9.5          # summing loads and filter capacitors above the row
RAIL_Y          = LOAD_Y + 9.5          # vdd rail on Metal5, 2 um wide
IB_DRV_Y        = RAIL_Y + 3.0
OUTN_X, OUTP_X  = 27.6, 32.4
VSS_TRUNK       = (-1.1, 61.1)
TRUNK_TOP       = PAIR_Y + 6.8
TAIL_BIAS_X     = (7.48, 52.52)
TAIL_BIAS_Y     = -1.8
LINE_X          = 64.5                  # unit-tail line devices, right of the array
NET_X           = {"ib": 90.0, "input_mid": 90.6, "copy_mid": 91.2, "mirror_gate": 91.8, "tail_bias": 92.4}
VDD_TRUNK       = 94.0

# ---------------------------------------------------------------------------
# Common-centroid map of the thermometer order
# ---------------------------------------------------------------------------
# Units 8k to 8k+7 share the pair sources sa_k and sb_k, so group k fills one
# active column and its source lines run straight up that column. Groups take
# the columns from the centre outwards, alternating sides, and each group takes
# its rows from the centre outwards, odd groups starting on the other side of
# the centre row. The centroid of the units on pair B then stays within half a
# pitch of the array centre at every count, where a row-by-row order would walk
# it across the whole array.

GROUP_COLUMN = [3, 4, 2, 5, 1, 6, 0, 7]
ROW_ORDER = ([3, 4, 2, 5, 1, 6, 0, 7], [4, 3, 5, 2, 6, 1, 7, 0])


def unit_place(unit):
    """Active (row, column) of unit j, both 0 to 7."""
    group, member = divmod(unit, 8)
    return ROW_ORDER[group % 2][member], GROUP_COLUMN[group]


# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ingrot_interp")
layer_index = {name: layout.layer(*number) for name, number in LAYER.items()}
devices = {}


class Pen:
    """Draws in local coordinates, optionally mirrored about a vertical line,
    a horizontal line, or both (a half turn)."""

    def __init__(self, axis=None, axis_y=None):
        self.axis = axis
        self.axis_y = axis_y

    def x(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def y(self, y):
        return y if self.axis_y is None else 2 * self.axis_y - y

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((self.x(x1), self.x(x2)))
        bottom, upper = sorted((self.y(y1), self.y(y2)))
        top.shapes(layer_index[name]).insert(db.DBox(left, bottom, right, upper))

    def label(self, name, text, x, y):
        number = LAYER[name][0]
        top.shapes(layout.layer(number, 25)).insert(db.DText(text, self.x(x), self.y(y)))

    def cut(self, name, x, y, size=CUT):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, lower, x, y, pad=(0.29, 0.29)):
        """Via from metal number lower to the next one, with pads on both."""
        self.cut(f"v{lower}", x, y)
        for metal in (f"m{lower}", f"m{lower + 1}"):
            self.box(metal, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    def stack(self, lower, upper, x, y, pad=(0.30, 0.50)):
        """Vias from one metal up to another; inner pads meet the minimum area."""
        for metal in range(lower, upper):
            self.via(metal, x, y, pad)

    def hwire(self, name, x1, x2, y, width):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def place(self, cell_name, params, x, y):
        """Place a PCell with its origin at local (x, y); returns its Device."""
        key = (cell_name, tuple(sorted(params.items())))
        if key not in devices:
            cell = layout.create_cell(cell_name, "SG13_dev", params)
            devices[key] = (cell, shapes_of(cell))
        cell, found = devices[key]
        rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                    (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[self.axis is not None, self.axis_y is not None]
        trans = db.DTrans(rotation, db.DVector(self.x(x), self.y(y)))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Device(found, x, y) if found["activ"] and found["poly"] else None


def shapes_of(cell):
    found = {}
    for name in ("m1", "poly", "activ"):
        boxes = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                 for b in (s.dbbox() for s in cell.each_shape(layer_index[name]) if not s.is_text())}
        found[name] = sorted(boxes)
    return found


class Device:
    """A placed transistor: strips and gates as (left, right) in local x."""

    def __init__(self, found, x, y):
        active = max(found["activ"], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.y1, self.y2 = y + active[1], y + active[3]
        self.strips = sorted({(x + b[0], x + b[2]) for b in found["m1"] if b[3] - b[1] >= active[3] - active[1] - 1e-6})
        self.gates = sorted({(x + b[0], x + b[2]) for b in found["poly"]})

    @staticmethod
    def centre(pair):
        return (pair[0] + pair[1]) / 2


def mos(pen, kind, finger_w, length, fingers, x, y):
    width = f"{round(finger_w * fingers, 3)}u"
    return pen.place(kind, {"w": width, "l": length, "ng": fingers}, x, y)


def source_bar(pen, device):
    """Even strips down to one Metal1 bar below the device; returns its y."""
    strips = device.strips[0::2]
    for left, right in strips:
        pen.box("m1", left, device.y1 - 0.30, right, device.y1)
    pen.box("m1", strips[0][0], device.y1 - 0.56, strips[-1][1], device.y1 - 0.30)
    return device.y1 - 0.43


def strip_via(pen, strip, y):
    """Via1 on a drain strip, the strip widened for its enclosure."""
    centre = Device.centre(strip)
    pen.box("m1", centre - 0.105, y - 0.145, centre + 0.105, y + 0.145)
    pen.cut("v1", centre, y)
    return centre


def drain_bar(pen, device, y):
    """Odd strips joined on Metal2 at y; returns the bar's right end."""
    centres = [strip_via(pen, strip, y) for strip in device.strips[1::2]]
    pen.box("m2", centres[0] - 0.15, y - 0.15, centres[-1] + 0.15, y + 0.15)
    return centres[-1] + 0.15


def gate_bar(pen, device, extend=(0.0, 0.0)):
    """Gates joined by poly above the device and contacted to Metal1; returns its y."""
    y = device.y2
    centres = [Device.centre(gate) for gate in device.gates]
    pen.box("poly", min(device.gates[0][0], centres[0] - 0.15), y + 0.10, max(device.gates[-1][1], centres[-1] + 0.15), y + 0.55)
    for centre in centres:
        pen.box("cont", centre - 0.08, y + 0.32, centre + 0.08, y + 0.48)
    pen.box("m1", centres[0] - 0.13 - extend[0], y + 0.27, centres[-1] + 0.13 + extend[1], y + 0.53)
    return y + 0.40


def gate_contact(pen, centre, y):
    """Poly pad and contact above one thin gate whose device ends at y."""
    pen.box("poly", centre - 0.15, y + 0.10, centre + 0.15, y + 0.49)
    pen.box("cont", centre - 0.08, y + 0.26, centre + 0.08, y + 0.42)


def ptap(pen, x, y, length):
    """Substrate tap strip, 0.78 um tall."""
    pen.place("ptap1", {"w": f"{length}u", "l": "0.78u"}, x, y)


# ---------------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------------


def track_y(row, track):
    return row * UNIT_H + TRACK_Y + track * TRACK_PITCH


def unit_cell(row, column, unit=None, tail_tap=False):
    """One unit cell; unit None draws a dummy with every terminal on vss."""
    x0, y0 = column * UNIT_W, row * UNIT_H
    pen = Pen(x0 + UNIT_W / 2 if column >= GRID // 2 else None)
    dummy = unit is None

    mos(pen, "nmos", UNIT_TAIL_W, UNIT_TAIL_L, 1, x0 + 0.60, y0 + 1.40)
    mos(pen, "nmos", UNIT_SWITCH_W, UNIT_SWITCH_L, 1, x0 + 3.00, y0 + 2.60)
    mos(pen, "nmos", UNIT_SWITCH_W, UNIT_SWITCH_L, 1, x0 + 4.40, y0 + 2.60)

    # tail source to the row tap, tail gate down to the row's poly bar
    pen.box("m1", x0 + 0.67, y0 + 0.40, x0 + 0.83, y0 + 1.40)
    pen.box("poly", x0 + 0.94, y0 + 1.10, x0 + 2.19, y0 + 1.40)

    # tail drain to both switch sources
    pen.box("m1", x0 + 2.30, y0 + 2.00, x0 + (5.14 if dummy else 4.63), y0 + 2.26)
    pen.box("m1", x0 + 3.58, y0 + 2.26, x0 + 3.74, y0 + 2.60)
    pen.box("m1", x0 + 4.47, y0 + 2.26, x0 + 4.63, y0 + 2.60)

    gates = (x0 + 3.405, x0 + 4.805)
    for centre in gates:
        gate_contact(pen, centre, y0 + 3.60)

    if dummy:
        pen.box("m1", x0 + 2.30, y0 + 0.40, x0 + 2.46, y0 + 1.40)
        pen.box("cont", x0 + 1.40, y0 + 0.97, x0 + 1.56, y0 + 1.13)
        pen.box("m1", x0 + 1.33, y0 + 0.40, x0 + 1.63, y0 + 1.17)
        pen.box("m1", x0 + 3.07, y0 + 2.26, x0 + 3.23, y0 + 2.60)
        pen.box("m1", x0 + 4.98, y0 + 2.26, x0 + 5.14, y0 + 2.60)
        for centre in gates:
            pen.box("m1", centre - 0.105, y0 + 3.81, centre + 0.105, y0 + 4.56)
        pen.box("m1", x0 + 2.30, y0 + 4.30, x0 + 4.91, y0 + 4.56)
        return

    # switch drains up to the column's source lines
    for centre in (x0 + 3.15, x0 + 5.06):
        pen.box("m1", centre - 0.105, y0 + 2.95, centre + 0.105, y0 + 3.25)
        pen.cut("v1", centre, y0 + 3.10)
        pen.box("m2", centre - 0.15, y0 + 2.85, centre + 0.15, y0 + 3.35)
        pen.cut("v2", centre, y0 + 3.10)

    # switch gates up to their control tracks
    active_column = column - 1
    for centre, track, name in ((gates[0], 2 * active_column, f"tb{unit}"), (gates[1], 2 * active_column + 1, f"t{unit}")):
        y = track_y(row, track)
        pen.box("m1", centre - 0.105, y0 + 3.81, centre + 0.105, y + 0.145)
        pen.cut("v1", centre, y)
        end = pen.x(centre) + 0.145
        top.shapes(layer_index["m2"]).insert(db.DBox(BUS_X, y - 0.105, end, y + 0.105))
        top.shapes(layout.layer(10, 25)).insert(db.DText(name, BUS_X + 0.2, y))

    if tail_tap:
        pen.box("cont", x0 + 1.40, y0 + 0.97, x0 + 1.56, y0 + 1.13)
        pen.box("m1", x0 + 1.28, y0 + 0.93, x0 + 1.68, y0 + 1.17)
        pen.cut("v1", x0 + 1.48, y0 + 1.05)
        pen.box("m2", x0 + 1.33, y0 + 0.80, x0 + 1.63, y0 + 1.30)
        pen.cut("v2", x0 + 1.48, y0 + 1.05)


def unit_array():
    plain = Pen()
    at = {unit_place(unit): unit for unit in range(64)}
    for row in range(GRID):
        y0 = row * UNIT_H
        ptap(plain, -1.5, y0, GRID * UNIT_W + 3.0)
        inner = 0 < row < GRID - 1
        for column in range(GRID):
            if inner and 0 < column < GRID - 1:
                unit = at[row - 1, column - 1]
                unit_cell(row, column, unit, tail_tap=column in (1, GRID - 2))
            else:
                unit_cell(row, column)

        # poly bars, tail_bias across the active cells and one piece per dummy
        pieces = [(column, column) for column in range(GRID)]
        if inner:
            pieces = [(0, 0), (1, GRID - 2), (GRID - 1, GRID - 1)]
        for first, last in pieces:
            plain.box("poly", first * UNIT_W + 0.30, y0 + 0.90, last * UNIT_W + UNIT_W - 0.30, y0 + 1.20)

    # vss straps over the ends of the row taps
    top_y = PAIR_Y - 4.6
    for x in VSS_TRUNK:
        plain.box("m1", x - 0.4, 0.0, x + 0.4, top_y)
        for row in range(GRID):
            plain.stack(1, 3, x, row * UNIT_H + 0.39)
        plain.vwire("m3", x, 0.0, TRUNK_TOP, 0.4)

    # vss shields on both sides of every source line, so that no two couple
    shields = {round(Pen(column * UNIT_W + UNIT_W / 2 if column >= GRID // 2 else None).x(column * UNIT_W + offset), 3)
               for column in range(1, GRID - 1) for offset in (2.195, 4.105, 6.015)}
    shields = shields - {AXIS - 0.015, AXIS + 0.015} | {AXIS}
    for x in sorted(shields):
        plain.vwire("m3", x, UNIT_H, FAN_Y - 0.4, 0.22)
        for row in range(1, GRID):
            plain.stack(1, 3, x, row * UNIT_H + 0.39)

    # tail_bias straps and the bar that joins them to the line
    for x in TAIL_BIAS_X:
        plain.vwire("m3", x, TAIL_BIAS_Y - 0.15, (GRID - 2) * UNIT_H + 1.30, 0.22)
    plain.hwire("m3", TAIL_BIAS_X[0] - 0.11, NET_X["tail_bias"] + 0.15, TAIL_BIAS_Y, 0.3)


# ---------------------------------------------------------------------------
# Pair row
# ---------------------------------------------------------------------------


def source_lines():
    """Column source lines bent over to the pair sources without crossing.

    The line nearest the axis on each side bends lowest."""
    lines = []
    for group in range(8):
        column = GROUP_COLUMN[group]
        cell = Pen((column + 1) * UNIT_W + UNIT_W / 2 if column >= 4 else None)
        pair = Pen(pair_x(column) + PAIR_W / 2 if column >= 4 else None)
        for line, source, via_y in ((3.15, 1.01, PAIR_Y - 0.47), (5.06, 2.81, PAIR_Y + 2.97)):
            lines.append((cell.x((column + 1) * UNIT_W + line), pair.x(pair_x(column) + source), via_y))
    plain = Pen()
    for start, end, via_y in lines:
        rank = sorted(abs(other[0] - AXIS) for other in lines if (other[0] < AXIS) == (start < AXIS)).index(abs(start - AXIS))
        bend = FAN_Y + FAN_PITCH * rank
        plain.vwire("m3", start, UNIT_H + 3.10 - 0.145, bend + 0.11, 0.22)
        plain.hwire("m3", min(start, end) - 0.11, max(start, end) + 0.11, bend, 0.22)
        plain.vwire("m3", end, bend - 0.11, via_y + 0.145, 0.22)


def pair_x(column):
    return AXIS + PAIR_W * (column - 4)


def pair_column(column):
    """One group's pairs, each a two-gate device around its shared source.

    A (outn gap sa gan outp) has its gates contacted from above, B (outp gbn
    sb gbp outn) from below. Columns right of the axis are mirrored."""
    x0 = pair_x(column)
    pen = Pen(x0 + PAIR_W / 2 if column >= 4 else None)
    y = PAIR_Y
    for x, drains, gates, up in ((0.35, (OUTN_Y, OUTP_Y), ("gap", "gan"), False), (2.15, (OUTP_Y, OUTN_Y), ("gbn", "gbp"), True)):
        device = mos(pen, "nmos", 2.5, "0.13u", 2, x0 + x, y)
        source = device.strips[1]
        centre = Device.centre(source)
        side, edge = (1, device.y2) if up else (-1, device.y1)
        pen.box("m1", source[0], edge, source[1], edge + side * 0.34)
        pen.box("m1", centre - 0.145, edge + side * 0.325, centre + 0.145, edge + side * 0.615)
        pen.cut("v1", centre, edge + side * 0.47)
        pen.box("m2", centre - 0.15, edge + side * 0.22, centre + 0.15, edge + side * 0.72)
        pen.cut("v2", centre, edge + side * 0.47)
        for strip, out_y in zip((device.strips[0], device.strips[2]), drains):
            strip_via(pen, strip, out_y)
        for gate, name in zip(device.gates, gates):
            gate_jog(pen, Device.centre(gate), Device.centre(gate), name)


def gate_jog(pen, left, right, name):
    """Gate contact and Metal1 jog to the gate's track, up for A, down for B."""
    middle = (left + right) / 2
    track = GATE_TRACK[name]
    if track > PAIR_Y:
        pen.box("poly", left - 0.15, PAIR_Y + 2.60, right + 0.15, PAIR_Y + 2.99)
        pen.box("cont", middle - 0.08, PAIR_Y + 2.76, middle + 0.08, PAIR_Y + 2.92)
        pen.box("m1", middle - 0.105, PAIR_Y + 2.71, middle + 0.105, track + 0.145)
    else:
        pen.box("poly", left - 0.15, PAIR_Y - 0.49, right + 0.15, PAIR_Y - 0.10)
        pen.box("cont", middle - 0.08, PAIR_Y - 0.42, middle + 0.08, PAIR_Y - 0.26)
        pen.box("m1", middle - 0.105, track - 0.145, middle + 0.105, PAIR_Y - 0.21)
    pen.cut("v1", middle, track)


def cancel_block(pen):
    """Half of each cancellation device, B halves outermost, away from A's gates."""
    for n, (out_y, name) in enumerate(((OUTP_Y, "gbp"), (OUTN_Y, "gbn"), (OUTP_Y, "gap"), (OUTN_Y, "gan"))):
        device = mos(pen, "nmos", 2.5, "0.13u", 2, pair_x(0) - 6.78 + 1.82 * n, PAIR_Y)
        for strip in device.strips:
            strip_via(pen, strip, out_y)
        gate_jog(pen, Device.centre(device.gates[0]), Device.centre(device.gates[1]), name)


def pair_row():
    plain = Pen()
    for column in range(8):
        pair_column(column)
    cancel_block(plain)
    cancel_block(Pen(AXIS))
    source_lines()
    ptap(plain, -2.0, PAIR_Y - 5.2, 62.0)
    plain.box("m1", 59.5, PAIR_Y - 5.11, VSS_TRUNK[1] + 0.4, PAIR_Y - 4.51)

    # summing lines, gate tracks and their shields
    left, right = pair_x(0) - 7.25, pair_x(8) + 7.25
    plain.hwire("m2", left, right, OUTN_Y, 0.40)
    plain.hwire("m2", left, right, OUTP_Y, 0.40)
    for name, y in TRACKS:
        if name == "vss" and y > CENTRE_Y:
            plain.hwire("m2", 6.9, VSS_TRUNK[1] + 0.15, y, 0.28)
            plain.cut("v2", VSS_TRUNK[1], y)
        elif name == "vss":
            plain.hwire("m2", VSS_TRUNK[0] - 0.15, 2 * AXIS - 6.9, y, 0.28)
            plain.cut("v2", VSS_TRUNK[0], y)
        else:
            plain.hwire("m2", left, right + A_TRACK_TAIL.get(name, 0.0), y, 0.28)

    # summing nodes up to the loads, one riser each side of the axis
    plain.stack(2, 4, OUTN_X, OUTN_Y)
    plain.stack(2, 4, OUTP_X, OUTP_Y)
    plain.vwire("m4", OUTN_X, OUTN_Y - 0.25, LOAD_Y - 0.13, 0.40)
    plain.vwire("m4", OUTP_X, OUTP_Y - 0.25, LOAD_Y - 0.13, 0.40)
    plain.label("m4", "outn", OUTN_X, LOAD_Y - 1.0)
    plain.label("m4", "outp", OUTP_X, LOAD_Y - 1.0)


# ---------------------------------------------------------------------------
# Pair drivers
# ---------------------------------------------------------------------------


def driver(pen, inputs, outputs, tail_name):
    """CML driver left of the row, its drain lines running on as the gate tracks.

    B's driver is this one turned half a turn about the row centre, so both
    paths reach their pairs over the same wiring."""
    p_in, n_in = inputs
    gate_p, gate_n = outputs
    y = GATE_TRACK["gap"] - 0.5
    p_line, n_line = y + 0.5, y + 1.5

    # input pair A1 A2 A2 A1, halves of two 2 um fingers, A2 drains on the lower track
    halves = [mos(pen, "nmos", 2.0, "0.13u", 2, x, y) for x in (0.0, 1.72, 3.44, 5.16)]
    strips = [strip for half in halves for strip in half.strips[0::2]]
    for left, right in strips:
        pen.box("m1", left, y - 0.30, right, y)
    pen.box("m1", -0.6, y - 0.56, strips[-1][1], y - 0.30)
    first, second = (halves[0], halves[3]), (halves[1], halves[2])
    for half in first:
        strip_via(pen, half.strips[1], n_line)
    for half in second:
        strip_via(pen, half.strips[1], p_line)
    right = pair_x(0) - 7.25
    pen.box("m2", -6.15, p_line - 0.14, right, p_line + 0.14)
    pen.box("m2", -3.15, n_line - 0.14, right, n_line + 0.14)

    for half in halves:
        pen.box("poly", Device.centre(half.gates[0]) - 0.15, y + 2.10, Device.centre(half.gates[-1]) + 0.15, y + 2.55)
        for gate in half.gates:
            centre = Device.centre(gate)
            pen.box("cont", centre - 0.08, y + 2.32, centre + 0.08, y + 2.48)
    gate_y = y + 2.40
    outer = [(Device.centre(half.gates[0]), Device.centre(half.gates[1])) for half in first]
    for left, right in outer:
        pen.box("m1", left - 0.13, gate_y - 0.13, right + 0.13, gate_y + 0.13)
        pen.via(1, (left + right) / 2, gate_y)
    inner_left = Device.centre(second[0].gates[0]) - 0.13
    inner_right = Device.centre(second[1].gates[1]) + 0.13
    pen.box("m1", inner_left, gate_y - 0.13, inner_right, gate_y + 0.13)
    ends = [(left + right) / 2 for left, right in outer]
    pen.box("m2", ends[0] - 0.15, gate_y - 0.15, ends[1] + 0.15, gate_y + 0.15)
    pen.label("m2", p_in, ends[0], gate_y)
    pen.label("m1", n_in, (inner_left + inner_right) / 2, gate_y)

    # loads on the drain lines, tops to the rail
    for x, line_y in ((-7.0, p_line), (-4.0, n_line)):
        pen.place("rppd", {"w": "2u", "l": "7.5u", "b": 0}, x, line_y + 0.28)
        pen.via(1, x + 1.0, line_y)
        pen.stack(1, 4, x + 1.0, line_y + 8.06)
        pen.vwire("m4", x + 1.0, line_y + 7.81, RAIL_Y + 1.15, 0.30)
        pen.via(4, x + 1.0, RAIL_Y + 1.0)

    # tail of 14 fingers of 16 um
    tail_y = PAIR_Y + 1.0
    tail = mos(pen, "nmos", 16.0, "1u", 14, -30.5, tail_y)
    for left, right in tail.strips[0::2]:
        pen.box("m1", left, tail_y - 0.30, right, tail_y)
    pen.box("m1", -31.2, tail_y - 0.56, VSS_TRUNK[0] + 0.15, tail_y - 0.30)
    pen.stack(1, 3, VSS_TRUNK[0], tail_y - 0.43)
    drain_y = tail_y + 8.0
    drain_bar(pen, tail, drain_y)
    drain_x = Device.centre(tail.strips[-2])
    pen.stack(1, 3, -0.45, y - 0.43)
    pen.vwire("m3", -0.45, y - 0.58, drain_y + 0.15, 0.22)
    pen.via(3, -0.45, drain_y)
    pen.hwire("m4", drain_x - 0.15, -0.3, drain_y, 0.30)
    pen.stack(2, 4, drain_x, drain_y)
    pen.label("m3", tail_name, -0.45, y + 3.0)
    gate_bar(pen, tail, extend=(0.0, -8.9 - (Device.centre(tail.gates[-1]) + 0.13)))

    # tap above the tail, tied down its left side
    ptap(pen, -31.0, tail_y + 17.0, 22.0)
    pen.box("m1", -31.2, tail_y - 0.56, tail.strips[0][1], tail_y + 17.3)

    # half of the ib_drv diode in one finger of the tail's width, drain and gate up to the tail's gate bar
    diode = mos(pen, "nmos", 16.0, "1u", 1, -9.8, tail_y)
    source, drain = diode.strips
    top_y = diode.y2
    centre = Device.centre(diode.gates[0])
    pen.box("m1", source[0], tail_y - 0.30, source[1], tail_y)
    pen.box("poly", diode.gates[0][0], top_y + 0.10, diode.gates[0][1], top_y + 0.55)
    pen.box("cont", centre - 0.08, top_y + 0.32, centre + 0.08, top_y + 0.48)
    pen.box("m1", -9.1, top_y + 0.27, drain[1], top_y + 0.53)
    pen.box("m1", drain[0], top_y, drain[1], top_y + 0.27)
    pen.box("m1", -9.1, top_y + 0.27, -8.9, tail_y + 16.53)


def drivers():
    driver(Pen(), ("ap", "an"), ("gap", "gan"), "das")
    driver(Pen(AXIS, CENTRE_Y), ("bp", "bn"), ("gbp", "gbn"), "dbs")
    plain = Pen()
    turned = Pen(AXIS, CENTRE_Y)

    # ib_drv joins both tails over the top and down the right side
    plain.stack(1, 4, -9.0, PAIR_Y + 17.4)
    turned.stack(1, 4, -9.0, PAIR_Y + 17.4)
    plain.vwire("m4", -9.0, PAIR_Y + 17.15, IB_DRV_Y + 0.15, 0.30)
    plain.hwire("m4", -9.15, VDD_TRUNK + 3.65, IB_DRV_Y, 0.30)
    plain.vwire("m4", VDD_TRUNK + 3.5, turned.y(PAIR_Y + 17.4) - 0.15, IB_DRV_Y + 0.15, 0.30)
    plain.hwire("m4", turned.x(-9.0) - 0.15, VDD_TRUNK + 3.65, turned.y(PAIR_Y + 17.4), 0.30)
    plain.label("m1", "ib_drv", -9.0, PAIR_Y + 17.4)

    # B's loads reach vdd through a strap of their own on the trunk
    strap_y = turned.y(RAIL_Y + 1.0)
    plain.hwire("m5", turned.x(-3.0) - 0.3, VDD_TRUNK + 0.3, strap_y, 0.60)
    plain.stack(3, 5, VDD_TRUNK, strap_y)


# ---------------------------------------------------------------------------
# Summing loads and filter capacitors
# ---------------------------------------------------------------------------


def loads():
    plain = Pen()
    base = LOAD_Y
    plain.box("m5", -32.0, RAIL_Y, VDD_TRUNK + 2.0, RAIL_Y + 2.0)
    plain.label("m5", "vdd", 0.0, RAIL_Y + 1.0)

    for pen in (Pen(), Pen(AXIS)):
        # summing resistor
        pen.place("rppd", {"w": "2u", "l": "2.8u", "b": 0}, 27.3, base)
        pen.stack(1, 4, OUTN_X, base - 0.28, pad=(0.50, 0.30))
        pen.stack(1, 5, 28.9, base + 3.08, pad=(0.50, 0.30))
        pen.box("m5", 28.7, base + 2.9, 29.1, RAIL_Y + 0.5)

        # filter capacitor, top plate out through a Metal5 island
        pen.place("cmim", {"w": "8u", "l": "8u"}, 13.0, base)
        pen.box("m5", 12.4, base + 8.0, 21.6, RAIL_Y + 0.5)
        pen.box("tm1", 13.22, base - 3.1, 20.78, base + 0.5)
        pen.box("m5", 15.0, base - 2.8, 19.0, base - 1.0)
        for x in (15.6, 17.98):
            pen.box("tv1", x, base - 2.3, x + 0.42, base - 1.88)
        pen.via(4, 17.0, base - 1.9)
        pen.hwire("m4", 16.85, OUTN_X + 0.2, base - 1.9, 0.30)


# ---------------------------------------------------------------------------
# Unit-tail line
# ---------------------------------------------------------------------------


def net_via(pen, net, y, lower):
    """Join a bar at y to its net's vertical Metal3 line."""
    pen.stack(lower, 3, NET_X[net], y, pad=(0.30, 0.30) if lower == 2 else (0.30, 0.50))


def line():
    pen = Pen()
    x = LINE_X
    vss_left = VSS_TRUNK[1] - 0.4

    def tap(y):
        ptap(pen, 62.0, y, 25.0)
        pen.box("m1", vss_left, y + 0.09, 62.4, y + 0.69)

    def nmos_rung(finger_w, length, fingers, y, source, drain, gate):
        device = mos(pen, "nmos", finger_w, length, fingers, x, y)
        source_y = source_bar(pen, device)
        if source == "vss":
            pen.box("m1", vss_left, source_y - 0.13, x + 1.0, source_y + 0.13)
        else:
            pen.box("m1", x, source_y - 0.13, NET_X[source] + 0.15, source_y + 0.13)
            net_via(pen, source, source_y, 1)
        drain_y = (device.y1 + device.y2) / 2
        right = drain_bar(pen, device, drain_y)
        pen.box("m2", right - 0.3, drain_y - 0.15, NET_X[drain] + 0.15, drain_y + 0.15)
        net_via(pen, drain, drain_y, 2)
        gate_y = gate_bar(pen, device, extend=(0.0, NET_X[gate] + 0.15 - (Device.centre(device.gates[-1]) + 0.13)))
        net_via(pen, gate, gate_y, 1)

    # line diode in fingers of the unit tails' width, so that its ratio to them holds
    nmos_rung(UNIT_TAIL_W, "1.25u", 12, 2.0, "vss", "tail_bias", "tail_bias")
    nmos_rung(UNIT_TAIL_W, "1.25u", 12, 7.4, "vss", "tail_bias", "tail_bias")
    tap(12.5)
    nmos_rung(8.0, "1u", 16, 14.0, "input_mid", "ib", "ib")
    tap(23.4)
    nmos_rung(4.0, "1.25u", 4, 26.0, "vss", "input_mid", "ib")
    tap(31.6)
    nmos_rung(4.0, "1.25u", 4, 34.0, "vss", "copy_mid", "ib")
    tap(39.6)
    nmos_rung(8.0, "1u", 16, 42.0, "copy_mid", "mirror_gate", "ib")
    tap(51.5)

    # PMOS mirror in one well with its tie
    pen.box("nwell", x - 0.6, 54.9, x + 18.4, 71.2)
    # mirror in fingers of its diode's width
    for finger_w, fingers, y, drain in ((3.0, 4, 55.8, "mirror_gate"), (3.0, 12, 60.2, "tail_bias"),
                                        (3.0, 12, 64.65, "tail_bias")):
        device = mos(pen, "pmos", finger_w, "1u", fingers, x, y)
        source_y = source_bar(pen, device)
        pen.box("m1", x, source_y - 0.13, VDD_TRUNK + 0.15, source_y + 0.13)
        pen.stack(1, 3, VDD_TRUNK, source_y)
        drain_y = (device.y1 + device.y2) / 2
        right = drain_bar(pen, device, drain_y)
        pen.box("m2", right - 0.3, drain_y - 0.15, NET_X[drain] + 0.15, drain_y + 0.15)
        net_via(pen, drain, drain_y, 2)
        gate_y = gate_bar(pen, device, extend=(0.0, NET_X["mirror_gate"] + 0.15 - (Device.centre(device.gates[-1]) + 0.13)))
        net_via(pen, "mirror_gate", gate_y, 1)
    pen.place("ntap1", {"w": "17u", "l": "1u"}, x, 69.6)
    pen.box("m1", x + 16.0, 69.7, VDD_TRUNK + 0.15, 70.0)
    pen.stack(1, 3, VDD_TRUNK, 69.85)

    # net lines
    spans = {"ib": (17.5, 50.7), "input_mid": (13.3, 30.0), "copy_mid": (36.0, 41.8),
             "mirror_gate": (45.8, 68.7), "tail_bias": (TAIL_BIAS_Y - 0.15, 66.5)}
    for net, (low, high) in spans.items():
        pen.vwire("m3", NET_X[net], low, high, 0.30)
    pen.label("m3", "ib", NET_X["ib"], 30.0)
    pen.vwire("m3", VDD_TRUNK, 55.0, RAIL_Y + 1.2, 0.40)
    pen.stack(3, 5, VDD_TRUNK, RAIL_Y + 1.0)
    pen.label("m1", "vss", VSS_TRUNK[1], 60.0)


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

unit_array()
pair_row()
drivers()
loads()
line()

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
