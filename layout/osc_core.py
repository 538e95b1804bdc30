#!/usr/bin/env python3
# ==============================================================================
# osc_core.py    Drawn oscillator core: pair, bank and tail mirror
# ==============================================================================

import math
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),    "GatPoly":   (5, 0),    "Cont":      (6, 0),
    "nSD":       (7, 0),    "Metal1":    (8, 0),    "Metal2":    (10, 0),
    "pSD":       (14, 0),   "Via1":      (19, 0),   "Via2":      (29, 0),
    "Metal3":    (30, 0),   "NWell":     (31, 0),   "MIM":       (36, 0),
    "Via3":      (49, 0),   "Metal4":    (50, 0),   "Via4":      (66, 0),
    "Metal5":    (67, 0),   "TopVia1":   (125, 0),  "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),  "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "TopMetal2": (134, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# via: lower, upper, size, space, lower enclosure, upper enclosure
VIAS = {
    "Via1":    ("Metal1",    "Metal2",    0.19, 0.29, 0.05, 0.05),
    "Via2":    ("Metal2",    "Metal3",    0.19, 0.29, 0.05, 0.05),
    "Via3":    ("Metal3",    "Metal4",    0.19, 0.29, 0.05, 0.05),
    "Via4":    ("Metal4",    "Metal5",    0.19, 0.29, 0.05, 0.05),
    "TopVia1": ("Metal5",    "TopMetal1", 0.42, 0.42, 0.10, 0.42),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.90, 1.06, 0.50, 0.50),
}
VIA_ABOVE = {VIAS[name][0]: name for name in VIAS}

CONT_SIZE  = 0.16
CONT_SPACE = 0.20
GRID       = 0.005

# ------------------------------------------------------------------------------
# Bank plan
# ------------------------------------------------------------------------------

# One tile is a unit: its N cap, the switch gap, its P cap. Rows count up
# from the bottom, and every section is point-symmetric about the centre
# tile, which holds section 0. D marks a dummy unit.
PATTERN = [
    "4444444",
    "323D323",
    "41D0D14",
    "323D323",
    "4444444",
]

PITCH    = 12.0      # tile width
GAP      = 8.6       # N plate top to P plate bottom
ROW      = 29.1      # tile height
PLATE    = 9.75      # unit Metal5 plate
MARGIN   = 0.6       # Metal5 past MIM
EXTENT   = 2.6       # dummy plate extension for its top-plate tie

# Tracks in the switch gap, tile-relative y of each 0.3 um line
SIDEN_TRACKS = [10.2, 11.2, 12.2]
TRIM_TRACKS  = [13.2, 14.0, 14.8]
SIDEP_TRACKS = [15.6, 16.6, 17.6]
TRACK        = 0.3

# Switch straps, tile-relative x, and the via stack under each plate
STRAPS       = [5.3, 6.7]
STACK        = 2.25      # square, 5 x 5 vias a level

# Tank trunks and fingers on TopMetal2
N_TRUNK  = (-40.0, -20.0)
P_TRUNK  = (108.0, 128.0)
TOP      = 222.0
STRIPE   = 8.5

# Fixed caps, left to right, with the net of each top plate
FIXED_X   = [-18.5, 12.5, 43.5, 74.5]
FIXED_TOP = ["P", "N", "N", "P"]
FIXED_MIM = 28.27
FIXED_Y   = 165.0

PAIR_AT   = (40.0, 200.5)
MIRROR_AT = (2.0, 201.0)
BIAS_X    = -50.0
# bias cell of each section, placed so its lines clear the bank's tracks
BIAS_Y    = {3: 47.5, 1: 55.5, 0: 63.5, 4: 76.6, 2: 84.6}
CASCODE_Y = 208.0
BUNDLE_X  = -20.0


def snap(value):
    return round(value / GRID) * GRID


class Core:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("osc_core")
        self.pcells = {}

    # --------------------------------------------------------------------------
    # Primitives
    # --------------------------------------------------------------------------

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layer(name)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, text, metal, x, y):
        layer = self.layout.layer(*TEXT[metal])
        self.top.shapes(layer).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def array(self, name, size, space, x1, y1, x2, y2):
        """Squares of one size filling a field, centred; an empty field is a drawing error."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = int(math.floor((x2 - x1 + space) / pitch + 1e-6))
        rows = int(math.floor((y2 - y1 + space) / pitch + 1e-6))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {name} in ({x1:.3f}, {y1:.3f}, {x2:.3f}, {y2:.3f})")
        left = snap(x1 + (x2 - x1 - columns * pitch + space) / 2 - GRID / 2)
        bottom = snap(y1 + (y2 - y1 - rows * pitch + space) / 2 - GRID / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(name, x, y, x + size, y + size)
        return columns * rows

    def vias(self, name, x1, y1, x2, y2):
        """Vias of one kind inside a box that both metals cover."""
        _, _, size, space, lower, upper = VIAS[name]
        margin = max(lower, upper)
        return self.array(name, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def contacts(self, x1, y1, x2, y2):
        return self.array("Cont", CONT_SIZE, CONT_SPACE, x1, y1, x2, y2)

    def stack(self, x1, y1, x2, y2, low, high):
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.rect(METALS[index], x1, y1, x2, y2)
            if index < last:
                self.vias(VIA_ABOVE[METALS[index]], x1, y1, x2, y2)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"the kit's {name} PCell refused {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, rotation=0):
        transform = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

    def mos(self, kind, x, y, finger, length, fingers):
        """A MOS PCell with vertical fingers; returns the x of each strip's left edge."""
        cell = self.pcell(kind, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        self.place(cell, x, y)
        pitch = 0.38 + length
        return [x + 0.07 + index * pitch for index in range(fingers + 1)]

    def ptap(self, x1, y1, x2, y2):
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.rect("Metal1", x1, y1, x2, y2)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)

    def ntap(self, x1, y1, x2, y2):
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("Metal1", x1, y1, x2, y2)
        self.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)

    def ring(self, x1, y1, x2, y2, width=0.5):
        """A ptap guard ring; its corners are left without contacts."""
        self.ptap(x1, y1, x2, y1 + width)
        self.ptap(x1, y2 - width, x2, y2)
        self.ptap(x1, y1 + width, x1 + width, y2 - width)
        self.ptap(x2 - width, y1 + width, x2, y2 - width)

    # --------------------------------------------------------------------------
    # Device pieces
    # --------------------------------------------------------------------------

    def gate_bar(self, first, last, edge, side, contacts=True):
        """Poly bar joining finger ends, with contacts under a Metal1 bar.

        first and last are the x of the outer finger edges, edge is the y of
        the Activ edge, side is +1 above and -1 below.
        """
        near = edge + side * 0.18
        far = edge + side * 0.68
        self.rect("GatPoly", first, near, last, far)
        if contacts:
            self.contacts(first + 0.07, edge + side * 0.35, last - 0.07, edge + side * 0.51)
            self.rect("Metal1", first, edge + side * 0.25, last, edge + side * 0.61)
        return edge + side * 0.25, edge + side * 0.61

    def strip_vias(self, x, y1, y2):
        """Widen a strip's Metal1 and drop a Via1 column onto Metal2."""
        self.rect("Metal1", x - 0.065, y1, x + 0.225, y2)
        self.array("Via1", 0.19, 0.29, x - 0.015, y1 + 0.05, x + 0.175, y2 - 0.05)

    def dummy_mos(self, x, y, finger, length, fingers, tie_x1, tie_x2, side):
        """A dummy with gate, strips and bulk on VSS, its Metal1 run to a ring side."""
        strips = self.mos("nmos", x, y, finger, length, fingers)
        pitch = 0.38 + length
        last = strips[0] + 0.27 + (fingers - 1) * pitch + length
        edge = y + finger if side > 0 else y
        self.gate_bar(strips[0] + 0.27, last, edge, side)
        low = min(y, edge + side * 0.61)
        high = max(y + finger, edge + side * 0.61)
        self.rect("Metal1", tie_x1, low, tie_x2, high)


# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------

def row_sections(row):
    return sorted({int(mark) for mark in PATTERN[row] if mark != "D"})


def unit_cap(core, x0, y0):
    """An active unit cap with its plate origin at (x0, y0)."""
    core.place(core.pcell("cmim", w="8.55u", l="8.55u"), x0 + MARGIN, y0 + MARGIN)
    inner = MARGIN + 0.495
    core.vias("TopVia2", x0 + inner, y0 + inner, x0 + PLATE - inner, y0 + PLATE - inner)


def dummy_cap(core, x0, y0, toward):
    """A unit-sized dummy cap with both plates on VSS.

    The top plate is tied by a TopMetal1 tab onto an extension of its own
    bottom plate, and the bottom plate by a via stack onto a ptap beneath it.
    """
    core.place(core.pcell("cmim", w="8.55u", l="8.55u"), x0 + MARGIN, y0 + MARGIN)
    xc, yc = x0 + PLATE / 2, y0 + PLATE / 2
    plate = [x0, y0, x0 + PLATE, y0 + PLATE]
    tab = [xc - 0.85, yc - 0.85, xc + 0.85, yc + 0.85]
    if toward == "left":
        plate[0] -= EXTENT
        tab[0] = x0 - EXTENT + 0.1
        field = [tab[0], tab[1], x0, tab[3]]
    elif toward == "right":
        plate[2] += EXTENT
        tab[2] = x0 + PLATE + EXTENT - 0.1
        field = [x0 + PLATE, tab[1], tab[2], tab[3]]
    elif toward == "down":
        plate[1] -= EXTENT
        tab[1] = y0 - EXTENT + 0.1
        field = [tab[0], tab[1], tab[2], y0]
    else:
        plate[3] += EXTENT
        tab[3] = y0 + PLATE + EXTENT - 0.1
        field = [tab[0], y0 + PLATE, tab[2], tab[3]]
    core.rect("Metal5", *plate)
    core.rect("TopMetal1", *tab)
    core.vias("TopVia1", *field)
    core.ptap(xc - 0.6, yc - 0.6, xc + 0.6, yc + 0.6)
    core.stack(xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5, "Metal1", "Metal5")


def spare_unit(core, x0, y0):
    """A dummy unit inside the array: both caps on one VSS plate across the gap."""
    for base in (y0, y0 + PLATE + GAP):
        core.place(core.pcell("cmim", w="8.55u", l="8.55u"), x0 + MARGIN, base + MARGIN)
    xc = x0 + PLATE / 2
    core.rect("Metal5", x0, y0, x0 + PLATE, y0 + 2 * PLATE + GAP)
    core.rect("TopMetal1", xc - 0.85, y0 + PLATE - 1.3, xc + 0.85, y0 + PLATE + GAP + 1.3)
    core.vias("TopVia1", xc - 0.85, y0 + PLATE, xc + 0.85, y0 + PLATE + GAP)
    yc = y0 + PLATE / 2
    core.ptap(xc - 0.6, yc - 0.6, xc + 0.6, yc + 0.6)
    core.stack(xc - 0.5, yc - 0.5, xc + 0.5, yc + 0.5, "Metal1", "Metal5")


def unit_switch(core, x, y):
    """The unit's 10 um switch across the gap, tied to both plates; returns its centre y."""
    switch = core.pcell("nmos", w="10u", l="0.13u", ng=1)
    yc = y + PLATE + GAP / 2
    core.place(switch, x + 11.0, yc - 0.405, 90)

    # Two straps from each strip to one square via stack under its own plate.
    # Every um of edge on an inner node, at every level of the stack, stays
    # on the tank with the switch off and shrinks the range, so the stack is
    # square. The strips keep their own width, because strips widened towards
    # each other add more across the switch than they save in resistance.
    n_stack = (y + PLATE - 0.05 - STACK, y + PLATE - 0.05)
    p_stack = (y + PLATE + GAP + 0.05, y + PLATE + GAP + 0.05 + STACK)
    for strap in STRAPS:
        core.rect("Metal1", x + strap - 0.4, n_stack[1], x + strap + 0.4, yc - 0.175)
        core.rect("Metal1", x + strap - 0.4, yc + 0.175, x + strap + 0.4, p_stack[0])
    left = x + PITCH / 2 - STACK / 2
    for low, high in (n_stack, p_stack):
        core.stack(left, low, left + STACK, high, "Metal1", "Metal4")
        core.vias("Via4", left, low, left + STACK, high)

    # Gate pads at both ends
    for pad in (x + 0.3, x + 11.18):
        core.rect("GatPoly", pad, yc - 0.2, pad + 0.52, yc + 0.2)
        core.rect("Cont", pad + 0.18, yc - 0.08, pad + 0.34, yc + 0.08)
    return yc


def gate_drop(core, x_pad, yc, track):
    """Metal2 from a gate pad to its TRIM track on Metal3."""
    core.rect("Metal1", x_pad, yc - 0.2, x_pad + 0.4, yc + 0.2)
    core.vias("Via1", x_pad, yc - 0.2, x_pad + 0.4, yc + 0.2)
    core.rect("Metal2", x_pad, min(yc - 0.2, track), x_pad + 0.4, max(yc + 0.2, track + TRACK))
    core.rect("Metal3", x_pad - 0.05, track, x_pad + 0.45, track + TRACK)
    core.vias("Via2", x_pad, track - 0.005, x_pad + 0.4, track + TRACK + 0.005)


def side_tap(core, x, track):
    """Vias from a SIDE track on Metal4 down to its strap on Metal1."""
    core.rect("Metal2", x - 0.25, track, x + 0.25, track + TRACK)
    core.rect("Metal3", x - 0.25, track, x + 0.25, track + TRACK)
    for via in ("Via1", "Via2", "Via3"):
        core.vias(via, x - 0.25, track - 0.005, x + 0.25, track + TRACK + 0.005)


def bundle_x(section, kind):
    return BUNDLE_X - 1.5 * (3 * (4 - section) + {"SIDEP": 0, "TRIM": 1, "SIDEN": 2}[kind])


def draw_bank(core):
    """Units, dummies, switches and their tracks; returns the tracks for the bundle.

    Odd rows are drawn upside down, so the caps that face each other across
    a row boundary are on one tank node and share one wide stripe. Facing
    stripes of opposite nodes added 26 fF across the tank.
    """
    columns = len(PATTERN[0])
    rows = len(PATTERN)
    height = 2 * PLATE + GAP
    taps = []
    n_plates, p_plates = [], []

    for row in range(rows):
        base = row * ROW
        flip = row % 2 == 1

        def track(y):
            return base + (height - y - TRACK if flip else y)

        n_y = base + (PLATE + GAP if flip else 0.0)
        p_y = base + (0.0 if flip else PLATE + GAP)
        n_plates.append(n_y)
        p_plates.append(p_y)
        sections = row_sections(row)
        reach = {}
        for column in range(columns):
            x = column * PITCH
            mark = PATTERN[row][column]
            if mark == "D":
                spare_unit(core, x + 1.125, base)
                continue
            section = int(mark)
            slot = sections.index(section)
            unit_cap(core, x + 1.125, n_y)
            unit_cap(core, x + 1.125, p_y)
            yc = unit_switch(core, x, base)
            for pad in (x + 0.35, x + 11.25):
                gate_drop(core, pad, yc, track(TRIM_TRACKS[slot]))
            side_tap(core, x + STRAPS[0], track(SIDEN_TRACKS[slot]))
            side_tap(core, x + STRAPS[1], track(SIDEP_TRACKS[slot]))
            reach[section] = x + 12.0

        # Tracks run from the bundle to the last unit of their section
        for slot, section in enumerate(sections):
            end = reach[section]
            # inner nodes on Metal4, above the gates' Metal3, for less substrate capacitance
            for kind, tracks, metal in (("SIDEN", SIDEN_TRACKS, "Metal4"), ("SIDEP", SIDEP_TRACKS, "Metal4"),
                                        ("TRIM", TRIM_TRACKS, "Metal3")):
                y = track(tracks[slot])
                xb = bundle_x(section, kind)
                core.rect(metal, xb - 0.15, y, end, y + TRACK)
                if metal == "Metal4":
                    core.rect("Metal3", xb - 0.25, y, xb + 0.25, y + TRACK)
                    core.vias("Via3", xb - 0.15, y - 0.005, xb + 0.15, y + TRACK + 0.005)
                core.vias("Via2", xb - 0.15, y - 0.005, xb + 0.15, y + TRACK + 0.005)
                taps.append((section, kind, y))

        # Substrate ties in the column gaps, beside the N plates
        for column in range(columns + 1):
            x = column * PITCH
            core.ptap(x - 0.3, n_y + 1.0, x + 0.3, n_y + PLATE - 1.0)

    # Dummy ring
    for row in range(rows):
        base = row * ROW
        for y in (base, base + PLATE + GAP):
            dummy_cap(core, -PITCH + 1.125, y, "left")
            dummy_cap(core, columns * PITCH + 1.125, y, "right")
    for column in range(-1, columns + 1):
        x = column * PITCH + 1.125
        dummy_cap(core, x, -1.0 - PLATE, "down")
        dummy_cap(core, x, rows * ROW, "up")

    # Tank stripes, one across each pair of facing rows
    inset = (PLATE - STRIPE) / 2
    n_span = (N_TRUNK[1] - 1.0, (columns - 1) * PITCH + 12.0)
    p_span = (0.5, P_TRUNK[0] + 1.0)
    for plates, span in ((n_plates, n_span), (p_plates, p_span)):
        bottoms = sorted(plates)
        for y in bottoms:
            core.rect("TopMetal2", span[0], y + inset, span[1], y + PLATE - inset)
        for lower, upper in zip(bottoms, bottoms[1:]):
            if abs(upper - lower - (PLATE + 1.0)) < 1e-6:
                core.rect("TopMetal2", span[0], lower + inset, span[1], upper + PLATE - inset)
    return taps


# ------------------------------------------------------------------------------
# Fixed caps
# ------------------------------------------------------------------------------

def draw_fixed(core):
    mim_top = FIXED_Y + FIXED_MIM
    width = FIXED_MIM + 2 * MARGIN
    for x0, top in zip(FIXED_X, FIXED_TOP):
        core.place(core.pcell("cmim", w=f"{FIXED_MIM}u", l=f"{FIXED_MIM}u"), x0 + MARGIN, FIXED_Y)
        inner = MARGIN + 0.495
        # each strap stops 4 um short of the finger of the other tank node
        if top == "P":
            # bottom plate fed along its lower edge into the N finger
            strip = (FIXED_Y - 5.4, FIXED_Y - 1.5)
            core.rect("Metal5", x0, strip[0] + 0.32, x0 + width, mim_top + MARGIN)
            core.rect("TopMetal2", x0 + inner, FIXED_Y + 2.5, x0 + width - inner, mim_top + 1.6)
            plate = (FIXED_Y + 2.5, mim_top - 0.495)
        else:
            strip = (mim_top + 1.5, mim_top + 5.4)
            core.rect("Metal5", x0, FIXED_Y - MARGIN, x0 + width, strip[1] - 0.32)
            core.rect("TopMetal2", x0 + inner, FIXED_Y - 1.6, x0 + width - inner, mim_top - 2.5)
            plate = (FIXED_Y + 0.495, mim_top - 2.5)
        core.vias("TopVia2", x0 + inner, plate[0], x0 + width - inner, plate[1])

        # Feed strip: two TopVia2 rows, with TopVia1 between their columns
        overhang = (FIXED_X[1] - FIXED_X[0] - width) / 2 + 0.05
        core.rect("TopMetal1", x0 - overhang, strip[0], x0 + width + overhang, strip[1])
        count = core.vias("TopVia2", x0, strip[0], x0 + width, strip[1])
        columns = count // 2
        pitch = 1.96
        left = x0 + (width - columns * pitch + 1.06) / 2
        for column in range(columns - 1):
            gap = left + column * pitch + 0.9
            core.array("TopVia1", 0.42, 0.42, gap + 0.32, strip[0] + 0.42, gap + 0.74, strip[1] - 0.42)

    core.rect("TopMetal2", N_TRUNK[1] - 1.0, FIXED_Y - 13.0, P_TRUNK[0] - 2.0, FIXED_Y - 1.5)
    core.rect("TopMetal2", N_TRUNK[1] + 2.0, mim_top + 1.5, P_TRUNK[0] + 1.0, PAIR_AT[1] + 4.95)


# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------

def draw_pair(core):
    px, py = PAIR_AT
    finger, length, fingers = 5.0, 0.2, 9
    pitch = 0.38 + length
    width = 0.3 + fingers * pitch
    left, right = 0.0, width + 0.8
    bottom, top = 0.0, 7.0

    def at(x1, y1, x2, y2):
        return px + x1, py + y1, px + x2, py + y2

    # Quadrants: A is XM1 (drain TANKP), B is XM2 (drain TANKN)
    quads = {"TL": (left, top), "TR": (right, top), "BL": (left, bottom), "BR": (right, bottom)}
    for name, (qx, qy) in quads.items():
        strips = core.mos("nmos", px + qx, py + qy, finger, length, fingers)
        side = 1 if qy == top else -1
        edge = py + qy + (finger if side > 0 else 0)
        core.gate_bar(strips[0] + 0.27, strips[-1] - 0.11, edge, side)

        # drains on even strips, sources on odd strips down to the TAIL bus
        for index, x in enumerate(strips):
            if index % 2 == 0:
                low = py + qy + (0.25 if qy == bottom else 0.05)
                high = py + qy + (4.95 if qy == bottom else 4.75)
                core.strip_vias(x, low, high)
            elif qy == top:
                core.rect("Metal1", x, py + 6.5, x + 0.16, py + qy)
            else:
                core.rect("Metal1", x, py + qy + finger, x + 0.16, py + 5.5)
        plate = (0.25, 4.95) if qy == bottom else (7.05, 11.75)
        core.rect("Metal2", *at(qx, plate[0], qx + width, plate[1]))

    # TAIL bus and its exit towards the mirror
    core.rect("Metal1", *at(left, 5.5, right + width, 6.5))
    core.rect("Metal2", *at(-5.0, 5.6, right + width, 6.4))
    core.vias("Via1", *at(left, 5.6, right + width, 6.4))

    # TANKP on Metal3: TL, BR, the bridge and the strips to the B gates
    core.rect("Metal3", *at(left, 7.05, width, 11.75))
    core.rect("Metal3", *at(3.0, 7.05, width, 12.575))
    core.rect("Metal3", *at(3.0, 12.285, right + width, 12.575))
    core.rect("Metal3", *at(right, 0.25, right + width, 4.95))
    core.rect("Metal3", *at(right, -0.575, right + width - 3.0, 4.95))
    core.rect("Metal3", *at(left, -0.575, right + width - 3.0, -0.285))
    core.rect("Metal3", *at(4.8, 4.6, 7.0, 7.4))
    core.vias("Via2", *at(left, 7.05, width, 11.75))
    core.vias("Via2", *at(right, 0.25, right + width, 4.95))

    # TANKN on Metal4: TR, BL, the bridge and the strips to the A gates
    core.rect("Metal3", *at(7.25, 7.05, right + width, 11.75))
    core.rect("Metal3", *at(left, 0.25, 4.55, 4.95))
    core.vias("Via2", *at(7.25, 7.05, right + width, 11.75))
    core.vias("Via2", *at(left, 0.25, 4.55, 4.95))
    core.rect("Metal4", *at(right, 7.05, right + width, 12.66))
    core.rect("Metal4", *at(left, 12.2, right + width, 12.66))
    core.rect("Metal4", *at(left, -0.66, width, 4.95))
    core.rect("Metal4", *at(left, -0.66, right + width, -0.2))
    core.rect("Metal4", *at(4.8, 4.6, 7.0, 7.4))
    core.vias("Via3", *at(7.25, 7.05, right + width, 11.75))
    core.vias("Via3", *at(left, 0.25, 4.55, 4.95))

    # Gate stacks
    core.rect("Metal2", *at(right + 0.3, 12.285, right + width - 0.3, 12.575))
    core.vias("Via1", *at(right + 0.34, 12.25, right + width - 0.34, 12.61))
    core.vias("Via2", *at(right + 0.3, 12.285, right + width - 0.3, 12.575))
    core.stack(*at(0.3, 12.285, 2.6, 12.575), "Metal2", "Metal3")
    core.vias("Via1", *at(0.34, 12.25, 2.6, 12.61))
    core.vias("Via3", *at(0.3, 12.285, 2.6, 12.575))
    core.rect("Metal2", *at(left + 0.3, -0.575, width - 0.3, -0.285))
    core.vias("Via1", *at(left + 0.34, -0.61, width - 0.34, -0.25))
    core.vias("Via2", *at(left + 0.3, -0.575, width - 0.3, -0.285))
    core.stack(*at(right + width - 2.6, -0.575, right + width - 0.3, -0.285), "Metal2", "Metal3")
    core.vias("Via1", *at(right + width - 2.6, -0.61, right + width - 0.34, -0.25))
    core.vias("Via3", *at(right + width - 2.6, -0.575, right + width - 0.3, -0.285))

    # Up to the fingers: TANKP from BR, TANKN from TR
    core.rect("Metal4", *at(7.25, 0.25, right + width, 4.95))
    core.vias("Via3", *at(7.25, 0.25, right + width, 4.95))
    core.stack(*at(7.25, 0.25, right + width, 4.95), "Metal4", "TopMetal2")
    core.stack(*at(right, 7.05, right + width, 11.75), "Metal4", "TopMetal2")

    # Dummies and the guard ring
    dummy = 0.3 + 2 * pitch
    for qy, side in ((bottom, -1), (top, 1)):
        core.dummy_mos(px + left - 0.8 - dummy, py + qy, finger, length, 2, px - 3.1, px - 0.8, side)
        core.dummy_mos(px + right + width + 0.8, py + qy, finger, length, 2,
                       px + right + width + 0.8, px + right + width + 3.1, side)
    core.ring(*at(-3.6, -2.0, right + width + 3.6, 14.0))
    core.label("VSS", "Metal1", px - 3.35, py + 6.0)
    return at(-5.0, 5.6, -4.4, 6.4)


# ------------------------------------------------------------------------------
# Tail mirror and cascode
# ------------------------------------------------------------------------------

def draw_mirror(core, tail_exit):
    mx, my = MIRROR_AT
    finger = 5.0

    def at(x1, y1, x2, y2):
        return mx + x1, my + y1, mx + x2, my + y2

    # XM4 and XM6, interdigitated: one drain strip of XM4 among nine of XM6
    strips = core.mos("nmos", mx, my, finger, 1.0, 20)
    core.gate_bar(strips[0] + 0.27, strips[-1] - 0.11, my + finger, 1)
    mid1 = 9
    for index, x in enumerate(strips):
        if index % 2 == 0:
            core.rect("Metal1", x, my - 1.0, x + 0.16, my)
        else:
            core.strip_vias(x, my + 0.05, my + 4.95)
    core.rect("Metal1", *at(0.0, -1.0, 27.9, -0.5))
    left_plate = (strips[1] - 0.2, strips[7] + 0.36)
    right_plate = (strips[11] - 0.2, strips[19] + 0.36)
    core.rect("Metal2", left_plate[0], my, left_plate[1], my + 4.95)
    core.rect("Metal2", right_plate[0], my, right_plate[1], my + 4.95)
    core.rect("Metal2", strips[mid1] - 0.2, my, mx + 13.4, my + 4.95)
    core.rect("Metal3", left_plate[0], my + 0.3, right_plate[1], my + 1.3)
    core.vias("Via2", left_plate[0], my + 0.3, left_plate[1], my + 1.3)
    core.vias("Via2", right_plate[0], my + 0.3, right_plate[1], my + 1.3)

    # XM5 in two halves about XM3
    cascode = 6.9
    halves = []
    for x0, fingers in ((3.7, 9), (12.92, 2), (15.98, 9)):
        halves.append(core.mos("nmos", mx + x0, my + cascode, finger, 0.5, fingers))
    core.gate_bar(halves[0][0] + 0.27, halves[2][-1] - 0.11, my + cascode + finger, 1)
    for device, (x0, fingers) in zip(halves, ((3.7, 9), (12.92, 2), (15.98, 9))):
        for index, x in enumerate(device):
            if index % 2 == 0:
                core.rect("Metal1", x, my + 5.9, x + 0.16, my + cascode)
            else:
                core.strip_vias(x, my + cascode + 0.05, my + cascode + 4.95)
        core.rect("Metal1", mx + x0, my + 5.9, mx + x0 + 0.3 + fingers * 0.88, my + 6.4)

    # MID2 up to the cascode sources, MID1 from XM3 down to its island
    core.rect("Metal2", left_plate[0], my + 4.95, mx + 11.92, my + 6.4)
    core.vias("Via1", mx + 3.7, my + 5.9, mx + 11.92, my + 6.4)
    core.rect("Metal2", right_plate[0] + 0.73, my + 4.95, right_plate[1], my + 6.4)
    core.vias("Via1", mx + 15.98, my + 5.9, mx + 24.2, my + 6.4)
    core.rect("Metal2", mx + 12.95, my + 4.95, mx + 13.4, my + 6.4)
    core.vias("Via1", mx + 12.95, my + 5.9, mx + 13.4, my + 6.4)

    # TAIL plates joined on Metal3 and taken to the pair
    core.rect("Metal2", *at(3.7, cascode + 0.05, 11.92, cascode + 4.95))
    core.rect("Metal2", *at(15.98, cascode + 0.05, 24.2, cascode + 4.95))
    core.rect("Metal3", *at(3.7, cascode + 1.0, tail_exit[2] - mx, cascode + 2.0))
    core.vias("Via2", *at(3.7, cascode + 1.0, 11.92, cascode + 2.0))
    core.vias("Via2", *at(15.98, cascode + 1.0, 24.2, cascode + 2.0))
    core.rect("Metal2", tail_exit[0], tail_exit[1], tail_exit[2], my + cascode + 2.0)
    core.vias("Via2", tail_exit[0], my + cascode + 1.0, tail_exit[2], my + cascode + 2.0)

    # IQ from the XM3 drain down to the mirror gates
    xm3_drain = halves[1][1]
    core.rect("Metal2", xm3_drain - 0.12, my + 5.25, xm3_drain + 0.28, my + cascode + 4.95)
    core.vias("Via1", xm3_drain - 0.12, my + 5.25, xm3_drain + 0.28, my + 5.61)
    core.label("IQ", "Metal2", xm3_drain + 0.08, my + 6.15)

    casc_bar = my + cascode + finger + 0.25
    core.rect("Metal2", mx - 4.6, casc_bar, mx - 3.8, casc_bar + 4.8)
    core.rect("Metal1", mx - 4.6, casc_bar, mx + 4.5, casc_bar + 0.36)
    core.vias("Via1", mx - 4.6, casc_bar, mx - 3.8, casc_bar + 0.36)

    # Dummies on the mirror row and the guard ring
    core.dummy_mos(mx - 2.3, my, finger, 1.0, 1, mx - 11.5, mx - 0.62, 1)
    core.dummy_mos(mx + 28.52, my, finger, 1.0, 1, mx + 28.52, mx + 31.0, 1)
    core.rect("Metal1", mx - 11.5, my - 1.0, mx + 31.0, my - 0.5)
    core.ring(*at(-12.0, -2.5, 31.5, 14.3))
    core.rect("Metal1", mx + 31.5, my - 2.5, PAIR_AT[0] - 3.6, my - 2.0)
    return mx - 4.6, casc_bar + 4.3, mx - 3.8, casc_bar + 4.8


# ------------------------------------------------------------------------------
# Section bias devices, bundle and control corner
# ------------------------------------------------------------------------------

def draw_bias(core, taps, casc_exit):
    bx = BIAS_X
    pitch = 8.0
    by = min(BIAS_Y.values())
    top = max(BIAS_Y.values()) + pitch
    ends = {}

    for section, y0 in sorted(BIAS_Y.items()):
        nmos = core.mos("nmos", bx, y0, 0.3, 2.0, 2)
        pmos = core.mos("pmos", bx, y0 + 3.4, 0.3, 2.0, 2)

        # shared gates: poly from the NMOS to the PMOS, one contact pad between
        for finger in range(2):
            x = nmos[0] + 0.27 + finger * 2.38
            core.rect("GatPoly", x, y0 + 0.48, x + 2.0, y0 + 3.22)
        core.rect("GatPoly", bx + 0.34, y0 + 1.65, bx + 4.72, y0 + 2.05)
        core.rect("Cont", bx + 2.45, y0 + 1.77, bx + 2.61, y0 + 1.93)
        core.rect("Metal1", bx + 2.33, y0 + 1.6, bx + 2.73, y0 + 2.1)

        # SIDEP on the left strips, SIDEN on the right strips
        core.rect("Metal1", bx - 0.07, y0, bx + 0.3, y0 + 3.7)
        core.rect("Metal1", bx + 4.76, y0, bx + 5.13, y0 + 3.7)

        # sources to the ptap below and the ntap above
        core.rect("Metal1", nmos[1], y0 - 0.7, nmos[1] + 0.16, y0)
        core.rect("Metal1", pmos[1], y0 + 3.7, pmos[1] + 0.16, y0 + 4.5)
        core.ptap(bx - 0.3, y0 - 1.3, bx + 6.0, y0 - 0.7)
        core.ntap(bx - 1.0, y0 + 4.5, bx + 5.36, y0 + 5.1)
        core.rect("NWell", bx - 1.3, y0 + 3.0, bx + 5.66, y0 + 5.4)

        # terminals onto Metal3 lines towards the bundle
        for kind, x, y in (("SIDEN", bx + 4.76, y0 + 1.0), ("TRIM", bx + 2.33, y0 + 1.7),
                           ("SIDEP", bx - 0.07, y0 + 2.4)):
            core.rect("Metal2", x, y - 0.1, x + 0.37, y + 0.4)
            core.vias("Via1", x, y - 0.045, x + 0.37, y + 0.345)
            core.vias("Via2", x, y - 0.045, x + 0.37, y + 0.345)
            xb = bundle_x(section, kind)
            core.rect("Metal3", x, y, xb + 0.15, y + TRACK)
            core.vias("Via2", xb - 0.15, y - 0.005, xb + 0.15, y + TRACK + 0.005)
            ends[(section, kind)] = y

    # Rails and the guard ring; VDD leaves the ring on Metal2
    core.rect("Metal1", bx - 1.0, by - 1.3, bx - 0.6, top - 2.6)
    core.rect("Metal1", bx + 5.6, by - 2.2, bx + 6.0, top - 3.0)
    core.ring(bx - 2.4, by - 2.7, bx + 7.4, top - 1.6)
    core.vias("Via1", bx - 1.0, top - 3.6, bx - 0.6, top - 2.6)

    # Bundle: one vertical Metal2 line a net
    for (section, kind), y_end in ends.items():
        ys = [y for s, k, y in taps if s == section and k == kind]
        xb = bundle_x(section, kind)
        core.rect("Metal2", xb - 0.15, min(ys + [y_end]), xb + 0.15, max(ys + [y_end]) + TRACK)
        if kind == "TRIM":
            core.label(f"TRIM{section}", "Metal2", xb, y_end + 0.15)

    # Cascode bias: XM7 from PB, XC1 to VSS
    cx, cy = bx - 13.0, CASCODE_Y - 5.0
    y7 = CASCODE_Y
    pmos = core.mos("pmos", bx, y7, 2.0, 2.0, 4)
    core.gate_bar(pmos[0] + 0.27, pmos[-1] - 0.11, y7 + 2.0, 1)
    core.label("PB", "Metal1", bx + 1.34, y7 + 2.43)
    for x in pmos[0::2]:
        core.rect("Metal1", x, y7 - 1.2, x + 0.16, y7 + 2.0)
    core.ntap(bx - 1.0, y7 - 1.8, pmos[-1] + 1.0, y7 - 1.2)
    core.rect("Metal2", bx - 1.0, top - 3.6, bx - 0.6, y7 - 1.2)
    core.vias("Via1", bx - 1.0, y7 - 1.8, bx - 0.6, y7 - 1.2)
    core.label("VDD", "Metal1", bx + 1.0, y7 - 1.5)
    core.rect("NWell", bx - 1.3, y7 - 2.1, pmos[-1] + 1.3, y7 + 2.31)
    for x in pmos[1::2]:
        core.strip_vias(x, y7 + 0.05, y7 + 1.95)
    core.rect("Metal2", pmos[3] - 0.065, y7 + 0.05, pmos[3] + 0.225, y7 + 1.95)

    # XM8, the CASC diode, in a well of its own tied to CASC
    x8 = pmos[-1] + 4.5
    diode = core.mos("pmos", x8, y7, 2.2, 1.0, 1)
    core.gate_bar(diode[0] + 0.27, diode[1] - 0.11, y7 + 2.2, 1)
    core.rect("Metal1", diode[1], y7, diode[1] + 0.16, y7 + 2.81)
    core.rect("Metal1", diode[0], y7 - 1.2, diode[0] + 0.16, y7 + 2.2)
    core.ntap(x8 - 0.6, y7 - 1.8, diode[1] + 0.76, y7 - 1.2)
    core.rect("NWell", x8 - 0.9, y7 - 2.1, diode[1] + 1.06, y7 + 2.51)
    core.strip_vias(diode[0], y7 + 0.05, y7 + 2.15)
    core.rect("Metal2", pmos[1] - 0.065, y7 + 0.05, diode[0] + 0.225, y7 + 0.6)
    core.rect("Metal2", diode[0] - 0.065, y7 + 0.05, diode[0] + 0.225, y7 + 2.15)

    # its gate and drain down to the VSS rail
    drop = diode[1] + 1.5
    core.rect("Metal1", diode[1] - 0.2, y7 + 2.45, drop + 0.5, y7 + 2.81)
    core.rect("Metal2", drop, CASCODE_Y - 10.05, drop + 0.5, y7 + 2.81)
    core.vias("Via1", drop, y7 + 2.45, drop + 0.5, y7 + 2.81)
    core.vias("Via2", drop, CASCODE_Y - 10.05, drop + 0.5, CASCODE_Y - 9.65)
    core.rect("Metal2", pmos[1] - 0.065, y7 + 0.05, pmos[1] + 0.225, casc_exit[3])
    core.rect("Metal3", cx + 4.45, casc_exit[1], casc_exit[2], casc_exit[3])
    core.vias("Via2", pmos[1] - 0.065, casc_exit[1], pmos[1] + 0.225, casc_exit[3])
    core.vias("Via2", casc_exit[0], casc_exit[1], casc_exit[2], casc_exit[3])

    core.place(core.pcell("cmim", w="10u", l="10u"), cx + MARGIN, cy + MARGIN)
    core.rect("Metal5", cx, cy, cx + 11.2, cy + 11.2)
    core.ptap(cx + 5.0, cy + 5.0, cx + 6.2, cy + 6.2)
    core.stack(cx + 5.1, cy + 5.1, cx + 6.1, cy + 6.1, "Metal1", "Metal5")
    tab_x = cx + 4.75
    core.rect("TopMetal1", tab_x, cy + 9.0, tab_x + 1.7, cy + 14.6)
    core.rect("Metal5", tab_x - 0.3, cy + 11.8, tab_x + 2.0, cy + 14.7)
    core.vias("TopVia1", tab_x, cy + 11.8, tab_x + 1.7, cy + 14.6)
    core.stack(tab_x - 0.3, cy + 11.8, tab_x + 2.0, cy + 12.8, "Metal3", "Metal5")
    core.rect("Metal3", tab_x - 0.3, casc_exit[1], tab_x + 2.0, cy + 12.8)

    # VSS in metal from this ring and XC1 to the mirror's ring
    rail = CASCODE_Y - 10.05
    ring_top = top - 2.1
    core.rect("Metal3", cx + 5.1, rail, MIRROR_AT[0] - 11.0, rail + 0.4)
    core.rect("Metal3", bx + 4.0, ring_top, bx + 5.0, rail + 0.4)
    core.rect("Metal2", bx + 4.0, ring_top, bx + 5.0, ring_top + 0.5)
    core.vias("Via1", bx + 4.0, ring_top, bx + 5.0, ring_top + 0.5)
    core.vias("Via2", bx + 4.0, ring_top, bx + 5.0, ring_top + 0.5)
    core.rect("Metal2", MIRROR_AT[0] - 11.5, rail, MIRROR_AT[0] - 11.0, MIRROR_AT[1] - 2.0)
    core.vias("Via1", MIRROR_AT[0] - 11.5, MIRROR_AT[1] - 2.5, MIRROR_AT[0] - 11.0, MIRROR_AT[1] - 2.0)
    core.vias("Via2", MIRROR_AT[0] - 11.5, rail, MIRROR_AT[0] - 11.0, rail + 0.4)
    core.rect("Metal3", cx + 5.1, rail, cx + 6.1, cy + 6.1)


# ------------------------------------------------------------------------------
# Trunks and ports
# ------------------------------------------------------------------------------

def draw_trunks(core):
    core.rect("TopMetal2", N_TRUNK[0], 0.0, N_TRUNK[1], TOP)
    core.rect("TopMetal2", P_TRUNK[0], PLATE + GAP, P_TRUNK[1], PAIR_AT[1] + 4.95)
    # TANKN's top strip keeps 5.1 um from the TANKP strip below, both being wider
    # than 5 um over a run of more than 50 um (TM2.bR); it steps down to the pair's
    # 2.1 um gap only for 7 um, over the TR stack
    core.rect("TopMetal2", N_TRUNK[1] - 1.0, PAIR_AT[1] + 10.05, PAIR_AT[0] + 12.5, TOP)
    core.rect("TopMetal2", PAIR_AT[0] + 5.5, PAIR_AT[1] + 7.05, PAIR_AT[0] + 12.5, PAIR_AT[1] + 10.05)
    # each port sits where its fixed caps are fed, which carry most of the current
    core.label("TANKN", "TopMetal2", sum(N_TRUNK) / 2, FIXED_Y - 5.25)
    core.label("TANKP", "TopMetal2", sum(P_TRUNK) / 2, FIXED_Y + FIXED_MIM + 5.0)


def draw():
    core = Core()
    taps = draw_bank(core)
    draw_fixed(core)
    tail_exit = draw_pair(core)
    casc_exit = draw_mirror(core, tail_exit)
    draw_bias(core, taps, casc_exit)
    draw_trunks(core)
    return core


# ------------------------------------------------------------------------------
# Picture for the datasheet
# ------------------------------------------------------------------------------

SHOWN = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1", "TopMetal2"]


def picture(gds, png, pixels=900):
    """The GDS drawn with the kit's layer colours, wiring layers only."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT.parent / "tech" / "sg13g2.lyp"))
    shown = {LAYERS[name] for name in SHOWN}
    for layer in view.each_layer():
        props = layer.source_layer, layer.source_datatype
        layer.visible = props in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), pixels, pixels)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: osc_core.py OUT.gds [OUT.png]")
    core = draw()
    pathlib.Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(sys.argv[1])
    box = core.top.dbbox()
    print(f"osc_core: {box.width():.2f} x {box.height():.2f} um")
    if len(sys.argv) == 3:
        picture(sys.argv[1], sys.argv[2])
