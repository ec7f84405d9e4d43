"""Drawn core cells"""

import argparse
import os
import pathlib
import re
import tomllib

import klayout.db as db

# Map layer names to sky130A GDS numbers
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# List cuts as (name, lower, upper, size, space, lower enclosure, upper enclosure)
CUTS = [
    ("mcon", "li", "m1", 0.17, 0.19, 0.0, 0.06),
    ("via1", "m1", "m2", 0.15, 0.17, 0.085, 0.085),
    ("via2", "m2", "m3", 0.20, 0.20, 0.085, 0.065),
    ("via3", "m3", "m4", 0.20, 0.20, 0.09, 0.065),
    ("via4", "m4", "m5", 0.80, 0.80, 0.19, 0.31),
]

# Name the kit's sheet (ohm/sq) and cut (ohm) parameters and their temperature coefficients
KIT_RC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice"
KIT_PARAMS = {
    "li": ("rl1", "rl1"), "m1": ("rm1", "rm1"), "m2": ("rm2", "rm2"), "m3": ("rm3", "rm3"),
    "m4": ("rm4", "rm4"), "m5": ("rm5", "rm5"), "licon": ("rcn", "rcn"), "mcon": ("rcl1", "rcl1"),
    "via1": ("rcvia", "rvia"), "via2": ("rcvia2", "rvia2"), "via3": ("rcvia3", "rvia3"), "via4": ("rcvia4", "rvia4"),
}
KIT_TNOM = 30.0
CORNER_FILES = ["signoff/corners/locked.toml", "signoff/corners/low_passives.toml", "signoff/corners/hot_high_passives.toml"]

# nfet_01v8 holds rsh * nrd on each side of every extracted finger, with its default
# nrd = 0.14/w and rsh = 89.1 nf/w + 443.5 ohm/sq. It has no temperature or corner term.
MODEL_CONTACT_NRD = 0.14
MODEL_CONTACT_RSH = (89.1, 443.5)

# Set MOS array rules
SD = 0.29                   # diffusion between gates and past the end gates
BAR_GAP = {"n": 0.19, "p": 0.235}   # gate bar contact to diffusion
LICON = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA1_PITCH = 0.32
IMPLANT = 0.125
TAP_W = 0.29

# Set res_high_po rules
RES_HEAD = 2.08             # a 0.19 x 2.0 um slot with 0.08 um of poly around it
RES_SLOT = (0.19, 2.0)
RES_SLOT_PITCH = 0.71
# Magic trims 0.08 um off each end of a resistor body read from GDS and then wants
# 0.35 um left, so no body is drawn shorter than 0.51 um.
RES_MIN_L = 0.51

# Set deep n-well ring and MIM rules
NWELL_OUT = 0.4             # n-well past the deep n-well
NWELL_IN = 1.26             # n-well over the deep n-well (1.03 is the rule)
MIM_BOTTOM = 0.2
MIM_CUT_INSET = 0.3
MIM_TOP_INSET = 0.195
MIM_CLEAR = 1.5             # unrelated metal3 to capm (1.34 is the rule)

# Size the output stage as in circuits/output_stage.sp
M2_FINGERS = 100
M3_FINGERS = 100
# Draw M3's low-Vt fingers at the row's left end, then one slot with no gate, so that
# the lvtn edge clears the next gate by the 0.18 um rule (an S/D strip is 0.29 um)
M3_LVT_FINGERS = 28
FINGER_W = 4.0
FINGER_L = 0.15
REPLICA_FINGERS = 6
# Split M2 round three replica groups of two, one at its centre
M2_SEGMENTS = (24, 26, 26, 24)
REPLICA_GROUP = 2
# Widen the 4 um strips' li and metal1 and run them to 0.14 um of the gate bars (width, bottom, top)
STRIP_METAL = (0.30, 0.27, -0.02, 4.02)
# Contact every S/D strip of M2's and M3's rows with this many columns of licon, mcon and via1
OUTPUT_CONTACT_COLUMNS = 1
DUMMIES = 2
RG2_STRIPS = 6
RG2_W = 5.73
RG2_L = 0.51
RFEED_W = 0.35
RFEED_L = 1.2
CCAS_W = 50.0
CCAS_L = 50.0
CVB2_W = 22.0
CVB2_L = 22.0
SNUBBER_STRIPS = 3
SNUBBER_W = 5.73
SNUBBER_L = 0.51
CSN_W = 10.0
MCM_W = 1.0                 # xmcm, holds mid at ground in power-down
MCM_L = 0.5
CSN_L = 10.0

# Size the bias generator as in circuits/bias_gen.sp
REF_W = 4.0                 # xmref and xmn3
REF_L = 2.0
N4_W = 2.0
N4_L = 0.15
MIRROR_W = 3.0              # one finger of xmp1, xmp2 and xmp4
MIRROR_L = 1.0
P1_FINGERS = 4
P2_FINGERS = 12
P4_FINGERS = 27
SWITCH_L = 0.15             # xmp3, xmp5, xmh1 and xmh2
P3_W = 8.0
P3_FINGERS = 2
P5_W = 18.0
P5_FINGERS = 4
H1_W = 40.0
H1_FINGERS = 8
H2_W = 80.0
H2_FINGERS = 16
R1_FINGERS = 3
R1_FINGER_W = 2.0
R1_L = 0.15
CLAMP_L = 0.15
CLAMP_FINGERS = 2
C1_W = 4.0
C2_W = 10.0
C3_W = 2.0                  # xmc3, one long finger, weak so that VCAS falls after G2
C3_L = 3.0
C4_W = 4.0
RTOP_W = 1.41
RTOP_L = 4.35
RB_W = 1.41
RB_L = 7.0
RB_COUNT = 8
RHI_W = 0.35                # xrh1 and xrh2
RH1_L = 175.0
RH2_L = 25.0
RPARK_L = 15.0              # xrpark, across the header
RPARK_STRIPS = 5
CNSINK_W = 10.0

# Cut the header divider into equal strips, short enough to sit no taller than xrb*
RH_STRIP = 6.25

# Interleave the mirror in drain-sharing pairs: A is xmp1, B xmp2, C xmp4.
# xmp4's odd finger closes the row on its drain, next to a dummy on psrc2.
# xmp2's pairs stay clear of the last two, where psrc's band would cross xmp5's
# source drop.
MIRROR_PAIRS = "CCBCCBACBCCCBCABCCBCC"

# Lay out the output stage's buses
BAND_GAP = 0.4              # between S/D planes, for wide metal3 and metal4
M2_GAP = 0.14               # between the metal2 bands below them
STRAP = 0.33                # gate bar strap in metal2, one via1 row
BAR_METAL = 0.3             # extra gate bar metal1 for via1 landings
JUMPER = 0.53               # gate jumper height

OUTPUT = pathlib.Path("build/gds")


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def box(cell, layer, x0, y0, x1, y1):
    corners = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(db.DBox(*corners))
    return corners


def label(cell, layer, x, y, text):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


def ring(cell, layer, x0, y0, x1, y1, width):
    box(cell, layer, x0, y0, x1, y0 + width)
    box(cell, layer, x0, y1 - width, x1, y1)
    box(cell, layer, x0, y0, x0 + width, y1)
    box(cell, layer, x1 - width, y0, x1, y1)


def cut_line(start, stop, size, pitch):
    """Positions of cuts of one size that fit from start to stop, centred."""
    if stop - start < size - 1e-6:
        return []
    count = int((stop - start - size) / pitch + 1e-6) + 1
    offset = snap((stop - start - size - (count - 1) * pitch) / 2)
    return [snap(start + offset + index * pitch) for index in range(count)]


def diffusion_width(columns):
    """Diffusion between gates for S/D strips of that many contact columns."""
    return snap(SD + (columns - 1) * LICON_PITCH)


def column_offsets(count, pitch):
    """Offsets of count cut columns at one pitch, centred on a strip."""
    return [snap((index - (count - 1) / 2) * pitch) for index in range(count)]


def cuts(cell, cut, x0, y0, x1, y1):
    """Fill a rectangle with cuts, leaving both metals their enclosure. Returns the count."""
    name, _, _, size, space, lower, upper = next(row for row in CUTS if row[0] == cut)
    inset = max(lower, upper)
    count = 0
    for x in cut_line(x0 + inset, x1 - inset, size, size + space):
        for y in cut_line(y0 + inset, y1 - inset, size, size + space):
            box(cell, name, x, y, x + size, y + size)
            count += 1
    return count


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Metals from bottom to top over one rectangle, joined by full cut arrays. Returns the cut counts."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        box(cell, metal, x0, y0, x1, y1)
    return {row[0]: cuts(cell, row[0], x0, y0, x1, y1)
            for row in CUTS if first <= METALS.index(row[1]) and METALS.index(row[2]) <= last}


class Row:
    """Finger positions of one MOS array: gate k spans gate(k), S/D strip i is centred on sd(i).

    Each S/D strip holds columns of licon, mcon and via1 side by side, and its diffusion
    widens by one licon pitch for every column past the first.
    """

    def __init__(self, kind, x, y, fingers, width, length, metal=None, columns=1):
        self.kind, self.x, self.y, self.fingers, self.width, self.length = kind, x, y, fingers, width, length
        self.metal, self.columns = metal, columns
        self.sd_width = diffusion_width(columns)
        self.pitch = snap(length + self.sd_width)
        self.right = snap(x + fingers * self.pitch + self.sd_width)
        self.licon_x = column_offsets(columns, LICON_PITCH)
        self.mcon_x = column_offsets(columns, MCON_PITCH)
        self.via1_x = column_offsets(columns, VIA1_PITCH)
        self.band_reach = snap(0.2 + self.via1_x[-1])
        self.top = snap(y + width)
        self.gap = BAR_GAP[kind]
        self.reach = snap(self.gap + 0.22)

    def gate(self, k):
        left = snap(self.x + self.sd_width + k * self.pitch)
        return left, snap(left + self.length)

    def sd(self, i):
        return snap(self.x + self.sd_width / 2 + i * self.pitch)

    def strip(self):
        """S/D contacts: (licon count, first licon y, strip bottom, strip top)."""
        count = int((self.width - 0.12 - LICON) / LICON_PITCH + 1e-6) + 1
        span = (count - 1) * LICON_PITCH + LICON
        first = snap(self.y + (self.width - span) / 2)
        if self.metal:
            return count, first, snap(self.y + self.metal[2]), snap(self.y + self.metal[3])
        return count, first, snap(first - 0.08), snap(first + span + 0.08)


def mos_array(cell, kind, x, y, fingers, width, length, metal=None, columns=1, skip=()):
    """MOS fingers on one shared diffusion. metal is (metal1 width, li width, bottom, top) of
    the S/D strips, for a pick-up other than the default 0.26/0.17 um over the licons.
    Slots listed in skip get no gate, which joins the strips on either side."""
    row = Row(kind, x, y, fingers, width, length, metal, columns)
    m1_half, li_half = (0.13, 0.085) if metal is None else (metal[0] / 2, metal[1] / 2)
    box(cell, "diff", row.x, row.y, row.right, row.top)
    box(cell, "nsdm" if kind == "n" else "psdm", row.x - IMPLANT, row.y - IMPLANT, row.right + IMPLANT, row.top + IMPLANT)
    if kind == "p":
        box(cell, "nwell", row.x - 0.18, row.y - 0.18, row.right + 0.18, row.top + 0.18)
    for k in range(fingers):
        if k in skip:
            continue
        left, right = row.gate(k)
        box(cell, "poly", left, row.y - row.reach, right, row.top + row.reach)

    count, first, low, high = row.strip()
    for i in range(fingers + 1):
        centre = row.sd(i)
        for offset in row.licon_x:
            for j in range(count):
                y0 = first + j * LICON_PITCH
                box(cell, "licon", centre + offset - 0.085, y0, centre + offset + 0.085, y0 + LICON)
        box(cell, "li", centre - li_half, low, centre + li_half, high)
        for offset in row.mcon_x:
            for y0 in cut_line(low + 0.06, high - 0.06, 0.17, MCON_PITCH):
                box(cell, "mcon", centre + offset - 0.085, y0, centre + offset + 0.085, y0 + 0.17)
        box(cell, "m1", centre - m1_half, low, centre + m1_half, high)
    return row


def nfet_array(cell, x, y, fingers, width, length):
    """n-MOS fingers on one shared diffusion, S/D strips contacted up to metal1. Returns its Row."""
    return mos_array(cell, "n", x, y, fingers, width, length)


def pfet_array(cell, x, y, fingers, width, length):
    """p-MOS fingers on one shared diffusion in an n-well (tap it yourself). Returns its Row."""
    return mos_array(cell, "p", x, y, fingers, width, length)


def gate_contact(cell, row, first, count, side, extra=0.0):
    """Contact gates first..first+count-1 on one side ("top" or "bottom"). Returns the metal1 box.

    Several fingers share a poly bar contacted between them. A lone finger gets a raised
    head beyond its neighbours' bars.
    """
    sign = 1 if side == "top" else -1
    edge = row.top if side == "top" else row.y

    def span(near, far):
        return snap(edge + sign * near), snap(edge + sign * far)

    if count > 1:
        poly = span(row.gap - 0.05, row.reach)
        contact = span(row.gap, row.gap + LICON)
        box(cell, "poly", row.gate(first)[0], poly[0], row.gate(first + count - 1)[1], poly[1])
        centres = [row.sd(i) for i in range(first + 1, first + count)]
        for centre in centres:
            box(cell, "licon", centre - 0.085, contact[0], centre + 0.085, contact[1])
            box(cell, "mcon", centre - 0.085, contact[0], centre + 0.085, contact[1])
        box(cell, "li", centres[0] - 0.165, contact[0], centres[-1] + 0.165, contact[1])
        metal = span(row.gap - 0.03, row.gap + LICON + 0.03 + extra)
        x0, x1 = centres[0] - 0.145, centres[-1] + 0.145
        npc = span(row.gap - 0.1, row.gap + LICON + 0.1)
    else:
        left, right = row.gate(first)
        centre = snap((left + right) / 2)
        poly = span(row.reach + 0.21, row.reach + 0.48)
        contact = span(row.reach + 0.26, row.reach + 0.43)
        box(cell, "poly", left, edge + sign * row.reach, right, poly[1])
        box(cell, "poly", centre - 0.165, poly[0], centre + 0.165, poly[1])
        box(cell, "licon", centre - 0.085, contact[0], centre + 0.085, contact[1])
        box(cell, "mcon", centre - 0.085, contact[0], centre + 0.085, contact[1])
        box(cell, "li", centre - 0.175, contact[0], centre + 0.175, contact[1])
        metal = span(row.reach + 0.23, row.reach + 0.46 + extra)
        x0, x1 = centre - 0.2, centre + 0.2
        npc = span(row.gap - 0.1, row.reach + 0.53)
    # Draw NPC across the whole row, so that bar segments leave no slivers
    box(cell, "npc", row.x, npc[0], row.right, npc[1])
    return box(cell, "m1", x0, metal[0], x1, metal[1])


def tie_strip(cell, row, index, target):
    """Run S/D strip index in metal1 onto a gate contact's metal1 box."""
    _, _, low, high = row.strip()
    centre = row.sd(index)
    if target[1] > row.top:
        return box(cell, "m1", centre - 0.13, high - 0.1, centre + 0.13, target[3])
    return box(cell, "m1", centre - 0.13, target[1], centre + 0.13, low + 0.1)


def sd_band(cell, row, strips, y0, y1, x0=None, x1=None, ends=(0.085, 0.085)):
    """A metal2 band across the row with via1 on the listed S/D strips. Returns (box, via1 count).

    ends is the via1 enclosure at the band's bottom and top. 0.055 is enough on a side where
    the strip's metal1 runs on past the band, because the band's own sides then hold 0.085.
    """
    x0 = row.sd(min(strips)) - row.band_reach if x0 is None else x0
    x1 = row.sd(max(strips)) + row.band_reach if x1 is None else x1
    count = 0
    for i in strips:
        for offset in row.via1_x:
            centre = row.sd(i) + offset
            for y in cut_line(y0 + ends[0], y1 - ends[1], 0.15, VIA1_PITCH):
                box(cell, "via1", centre - 0.075, y, centre + 0.075, y + 0.15)
                count += 1
    return box(cell, "m2", x0, y0, x1, y1), count


def tap_ring(cell, x0, y0, x1, y1, kind="p", width=TAP_W, metal="nsew"):
    """A contacted tap ring whose outer edge is the box, with metal1 on the listed sides (n, s, e, w)."""
    ring(cell, "tap", x0, y0, x1, y1, width)
    implant = "psdm" if kind == "p" else "nsdm"
    ring(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT, width + 2 * IMPLANT)
    half = snap(width / 2)
    ring(cell, "li", x0 + half - 0.085, y0 + half - 0.085, x1 - half + 0.085, y1 - half + 0.085, 0.17)
    sides = {
        "s": (y0 + half, True), "n": (y1 - half, True),
        "w": (x0 + half, False), "e": (x1 - half, False),
    }
    for side, (centre, across) in sides.items():
        layers = ["licon", "mcon"] if side in metal else ["licon"]
        for layer in layers:
            pitch = LICON_PITCH if layer == "licon" else MCON_PITCH
            if across:
                for x in cut_line(x0 + width + 0.1, x1 - width - 0.1, 0.17, pitch):
                    box(cell, layer, x, centre - 0.085, x + 0.17, centre + 0.085)
            else:
                for y in cut_line(y0 + width + 0.1, y1 - width - 0.1, 0.17, pitch):
                    box(cell, layer, centre - 0.085, y, centre + 0.085, y + 0.17)
        if side in metal and across:
            box(cell, "m1", x0, centre - 0.115, x1, centre + 0.115)
        elif side in metal:
            box(cell, "m1", centre - 0.115, y0, centre + 0.115, y1)
    return x0, y0, x1, y1


def res_high_po(cell, x, y, width, length, strips=1, gap=0.5):
    """Vertical res_high_po strips side by side, sharing their markers. Returns [(bottom, top) metal1 boxes]."""
    length = max(length, RES_MIN_L)
    total = strips * width + (strips - 1) * gap
    height = 2 * RES_HEAD + length
    grow = max(0.2, snap((1.27 - total) / 2 + 0.0025))
    box(cell, "rpm", x - grow, y - 0.2, x + total + grow, y + height + 0.2)
    box(cell, "psdm", x - 0.11, y - 0.11, x + total + 0.11, y + height + 0.11)
    box(cell, "npc", x - 0.095, y - 0.095, x + total + 0.095, y + height + 0.095)
    ends = []
    for strip in range(strips):
        x0 = snap(x + strip * (width + gap))
        x1 = snap(x0 + width)
        box(cell, "poly", x0, y, x1, y + height)
        box(cell, "polyres", x0, y + RES_HEAD, x1, y + RES_HEAD + length)
        terminals = []
        # Place each head's slots against the body, 0.08 um inside the poly's end and 0.175 um inside the NPC
        top = y + RES_HEAD + length
        for y0, slot_y, li_low, li_high in ((y, y + RES_HEAD - RES_SLOT[1], 0, 0.08), (top, top, 0.08, 0)):
            for slot in cut_line(x0 + 0.08, x1 - 0.08, RES_SLOT[0], RES_SLOT_PITCH):
                box(cell, "licon", slot, slot_y, slot + RES_SLOT[0], slot_y + RES_SLOT[1])
            box(cell, "li", x0, y0 - li_low, x1, y0 + RES_HEAD + li_high)
            inner = (x0 + 0.05, y0 + 0.06, x1 - 0.05, y0 + RES_HEAD - 0.06)
            for mx in cut_line(inner[0] + 0.03, inner[2] - 0.03, 0.17, MCON_PITCH):
                for my in cut_line(inner[1] + 0.03, inner[3] - 0.03, 0.17, MCON_PITCH):
                    box(cell, "mcon", mx, my, mx + 0.17, my + 0.17)
            terminals.append(box(cell, "m1", *inner))
        ends.append(tuple(terminals))
    return ends


def mim_m3(cell, x, y, width, length):
    """cap_mim_m3_1 with its capm corner at (x, y). Returns (top metal4 box, bottom metal3 box)."""
    box(cell, "capm", x, y, x + width, y + length)
    bottom = box(cell, "m3", x - MIM_BOTTOM, y - MIM_BOTTOM, x + width + MIM_BOTTOM, y + length + MIM_BOTTOM)
    for cx in cut_line(x + MIM_CUT_INSET, x + width - MIM_CUT_INSET, 0.2, 0.4):
        for cy in cut_line(y + MIM_CUT_INSET, y + length - MIM_CUT_INSET, 0.2, 0.4):
            box(cell, "via3", cx, cy, cx + 0.2, cy + 0.2)
    top = box(cell, "m4", x + MIM_TOP_INSET, y + MIM_TOP_INSET, x + width - MIM_TOP_INSET, y + length - MIM_TOP_INSET)
    return top, bottom


def deep_nwell(cell, x0, y0, x1, y1, metal="nsew"):
    """Deep n-well with its n-well ring and n+ tap ring (metal1 on the listed sides).

    Returns the isolated p-well box and the tap ring's outer box.
    """
    box(cell, "dnwell", x0, y0, x1, y1)
    outer = (x0 - NWELL_OUT, y0 - NWELL_OUT, x1 + NWELL_OUT, y1 + NWELL_OUT)
    ring(cell, "nwell", *outer, NWELL_OUT + NWELL_IN)
    inset = snap((NWELL_OUT + NWELL_IN - TAP_W) / 2)
    taps = tap_ring(cell, outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset, "n", TAP_W, metal)
    return (x0 + NWELL_IN, y0 + NWELL_IN, x1 - NWELL_IN, y1 - NWELL_IN), taps


def gate_jumper(cell, bottom_bar, top_bar, x0, x1, strapped=()):
    """Join a row's bottom and top gate bars in metal2 around the row's end on the side of x0..x1.

    Bars listed in strapped carry their own via1 row and get none at the landing.
    """
    right = x0 > bottom_bar[2]
    for bar, y0 in ((bottom_bar, bottom_bar[1]), (top_bar, top_bar[3] - JUMPER)):
        landing = (bar[2] - 0.6, bar[2]) if right else (bar[0], bar[0] + 0.6)
        if bar not in strapped:
            cuts(cell, "via1", landing[0], y0, landing[1], y0 + JUMPER)
        box(cell, "m2", min(x0, landing[0]), y0, max(x1, landing[1]), y0 + JUMPER)
    return box(cell, "m2", x0, bottom_bar[1], x1, top_bar[3])


def strap(cell, bar, side):
    """Strap a gate bar in metal2 along its whole length with one via1 row, on the bar's outer
    edge (side "top" or "bottom" of the row), away from the S/D bands."""
    y0, y1 = (bar[3] - STRAP, bar[3]) if side == "top" else (bar[1], bar[1] + STRAP)
    count = cuts(cell, "via1", bar[0], y0, bar[2], y1)
    return box(cell, "m2", bar[0], y0, bar[2], y1), count


def riser_on_bar(middle, left, right, bars, half=0.2):
    """Move a riser's centre within left..right until the riser lies wholly on one of the bars.

    A riser that ends just past a bar's end leaves a metal1 notch below the 0.14 um spacing,
    which happens once wide S/D strips push the bar ends off the comb's fingers.
    """
    spans = [(max(bar[0], left) + half, min(bar[2], right) - half) for bar in bars]
    spans = [(low, high) for low, high in spans if low <= high + 1e-6]
    if not spans or any(low - 1e-6 <= middle <= high + 1e-6 for low, high in spans):
        return middle
    return min((snap(min(max(middle, low), high)) for low, high in spans), key=lambda x: abs(x - middle))


def strip_cuts(row, bands):
    """Centres along one S/D strip of its licon, mcon and via1 rows (via1 in the listed bands), its
    widths, and the number of columns side by side in each row."""
    count, first, low, high = row.strip()
    via1 = [y + 0.075 for y0, y1, ends in bands for y in cut_line(y0 + ends[0], y1 - ends[1], 0.15, VIA1_PITCH)]
    return {
        "li_width": row.metal[1] if row.metal else 0.17,
        "m1_width": row.metal[0] if row.metal else 0.26,
        "columns": {"licon": len(row.licon_x), "mcon": len(row.mcon_x), "via1": len(row.via1_x)},
        "licon": [first + j * LICON_PITCH + LICON / 2 for j in range(count)],
        "mcon": [y + 0.085 for y in cut_line(low + 0.06, high - 0.06, 0.17, MCON_PITCH)],
        "via1": via1,
    }


def draw_output_stage(layout, columns=OUTPUT_CONTACT_COLUMNS):
    assert sum(M2_SEGMENTS) == M2_FINGERS and M3_FINGERS % 2 == 0, "M2's segments must add up to M2"
    assert M3_LVT_FINGERS % 2 == 0, "the low-Vt fingers must end on a mid strip, beside the empty slot"
    assert all(count % 2 == 0 for count in M2_SEGMENTS), "every M2 segment must end on sources"
    assert (len(M2_SEGMENTS) - 1) * REPLICA_GROUP == REPLICA_FINGERS
    assert M2_SEGMENTS == M2_SEGMENTS[::-1], "the replica groups must sit symmetric about M2's centre"
    cell = layout.create_cell("output_stage")
    sd_width = diffusion_width(columns)
    pitch = snap(FINGER_L + sd_width)
    half = snap(FINGER_W / 2)
    # Widen li and metal1 with the diffusion, so the gaps between strips stay as at one column
    widen = snap(sd_width - SD)
    strip_metal = (snap(STRIP_METAL[0] + widen), snap(STRIP_METAL[1] + widen), *STRIP_METAL[2:])
    if columns > 1:
        print(f"output_stage: {columns} contact columns a strip, {sd_width} um of diffusion between gates")
    rg2_l = max(RG2_L, RES_MIN_L)
    if rg2_l != RG2_L:
        print(f"output_stage: Rg2 drawn with l = {rg2_l} um, the shortest body that Magic accepts")

    # Plan M2's row: dummies, then M2 segments with a replica group between each pair
    segments, groups = [], []
    slot = DUMMIES
    for index, count in enumerate(M2_SEGMENTS):
        if index:
            groups.append((slot, REPLICA_GROUP))
            slot += REPLICA_GROUP
        segments.append((slot, count))
        slot += count
    slots = slot + DUMMIES
    m3_gap = DUMMIES + M3_LVT_FINGERS if M3_LVT_FINGERS else None
    m3_slots = M3_FINGERS + 2 * DUMMIES + (m3_gap is not None)

    # Plan the rows bottom up from M2's diffusion
    m2_y = 0.0
    bar_depth = snap(BAR_GAP["n"] + LICON + 0.03 + BAR_METAL)
    channel = (snap(m2_y - bar_depth - 0.9), snap(m2_y - bar_depth - 0.5))
    res_top = snap(channel[0] - 0.3)
    res_bottom = snap(res_top - 2 * RES_HEAD - rg2_l)
    guard_bottom = snap(res_bottom - 1.0)
    guard_top = m2_y + FINGER_W + 0.85
    deep_bottom = snap(guard_top + TAP_W + 0.5 + NWELL_OUT)
    mid_tap_bottom = deep_bottom + NWELL_IN + 0.25
    m3_y = snap(mid_tap_bottom + TAP_W + 0.95)
    mid_tap_top = m3_y + FINGER_W + 1.2
    deep_top = mid_tap_top + 0.25 + NWELL_IN

    # Plan the columns, M3 centred over M2 but for its empty slot, which adds to the right
    feed_x = 1.6
    m2_x = snap(feed_x + RFEED_W + 1.2)
    guard_left = feed_x - 1.0
    m2_end = snap(m2_x + slots * pitch + sd_width)
    guard_right = m2_end + 1.25
    m3_x = snap(m2_x + (slots - M3_FINGERS - 2 * DUMMIES) // 2 * pitch)
    m3_end = snap(m3_x + m3_slots * pitch + sd_width)
    deep_left = m3_x - 0.76 - NWELL_IN
    deep_right = m3_end + 0.76 + NWELL_IN

    def tie_dummies(row, first):
        bar = gate_contact(cell, row, first, DUMMIES, "top")
        for i in range(first + 1, first + DUMMIES) if DUMMIES > 1 else (first, first + 1):
            tie_strip(cell, row, i, bar)

    print("output_stage: drawing M2 with its replica groups inside")
    main = mos_array(cell, "n", m2_x, m2_y, slots, FINGER_W, FINGER_L, strip_metal, columns)

    # Name the S/D strips: each M2 segment runs source to source, each group S, vb2, S
    nets = ["vss"] * (slots + 1)
    for first, count in segments:
        for k in range(count):
            nets[first + k + 1] = "mid" if k % 2 == 0 else "vss"
    for first, count in groups:
        nets[first + 1] = "vb2"

    # Tie the end dummies to their own strips on top
    for first in (0, slots - DUMMIES):
        tie_dummies(main, first)

    # Contact every M2 segment on both sides
    m2_bottoms = [gate_contact(cell, main, first, count, "bottom", BAR_METAL) for first, count in segments]
    m2_tops = [gate_contact(cell, main, first, count, "top", BAR_METAL) for first, count in segments]

    # Join the top bars in metal1 over the groups' bare poly, and around the right end to the bottom
    m2_top = box(cell, "m1", m2_tops[0][0], m2_tops[0][1], m2_tops[-1][2], m2_tops[-1][3])
    gate_jumper(cell, m2_bottoms[-1], m2_top, snap(m2_end + 0.3), snap(m2_end + 0.9))

    # Contact each replica group below, and drop its drain onto the vb2 channel
    _, _, strip_low, strip_high = main.strip()
    replica_columns = []
    for first, count in groups:
        gate_contact(cell, main, first, count, "bottom")
        centre = main.sd(first + 1)
        box(cell, "m1", centre - 0.13, channel[1], centre + 0.13, strip_low + 0.1)
        replica_columns.append(box(cell, "m1", centre - 0.16, channel[0], centre + 0.16, channel[1]))
        cuts(cell, "via1", *replica_columns[-1])

    # Pick up M2's sources in the low band and its drains in the high band
    low_band = (strip_low, snap(m2_y + half - M2_GAP / 2), (0.085, 0.055))
    high_band = (snap(m2_y + half + M2_GAP / 2), strip_high, (0.055, 0.085))
    vss_strips = [i for i, net in enumerate(nets) if net == "vss"]
    vss_band, _ = sd_band(cell, main, vss_strips, *low_band[:2], m2_x - 0.2, main.sd(main.fingers) + main.band_reach, low_band[2])
    mid_strips = [i for i, net in enumerate(nets) if net == "mid"]
    mid_band, _ = sd_band(cell, main, mid_strips, *high_band[:2], ends=high_band[2])
    m2_vss_strips = sorted({i for first, count in segments for i in range(first, first + count + 1) if nets[i] == "vss"})

    print("output_stage: drawing M3 in its deep n-well")
    m3_row = mos_array(cell, "n", m3_x, m3_y, m3_slots, FINGER_W, FINGER_L, strip_metal, columns,
                       skip=() if m3_gap is None else (m3_gap,))
    m3_span = m3_slots - 2 * DUMMIES
    for first in (0, DUMMIES + m3_span):
        tie_dummies(m3_row, first)
    m3_bottom = gate_contact(cell, m3_row, DUMMIES, m3_span, "bottom", BAR_METAL)
    m3_top = gate_contact(cell, m3_row, DUMMIES, m3_span, "top", BAR_METAL)

    # Cover the left dummies and the low-Vt fingers in lvtn up to the middle of the empty slot
    if m3_gap is not None:
        gap_left, gap_right = m3_row.gate(m3_gap)
        box(cell, "lvtn", m3_x - 0.2, m3_y - 0.3, snap((gap_left + gap_right) / 2), m3_row.top + 0.3)

    # Strap both gate bars in metal2 and jump them at both ends
    straps = {"bottom": strap(cell, m3_bottom, "bottom"), "top": strap(cell, m3_top, "top")}
    left_feed = (snap(m3_x - 1.85), snap(m3_y - 0.69), snap(m3_x - 0.65), snap(m3_y + 0.91))
    gate_jumper(cell, m3_bottom, m3_top, left_feed[0], left_feed[2], (m3_bottom, m3_top))
    right_jumper = gate_jumper(cell, m3_bottom, m3_top, snap(m3_end + 0.3), snap(m3_end + 0.9), (m3_bottom, m3_top))

    # Pick up M3's sources low and its drains high
    m3_nets = ["mid"] * (m3_slots + 1)
    active = [slot for slot in range(DUMMIES, DUMMIES + m3_span) if slot != m3_gap]
    for k, slot in enumerate(active):
        m3_nets[slot + 1] = "drn" if k % 2 == 0 else "mid"
    _, _, m3_strip_low, m3_strip_high = m3_row.strip()
    m3_low = (m3_strip_low, snap(m3_y + half - M2_GAP / 2), (0.085, 0.055))
    m3_high = (snap(m3_y + half + M2_GAP / 2), m3_strip_high, (0.055, 0.085))
    m3_source_strips = [i for i, net in enumerate(m3_nets) if net == "mid" and DUMMIES <= i <= DUMMIES + m3_span]
    m3_source_band, _ = sd_band(cell, m3_row, [i for i, net in enumerate(m3_nets) if net == "mid"], *m3_low[:2], ends=m3_low[2])
    drn_strips = [i for i, net in enumerate(m3_nets) if net == "drn"]
    drn_band, _ = sd_band(cell, m3_row, drn_strips, *m3_high[:2], ends=m3_high[2])

    # Ring the isolated p-well: n-well ring on vdd, p+ tap on mid
    pwell, vdd_ring = deep_nwell(cell, deep_left, deep_bottom, deep_right, deep_top)
    tap_ring(cell, pwell[0] + 0.2, mid_tap_bottom, pwell[2] - 0.2, mid_tap_top, "p", TAP_W, "nsew")
    stack(cell, pwell[0] + 0.7, snap(mid_tap_bottom - 0.55), pwell[2] - 0.7, mid_tap_bottom + TAP_W, "m1", "m3")

    print("output_stage: drawing Rg2, Rfeed and the guard ring")
    # Spread Rg2's strips with the finger pitch, so that its heads cover the same share of M2
    # and reach past the outer replica columns as they do with one contact column
    centre = snap((main.gate(0)[0] + main.gate(slots - 1)[1]) / 2)
    rg2_gap = snap(0.5 + (RG2_STRIPS * RG2_W + (RG2_STRIPS - 1) * 0.5) * (pitch / snap(FINGER_L + SD) - 1) / (RG2_STRIPS - 1))
    rg2_span = RG2_STRIPS * RG2_W + (RG2_STRIPS - 1) * rg2_gap
    rg2 = res_high_po(cell, snap(centre - rg2_span / 2), res_bottom, RG2_W, RG2_L, RG2_STRIPS, rg2_gap)
    feed = res_high_po(cell, feed_x, res_bottom, RFEED_W, RFEED_L)[0]
    tap_ring(cell, guard_left, guard_bottom, guard_right, guard_top + TAP_W, "p", TAP_W, "nsew")
    vss_tap = (guard_left + 0.5, snap(guard_bottom - 0.6), guard_right - 0.5, guard_bottom + TAP_W)
    stack(cell, *vss_tap, "m1", "m3")

    # Run g2i from Rg2's top heads into M2's bottom bars, clear of the replica columns.
    # Comb the metal1 into fingers under 3 um wide, so the bars and the S/D strips above
    # them keep the plain 0.14 um spacing instead of the wide-metal 0.28 um. Neck each
    # finger where it crosses the vb2 channel, to keep g2i's load small.
    heads = (rg2[0][1][0], rg2[0][1][1], rg2[-1][1][2])
    box(cell, "m1", heads[0], heads[1], heads[2], snap(channel[0] - 0.3))
    edges = [heads[0]]
    for column in replica_columns:
        edges += [snap(column[0] - 0.3), snap(column[2] + 0.3)]
    edges.append(heads[2])
    for x0, x1 in zip(edges[::2], edges[1::2]):
        count = int((x1 - x0 + 0.3) / 3.1) + 1
        width = snap((x1 - x0 - (count - 1) * 0.3) / count - 0.0025)
        for k in range(count):
            left = snap(x0 + k * (width + 0.3))
            box(cell, "m1", left, channel[0] - 0.35, left + width, channel[0] - 0.3)
            middle = riser_on_bar(snap(left + width / 2), left, snap(left + width), m2_bottoms)
            box(cell, "m1", middle - 0.2, channel[0] - 0.35, middle + 0.2, snap(m2_bottoms[0][1] + 0.05))

    # Gather g2 from the bottom heads on one metal2 bus out to the left edge
    g2_bus = (0.0, snap(res_bottom + 0.3), rg2[-1][0][2], snap(res_bottom + 1.8))
    for bottom, _ in rg2:
        cuts(cell, "via1", bottom[0], g2_bus[1], bottom[2], g2_bus[3])
    cuts(cell, "via1", *box(cell, "m1", feed[0][0] - 0.5, g2_bus[1], feed[0][2], g2_bus[3]))
    box(cell, "m2", *g2_bus)
    label(cell, "m2", 0.3, (g2_bus[1] + g2_bus[3]) / 2, "g2")

    # Run vb2 from the replica columns along the channel to Rfeed's top head
    feed_top = feed[1]
    feed_centre = snap((feed_top[0] + feed_top[2]) / 2)
    vb2_stack = (feed_centre - 0.4, snap(feed_top[3] - 0.8), feed_centre + 0.4, feed_top[3])
    stack(cell, *vb2_stack, "m1", "m4")
    box(cell, "m2", vb2_stack[0], channel[0], replica_columns[-1][2], channel[1])

    # Feed VCAS to both ends of M3's gate straps, the left end over metal5
    vcas_stack = (snap(deep_right + NWELL_OUT + 0.6), left_feed[1], snap(deep_right + NWELL_OUT + 2.2), left_feed[3])
    box(cell, "m2", right_jumper[0], vcas_stack[1], vcas_stack[2], vcas_stack[3])
    stack(cell, *vcas_stack, "m2", "m5")

    # Land via4 by hand on the left stack, whose metal4 stays 1.2 um wide to clear the vb2 riser
    stack(cell, *left_feed, "m2", "m4")
    middle = snap((left_feed[0] + left_feed[2]) / 2)
    box(cell, "via4", middle - 0.4, left_feed[1] + 0.4, middle + 0.4, left_feed[1] + 1.2)
    box(cell, "m5", middle - 0.8, left_feed[1], vcas_stack[2], left_feed[3])

    print("output_stage: drawing the mid clamp")
    # Place xmcm outside the guard ring on the substrate, sources onto the ring, drain up to mid
    mcm = nfet_array(cell, snap(guard_right + 0.45), snap(m2_y + half - MCM_W / 2), 1, MCM_W, MCM_L)
    _, _, mcm_low, mcm_high = mcm.strip()
    ring_m1 = snap(guard_right - TAP_W / 2)
    box(cell, "m1", ring_m1 - 0.115, mcm_low, mcm.sd(0) + 0.13, mcm_high)
    mcm_pad = (snap(mcm.sd(1) - 0.3), snap(mcm_high + 0.5), snap(mcm.sd(1) + 0.3), snap(mcm_high + 1.1))
    box(cell, "m1", mcm.sd(1) - 0.13, mcm_high - 0.1, mcm.sd(1) + 0.13, mcm_pad[3])
    assert min(stack(cell, *mcm_pad, "m1", "m3").values()) > 0, "xmcm's drain misses mid"
    pd_head = gate_contact(cell, mcm, 0, 1, "bottom")
    pd_pad = box(cell, "m1", pd_head[0], snap(pd_head[1] - 0.4), pd_head[2], pd_head[3])

    print("output_stage: drawing the VSS, mid and DRN planes")
    plane_x1 = snap(max(main.sd(main.fingers), m3_row.sd(m3_row.fingers)) + main.band_reach)
    planes = {
        "vss": (m2_x - 0.2, vss_tap[1], plane_x1, snap(m2_y + half - BAND_GAP / 2)),
        "mid": (snap(m3_x - 0.2), snap(m2_y + half + BAND_GAP / 2), snap(m3_end - 0.1), snap(m3_y + half - BAND_GAP / 2)),
        "drn": (snap(m3_x - 0.2), snap(m3_y + half + BAND_GAP / 2), snap(m3_end - 0.1), snap(m3_y + FINGER_W + 1.0)),
    }
    bands = {"vss": [vss_band], "mid": [mid_band, m3_source_band], "drn": [drn_band]}
    # List each bus's strip sets as (strips, finger sides they serve, cut positions)
    strips = {
        "vss": [(len(m2_vss_strips), M2_FINGERS, strip_cuts(main, [low_band]))],
        "mid": [(len(mid_strips), M2_FINGERS, strip_cuts(main, [high_band])),
                (len(m3_source_strips), M3_FINGERS, strip_cuts(m3_row, [m3_low]))],
        "drn": [(len(drn_strips), M3_FINGERS, strip_cuts(m3_row, [m3_high]))],
    }
    buses = {}
    for name, plane in planes.items():
        counts = stack(cell, *plane, "m3", "m4")
        counts["via2"] = 0
        for band in bands[name]:
            landing = (band[0], max(band[1], plane[1]), band[2], min(band[3], plane[3]))
            counts["via2"] += cuts(cell, "via2", *landing)
            box(cell, "m3", *landing)
        buses[name] = {"plane": plane, "bands": bands[name], "cuts": counts, "strips": strips[name]}

    print("output_stage: drawing Ccas and Cvb2")
    # Place Cvb2 above M3 beside the snubber, so the cell stays as tall as Ccas
    ring_top = snap(deep_top + NWELL_OUT)
    band_y = snap(ring_top + 1.0)
    cvb2_top, cvb2_bottom = mim_m3(cell, snap(guard_left + MIM_BOTTOM), band_y, CVB2_W, CVB2_L)
    ccas_x = snap(max(vcas_stack[2], plane_x1) + MIM_CLEAR)
    ccas_y = snap(cvb2_bottom[3] - MIM_BOTTOM - CCAS_L)
    ccas_top, ccas_bottom = mim_m3(cell, ccas_x, ccas_y, CCAS_W, CCAS_L)
    box(cell, "m4", vcas_stack[0], vcas_stack[1], ccas_top[0] + 1.0, vcas_stack[3])

    # Join Ccas's bottom plate to the VSS plane, and Cvb2's along the top edge
    vss_plane = planes["vss"]
    box(cell, "m3", plane_x1 - 1.0, ccas_bottom[1], ccas_bottom[0] + 0.5, vss_plane[3])
    box(cell, "m3", cvb2_bottom[2] - 0.5, cvb2_bottom[3] - 3.0, ccas_bottom[0] + 0.5, cvb2_bottom[3])

    # Take vb2 up in metal4 from Rfeed's top head to Cvb2's top plate
    box(cell, "m4", vb2_stack[0], vb2_stack[1], vb2_stack[2], cvb2_top[1] + 1.0)

    print("output_stage: drawing the drain snubber")
    snubber_l = max(SNUBBER_L, RES_MIN_L)
    snubber_span = SNUBBER_STRIPS * SNUBBER_W + (SNUBBER_STRIPS - 1) * 0.5
    csn_x = snap(ccas_x - MIM_CLEAR - CSN_W)
    snubber_x = snap(csn_x - MIM_CLEAR - snubber_span)
    assert snubber_x >= planes["drn"][0] and cvb2_bottom[2] + MIM_CLEAR <= snubber_x, "the snubber must sit over the DRN plane"
    snubber = res_high_po(cell, snubber_x, band_y, SNUBBER_W, snubber_l, SNUBBER_STRIPS)
    csn_top, csn_bottom = mim_m3(cell, csn_x, band_y, CSN_W, CSN_L)
    box(cell, "m3", csn_bottom[2] - 0.5, csn_bottom[1], ccas_bottom[0] + 0.5, csn_bottom[3])

    # Extend the DRN plane over the ring onto the strips' lower heads
    for bottom, top in snubber:
        stack(cell, *bottom, "m1", "m4")
        stack(cell, *top, "m1", "m4")
    lower_top = snubber[0][0][3]
    for metal in ("m3", "m4"):
        box(cell, metal, snubber_x, planes["drn"][3] - 0.5, snubber_x + snubber_span, lower_top)

    # Run nsn from the upper heads to Csn's top plate in metal4
    upper = snubber[0][1]
    box(cell, "m4", upper[0], upper[1], csn_top[0] + 1.0, upper[3])

    # Run mid over to xmcm's drain in metal3
    box(cell, "m3", planes["mid"][2] - 1.0, mcm_pad[1], mcm_pad[2], mcm_pad[3])

    print("output_stage: labelling the ports")
    label(cell, "m1", (pd_pad[0] + pd_pad[2]) / 2, (pd_pad[1] + pd_pad[3]) / 2, "pd")
    label(cell, "m4", (vss_plane[0] + vss_plane[2]) / 2, vss_plane[1] + 1.0, "vss")
    label(cell, "m4", (planes["drn"][0] + planes["drn"][2]) / 2, planes["drn"][3] - 0.5, "drn")
    label(cell, "m4", (ccas_top[0] + ccas_top[2]) / 2, (ccas_top[1] + ccas_top[3]) / 2, "vcas")
    label(cell, "m4", (cvb2_top[0] + cvb2_top[2]) / 2, (cvb2_top[1] + cvb2_top[3]) / 2, "vb2")
    label(cell, "m1", (vdd_ring[0] + vdd_ring[2]) / 2, vdd_ring[3] - TAP_W / 2, "vdd")

    outline = cell.dbbox()
    box(cell, "boundary", outline.left, outline.bottom, outline.right, outline.top)
    return cell, {
        "buses": buses,
        "wells": {
            "deep n-well": (deep_left, deep_bottom, deep_right, deep_top),
            "n-well ring, outer edge": (deep_left - NWELL_OUT, deep_bottom - NWELL_OUT, deep_right + NWELL_OUT, deep_top + NWELL_OUT),
            "isolated p-well": pwell,
        },
        "straps": {side: (bar, strap_box, count) for side, bar, (strap_box, count)
                   in (("bottom", m3_bottom, straps["bottom"]), ("top", m3_top, straps["top"]))},
        "gates": {
            "M2": [sum(main.gate(k)) / 2 for first, count in segments for k in range(first, first + count)],
            "replica": [sum(main.gate(k)) / 2 for first, count in groups for k in range(first, first + count)],
        },
    }


def res_chain(cell, x, y, width, length, strips, gap=0.5):
    """res_high_po strips in series, joined end to end in metal1.

    Returns the metal1 nodes: the first end, the joint after each strip, then the last end.
    """
    ends = res_high_po(cell, x, y, width, length, strips, gap)
    nodes = [ends[0][0]]
    for k in range(1, strips):
        side = k % 2
        left, right = ends[k - 1][side], ends[k][side]
        nodes.append(box(cell, "m1", left[0], left[1], right[2], right[3]))
    nodes.append(ends[-1][strips % 2])
    return nodes


def column(cell, x, y0, y1):
    """A metal3 column 0.4 um wide, centred on x."""
    return box(cell, "m3", x - 0.2, y0, x + 0.2, y1)


def via_on_bar(cell, bar, y0, y1):
    """One via1 on a gate bar's metal1, centred across it."""
    centre = snap((bar[0] + bar[2]) / 2)
    return box(cell, "via1", centre - 0.075, snap((y0 + y1) / 2) - 0.075, centre + 0.075, snap((y0 + y1) / 2) + 0.075)


def draw_bias_gen(layout):
    rh1, rh2 = round(RH1_L / RH_STRIP), round(RH2_L / RH_STRIP)
    assert (rh1 * RH_STRIP, rh2 * RH_STRIP) == (RH1_L, RH2_L), "the strips must add up to xrh1 and xrh2"
    pairs = {name: MIRROR_PAIRS.count(name) for name in "ABC"}
    assert (2 * pairs["A"], 2 * pairs["B"], 2 * pairs["C"] + 1) == (P1_FINGERS, P2_FINGERS, P4_FINGERS)
    cell = layout.create_cell("bias_gen")

    # Plan the bands: resistors, NMOS row, then the PMOS wells.
    # The mirror row sets the width.
    mirror_x = 13.92
    mirror_end = snap(mirror_x + (2 * len(MIRROR_PAIRS) + 3) * (MIRROR_L + SD) + SD)
    left, right = 0.2, snap(mirror_end + 1.19)
    res_y = 1.2
    yn = 14.0
    vss_top = snap(yn + 7.49)
    well_bottom = snap(yn + 8.11)
    y2 = snap(yn + 10.6)
    ym = snap(yn + 17.6)
    gc_track = (snap(yn + 6.2), snap(yn + 6.6))
    gmid_track = (snap(y2 - 1.5), snap(y2 - 1.1))

    # Place the metal3 columns
    vcas_x, vdd_res_x, pgate_x, hgate_x = 2.0, 17.25, 23.2, 28.95
    hgate_tap_x = 40.85
    # Move the VB2 clamp and switch with the right edge, so that psrc's band ends
    # short of the switch's source drop
    shift = snap(right - 65.71)
    vb1_x, gmid_x, vb2_x = 46.7, 49.35, snap(57.6 + shift)

    print("bias_gen: drawing the resistor strings")
    rb = res_chain(cell, 1.2, res_y, RB_W, RB_L, RB_COUNT)
    rh_x = 17.3
    rh = res_chain(cell, rh_x, res_y, RHI_W, RH_STRIP, rh1 + rh2)
    pd_joint = box(cell, "m1", rh[-1][0], rh[-1][1], rh[-1][0] + 1.2, rh[-1][3])
    box(cell, "m1", rb[-1][0], TAP_W / 2, rb[-1][2], rb[-1][3])
    vdd_pad = box(cell, "m1", rh[0][0] - 0.45, rh[0][1], rh[0][2], rh[0][3])

    # Land the columns on the string taps
    for x, node in ((vcas_x, rb[0]), (vdd_res_x, vdd_pad), (hgate_tap_x, rh[rh1])):
        assert node[0] <= x - 0.2 and x + 0.2 <= node[2], f"column at {x} misses its tap"
        stack(cell, x - 0.2, node[1], x + 0.2, node[3], "m1", "m3")
    stack(cell, pd_joint[0], pd_joint[1], pd_joint[2], pd_joint[3], "m1", "m4")

    print("bias_gen: drawing the NMOS row")
    c3 = nfet_array(cell, 0.8, yn, 1, C3_W, C3_L)
    c2 = nfet_array(cell, 4.8, yn, CLAMP_FINGERS, C2_W / CLAMP_FINGERS, CLAMP_L)
    ref = nfet_array(cell, 7.0, yn, 2, REF_W, REF_L)
    sink = nfet_array(cell, 12.57, yn, 2, REF_W, REF_L)
    spare = nfet_array(cell, 18.14, yn, 1, REF_W, REF_L)
    n4 = nfet_array(cell, 21.7, yn, 1, N4_W, N4_L)
    r1_x = snap(vb1_x - 0.75 - (R1_FINGERS + 2) * (R1_L + SD) - SD)
    r1 = nfet_array(cell, r1_x, yn, R1_FINGERS + 2, R1_FINGER_W, R1_L)
    c1 = nfet_array(cell, 47.2, yn, CLAMP_FINGERS, C1_W / CLAMP_FINGERS, CLAMP_L)
    c4 = nfet_array(cell, snap(57.0 + shift), yn, CLAMP_FINGERS, C4_W / CLAMP_FINGERS, CLAMP_L)

    # Close the nsdm gap between xmc3 and xmc2, which is narrower than the implant spacing
    box(cell, "nsdm", c3.right, yn - IMPLANT, c2.x, c3.top + IMPLANT)

    # Tie sources and dummies down to the VSS rails, which stop short of the MIM
    rails = [box(cell, "m1", left, yn - 1.05, 24.0, yn - 0.6),
             box(cell, "m1", min(41.6, r1_x - 0.5), yn - 1.05, right, yn - 0.6)]

    # Put the replica's sources on odd strips, so that its end dummies share
    # the net of the strip beside them
    r1_last = R1_FINGERS + 2
    r1_vss = [0] + list(range(1, r1_last, 2)) + ([r1_last] if R1_FINGERS % 2 == 0 else [])
    r1_vb1 = [i for i in range(2, r1_last + 1) if i not in r1_vss]
    for row, strips in ((c3, [0]), (c2, [0, 2]), (ref, [0, 1]), (sink, [0, 1]), (spare, [0, 1]),
                        (r1, r1_vss), (c1, [0, 2]), (c4, [0, 2])):
        rail = rails[row.x > 30]
        for i in strips:
            tie_strip(cell, row, i, rail)
    for row in (ref, sink, spare, r1):
        gate_contact(cell, row, 0, 1, "bottom")
    if R1_FINGERS % 2 == 0:
        gate_contact(cell, r1, r1_last - 1, 1, "bottom")

    # Join the reference pair's gates and the diode's drain
    ref_head = gate_contact(cell, ref, 1, 1, "top")
    sink_head = gate_contact(cell, sink, 1, 1, "top")
    iref_line = box(cell, "m1", ref_head[0], ref_head[1], sink_head[2], ref_head[3])
    tie_strip(cell, ref, 2, iref_line)
    sd_band(cell, c2, [1], yn + 2.0, yn + 2.6, x1=ref.sd(2) + 0.2)
    sd_band(cell, ref, [2], yn + 2.0, yn + 2.6)

    # Run nsink to xmn4 and land pgate and vdd
    sd_band(cell, sink, [2], yn + 0.3, yn + 0.9, x1=n4.sd(0) + 0.2)
    sd_band(cell, n4, [0], yn + 0.3, yn + 0.9)
    sd_band(cell, n4, [1], yn + 1.2, yn + 1.8, x1=pgate_x + 0.2)
    cuts(cell, "via2", pgate_x - 0.2, yn + 1.2, pgate_x + 0.2, yn + 1.8)
    n4_head = gate_contact(cell, n4, 0, 1, "top", 0.3)
    stack(cell, *n4_head, "m1", "m3")
    vdd_gate_x = snap((n4_head[0] + n4_head[2]) / 2)

    # Tie the replica's drains to its gate bar and land vb1
    r1_bar = gate_contact(cell, r1, 1, R1_FINGERS + R1_FINGERS % 2, "top", 0.3)
    for i in r1_vb1:
        tie_strip(cell, r1, i, r1_bar)
    box(cell, "m1", r1_bar[0], r1_bar[1], vb1_x + 0.25, r1_bar[3])
    stack(cell, vb1_x - 0.2, r1_bar[1], vb1_x + 0.2, r1_bar[3], "m1", "m3")
    sd_band(cell, c1, [1], yn + 0.3, yn + 0.9, x0=vb1_x - 0.2)
    cuts(cell, "via2", vb1_x - 0.2, yn + 0.3, vb1_x + 0.2, yn + 0.9)

    # Land vb2 on its clamp
    sd_band(cell, c4, [1], yn + 0.2, yn + 0.9, x0=vb2_x - 0.25, x1=vb2_x + 0.25)
    cuts(cell, "via2", vb2_x - 0.2, yn + 0.2, vb2_x + 0.2, yn + 0.9)

    # Drop xmc3's drain in metal2 onto rb1, the joint below xrb1
    drop = (snap(c3.sd(1) - 0.2), rb[1][1], snap(c3.sd(1) + 0.2), yn + 0.9)
    sd_band(cell, c3, [1], yn + 0.2, drop[3], x0=drop[0], x1=drop[2])
    box(cell, "m2", *drop)
    cuts(cell, "via1", drop[0], rb[1][1], drop[2], rb[1][3])

    # Join the clamp gates on the gc track
    bars = [gate_contact(cell, row, 0, row.fingers, "top") for row in (c3, c2, c1, c4)]
    box(cell, "m2", bars[0][0] - 0.1, gc_track[0], c4.sd(1) + 0.3, gc_track[1])
    for bar in bars:
        box(cell, "m1", bar[0], bar[1], bar[2], gc_track[1])
        via_on_bar(cell, bar, *gc_track)
    cuts(cell, "via2", gmid_x - 0.2, gc_track[0], gmid_x + 0.2, gc_track[1])

    # Bring pd up from the header divider in metal4 and drop it onto the gate columns
    strap = (snap(yn + 0.6), snap(yn + 1.6))
    box(cell, "m4", pd_joint[0], pd_joint[1], pd_joint[2], strap[1])
    pd_strap = box(cell, "m4", pd_joint[0], strap[0], gmid_x + 0.3, strap[1])
    cuts(cell, "via3", gmid_x - 0.2, strap[0], gmid_x + 0.2, strap[1])

    print("bias_gen: drawing xcnsink")

    # Place xcnsink below xmn3, clear of the vdd column and the vss rail
    cn_x = snap(vdd_res_x - 0.2 - MIM_CLEAR - CNSINK_W)
    cn_y = snap(rails[0][1] - MIM_CLEAR - CNSINK_W)
    cn_top, cn_bottom = mim_m3(cell, cn_x, cn_y, CNSINK_W, CNSINK_W)

    # Extend its bottom plate at full width down onto the vss rail
    box(cell, "m3", cn_bottom[0], cn_bottom[1], cn_bottom[2], rails[0][3])
    stack(cell, cn_bottom[0], rails[0][1], cn_bottom[2], rails[0][3], "m1", "m3")

    # Lift nsink off its band and bring it over to the top plate in metal4
    stack(cell, vdd_res_x + 1.0, yn + 0.3, vdd_res_x + 2.2, yn + 0.9, "m2", "m4")
    box(cell, "m4", cn_top[2] - 1.0, cn_top[3] - 1.0, cn_top[2], yn + 0.9)
    box(cell, "m4", cn_top[2] - 1.0, yn + 0.3, vdd_res_x + 2.2, yn + 0.9)

    # Ring the NMOS row and the resistors in p+ on vss
    tap_ring(cell, left, 0.0, right, vss_top, "p")

    print("bias_gen: drawing xmh2 in its own well, and xrtop")
    h2_ring = tap_ring(cell, left, well_bottom, 9.92, snap(yn + 20.8), "n")
    box(cell, "nwell", h2_ring[0] - 0.18, h2_ring[1] - 0.18, h2_ring[2] + 0.18, h2_ring[3] + 0.18)
    h2 = pfet_array(cell, 1.4, y2, H2_FINGERS, H2_W / H2_FINGERS, SWITCH_L)
    h2_bar = gate_contact(cell, h2, 0, H2_FINGERS, "bottom", 1.1)
    _, _, low, high = h2.strip()
    sd_band(cell, h2, list(range(1, H2_FINGERS, 2)), low, y2 + 2.35)
    sd_band(cell, h2, list(range(0, H2_FINGERS + 1, 2)), y2 + 2.65, high, x1=h2_ring[2])
    box(cell, "m1", h2_ring[2] - 0.45, y2 + 2.65, h2_ring[2], high)
    cuts(cell, "via1", h2_ring[2] - 0.45, y2 + 2.65, h2_ring[2], high)
    cuts(cell, "via2", vcas_x - 0.2, y2 + 0.4, vcas_x + 0.2, y2 + 1.6)
    rtop = res_high_po(cell, 10.62, y2 - 0.2, RTOP_W, RTOP_L)[0]
    box(cell, "m1", h2_ring[2] - 0.23, rtop[1][1], rtop[1][2], rtop[1][3])

    print("bias_gen: drawing the PMOS well")
    vdd_ring = tap_ring(cell, 12.73, well_bottom, right, snap(yn + 22.2), "n")
    box(cell, "nwell", vdd_ring[0] - 0.18, vdd_ring[1] - 0.18, vdd_ring[2] + 0.18, vdd_ring[3] + 0.18)
    for x in (vdd_res_x, vdd_gate_x):
        stack(cell, x - 0.2, well_bottom + 0.03, x + 0.2, well_bottom + 0.6, "m1", "m3")

    # Run the header's sources to the ring and its drains out to xrtop
    h1 = pfet_array(cell, 25.5, y2, H1_FINGERS, H1_W / H1_FINGERS, SWITCH_L)
    h1_bar = gate_contact(cell, h1, 0, H1_FINGERS, "bottom", 0.3)
    _, _, low, high = h1.strip()
    sd_band(cell, h1, list(range(1, H1_FINGERS, 2)), low, y2 + 2.35, x0=rtop[0][0])
    cuts(cell, "via1", rtop[0][0], max(low, rtop[0][1]), rtop[0][2], min(y2 + 2.35, rtop[0][3]))
    sd_band(cell, h1, list(range(0, H1_FINGERS + 1, 2)), y2 + 2.65, high, x0=vdd_ring[0])
    box(cell, "m1", vdd_ring[0], y2 + 2.65, vdd_ring[0] + 0.45, high)
    cuts(cell, "via1", vdd_ring[0], y2 + 2.65, vdd_ring[0] + 0.45, high)
    stack(cell, hgate_x - 0.2, h1_bar[1], hgate_x + 0.2, h1_bar[3], "m1", "m3")

    # Hang xrpark between TOP's band and the header's source band, inside the vdd well
    park = res_chain(cell, 17.8, snap(well_bottom + 1.05), RHI_W, RPARK_L / RPARK_STRIPS, RPARK_STRIPS)
    top_end, vdd_end = park[0], park[-1]
    assert vdd_end[1] > top_end[3], "xrpark's last end must be its top head"
    top_pad = box(cell, "m1", top_end[0] - 0.1, top_end[1], top_end[2] + 0.1, y2 + 0.95)
    park_vdd = box(cell, "m1", vdd_end[0] - 0.1, vdd_end[1], vdd_end[2] + 0.1, vdd_end[3])
    assert cuts(cell, "via1", top_pad[0], y2 + 0.25, top_pad[2], y2 + 0.95) > 0, "xrpark misses TOP"
    assert cuts(cell, "via1", park_vdd[0], park_vdd[1], park_vdd[2], min(park_vdd[3], high)) > 0, "xrpark misses VDD"

    # Join the copy switches' gates and drop them onto the pd column
    p3_x = snap(47.17 - P3_FINGERS * (SWITCH_L + SD) - SD)
    p3 = pfet_array(cell, p3_x, y2, P3_FINGERS, P3_W / P3_FINGERS, SWITCH_L)
    p5 = pfet_array(cell, snap(56.5 + shift), y2, P5_FINGERS, P5_W / P5_FINGERS, SWITCH_L)
    p3_head = gate_contact(cell, p3, 0, P3_FINGERS, "bottom", 0.48 if P3_FINGERS > 1 else 0.0)
    p5_bar = gate_contact(cell, p5, 0, P5_FINGERS, "bottom", 0.48)
    box(cell, "m1", p3_head[0], p3_head[1], p5_bar[2], p3_head[3])
    box(cell, "m1", gmid_x - 0.95, gmid_track[0], gmid_x - 0.35, p3_head[3])
    cuts(cell, "via1", gmid_x - 0.95, gmid_track[0], gmid_x - 0.35, gmid_track[1])
    box(cell, "m2", gmid_x - 0.95, gmid_track[0], gmid_x + 0.2, gmid_track[1])
    cuts(cell, "via2", gmid_x - 0.2, gmid_track[0], gmid_x + 0.2, gmid_track[1])

    # Run xmh2's gate over to the hgate column
    box(cell, "m2", h2_bar[2] - 1.0, gmid_track[0], hgate_x + 0.2, gmid_track[1])
    cuts(cell, "via1", h2_bar[2] - 0.9, gmid_track[0], h2_bar[2], gmid_track[1])
    cuts(cell, "via2", hgate_x - 0.2, gmid_track[0], hgate_x + 0.2, gmid_track[1])
    p3_drains = list(range(1, P3_FINGERS + 1, 2))
    sd_band(cell, p3, p3_drains, y2 + 0.2, y2 + 0.9, x0=min(p3.sd(1), vb1_x) - 0.2, x1=max(p3.sd(p3_drains[-1]), vb1_x) + 0.2)
    cuts(cell, "via2", vb1_x - 0.2, y2 + 0.2, vb1_x + 0.2, y2 + 0.9)
    _, _, low, high = p5.strip()
    sd_band(cell, p5, [1, 3], low, y2 + 2.1)
    p5_source, _ = sd_band(cell, p5, [0, 2, 4], y2 + 2.4, high)
    cuts(cell, "via2", vb2_x - 0.2, y2 + 0.4, vb2_x + 0.2, y2 + 1.6)

    # Draw the mirror row with its gate bar below and its sources up to the ring
    mirror = pfet_array(cell, mirror_x, ym, 2 * len(MIRROR_PAIRS) + 3, MIRROR_W, MIRROR_L)
    m_bar = gate_contact(cell, mirror, 1, 2 * len(MIRROR_PAIRS) + 1, "bottom", 0.3)
    last = mirror.fingers
    first_dummy = gate_contact(cell, mirror, 0, 1, "top")
    last_dummy = gate_contact(cell, mirror, last - 1, 1, "top")
    box(cell, "m1", mirror.sd(0) - 0.13, first_dummy[1], mirror.sd(1) + 0.13, first_dummy[3])
    box(cell, "m1", mirror.sd(last - 1) - 0.13, last_dummy[1], mirror.sd(last) + 0.13, last_dummy[3])
    for i in (last - 1, last):
        tie_strip(cell, mirror, i, last_dummy)
    _, _, low, high = mirror.strip()
    ring_m1 = vdd_ring[3] - TAP_W / 2
    for i in [0] + list(range(1, last - 1, 2)):
        box(cell, "m1", mirror.sd(i) - 0.13, high - 0.1, mirror.sd(i) + 0.13, ring_m1)
    drains = {name: [2 * p + 2 for p, pair in enumerate(MIRROR_PAIRS) if pair == name] for name in "ABC"}
    for i in drains["A"]:
        tie_strip(cell, mirror, i, m_bar)
    psrc_band, _ = sd_band(cell, mirror, drains["B"], low, snap(ym + 1.345))
    psrc2_band, _ = sd_band(cell, mirror, drains["C"] + [last - 1, last], snap(ym + 1.655), high)
    stack(cell, pgate_x - 0.2, m_bar[1], pgate_x + 0.2, m_bar[3], "m1", "m3")

    # Drop psrc and psrc2 to their switches
    psrc_x = p3.sd(0)
    p3_sources = list(range(0, P3_FINGERS + 1, 2))
    sd_band(cell, p3, p3_sources, y2 + 2.0, y2 + 3.7, x0=psrc_x - 0.15, x1=p3.sd(p3_sources[-1]) + 0.15)
    box(cell, "m2", psrc_x - 0.15, y2 + 1.9, psrc_x + 0.15, psrc_band[3])
    box(cell, "m2", p5_source[2] - 0.4, p5_source[1], p5_source[2], psrc2_band[3])

    print("bias_gen: drawing the columns and labels")
    column(cell, vcas_x, rb[0][1], y2 + 1.6)
    column(cell, vdd_res_x, vdd_pad[1], well_bottom + 0.6)
    column(cell, vdd_gate_x, n4_head[1], well_bottom + 0.6)
    column(cell, pgate_x, yn + 1.2, m_bar[3])
    jog = (snap(yn + 7.0), snap(yn + 7.4))
    column(cell, hgate_tap_x, rh[rh1][1], jog[1])
    box(cell, "m3", hgate_x - 0.2, jog[0], hgate_tap_x + 0.2, jog[1])
    column(cell, hgate_x, jog[0], h1_bar[3])
    column(cell, vb1_x, yn + 0.3, y2 + 0.9)
    column(cell, gmid_x, strap[0], gmid_track[1])
    column(cell, vb2_x, yn + 0.2, y2 + 1.6)

    label(cell, "m3", vcas_x, yn + 8.0, "vcas")
    label(cell, "m3", vb1_x, yn + 8.0, "vb1")
    label(cell, "m3", vb2_x, yn + 8.0, "vb2")
    label(cell, "m1", (iref_line[0] + iref_line[2]) / 2, (iref_line[1] + iref_line[3]) / 2, "iref")
    label(cell, "m4", (pd_strap[0] + pd_strap[2]) / 2, (pd_strap[1] + pd_strap[3]) / 2, "pd")
    label(cell, "m1", (vdd_ring[0] + vdd_ring[2]) / 2, ring_m1, "vdd")
    label(cell, "m1", (left + right) / 2, TAP_W / 2, "vss")

    outline = cell.dbbox()
    box(cell, "boundary", outline.left, outline.bottom, outline.right, outline.top)
    wells = {"vdd n-well": vdd_ring, "hsrc n-well": h2_ring}
    return cell, {"wells": {name: (x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
                            for name, (x0, y0, x1, y1) in wells.items()}}


def solve(matrix, vector):
    """Solve a small dense linear system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            if factor:
                for c in range(col, size + 1):
                    rows[r][c] -= factor * rows[col][c]
    values = [0.0] * size
    for r in reversed(range(size)):
        values[r] = (rows[r][size] - sum(rows[r][c] * values[c] for c in range(r + 1, size))) / rows[r][r]
    return values


def strip_resistance(positions, ohms, li_width=0.17, m1_width=0.26):
    """One S/D strip from its licons to the metal2 band, solved as a resistor network.

    Each licon row feeds an equal share of 1 A into the li line, mcon joins li to the metal1
    line, and via1 drops the metal1 line onto the band. The columns of a cut row stand in
    parallel at one node. Returns the power in each part, which is that part's share of the
    strip's resistance.
    """
    columns = positions.get("columns", {})
    li_nodes = sorted(set(positions["licon"]) | set(positions["mcon"]))
    m1_nodes = sorted(set(positions["mcon"]) | set(positions["via1"]))
    index = {("li", y): k for k, y in enumerate(li_nodes)}
    index.update({("m1", y): len(li_nodes) + k for k, y in enumerate(m1_nodes)})
    size = len(index)
    matrix = [[0.0] * size for _ in range(size)]
    elements = []

    def join(a, b, ohms, part):
        g = 1 / ohms
        for i, j in ((a, b), (b, a)):
            if i is not None:
                matrix[i][i] += g
                if j is not None:
                    matrix[i][j] -= g
        elements.append((a, b, ohms, part))

    for layer, nodes, width in (("li", li_nodes, li_width), ("m1", m1_nodes, m1_width)):
        for y0, y1 in zip(nodes, nodes[1:]):
            join(index[(layer, y0)], index[(layer, y1)], ohms[layer] * (y1 - y0) / width, layer)
    for y in positions["mcon"]:
        join(index[("li", y)], index[("m1", y)], ohms["mcon"] / columns.get("mcon", 1), "mcon")
    for y in positions["via1"]:
        join(index[("m1", y)], None, ohms["via1"] / columns.get("via1", 1), "via1")
    vector = [0.0] * size
    for y in positions["licon"]:
        vector[index[("li", y)]] += 1 / len(positions["licon"])

    volts = solve(matrix, vector)
    parts = {"mcon": 0.0, "li": 0.0, "m1": 0.0, "via1": 0.0}
    for a, b, ohms, part in elements:
        drop = volts[a] - (volts[b] if b is not None else 0.0)
        parts[part] += drop ** 2 / ohms
    return parts


def kit_resistances(res="typical", temp=27.0):
    """Sheet and cut resistances of the kit at one passive corner and temperature."""
    text = (KIT_RC / "r+c" / f"res_{res}__cap_{res}.spice").read_text()
    text += (KIT_RC / "sky130_fd_pr__model__r+c.model.spice").read_text()
    values = {name: float(value) for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)\s*(?:\n|$)", text)}
    ohms = {}
    for layer, (name, tc_name) in KIT_PARAMS.items():
        missing = [key for key in (name, f"tc1{tc_name}", f"tc2{tc_name}") if key not in values]
        if missing:
            raise SystemExit(f"kit resistances: {', '.join(missing)} not found under {KIT_RC}")
        delta = temp - KIT_TNOM
        ohms[layer] = values[name] * (1 + values[f"tc1{tc_name}"] * delta + values[f"tc2{tc_name}"] * delta ** 2)
    return ohms


def budget_corners():
    """(name, res, temp) of every corner of the configurations, typical first."""
    found = []
    for path in CORNER_FILES:
        for corner in tomllib.loads(pathlib.Path(path).read_text()).get("corner", []):
            found.append((corner["name"], corner.get("res", "typical"), float(corner["temp"])))
    if not found or found[0][0] != "tt":
        raise SystemExit(f"bus budget: no tt corner first in {CORNER_FILES[0]}")
    return found


def model_contact(finger_w):
    """The S/D resistance that the device model adds on each side of one finger."""
    per_width, fixed = MODEL_CONTACT_RSH
    return (per_width / finger_w + fixed) * MODEL_CONTACT_NRD / finger_w


def bus_resistance(bus, ohms):
    """Hand estimate of one bus: the metal3 and metal4 planes in parallel from band to band or band
    to the plane's far edge, the via2 and via3 arrays that it passes, each S/D strip from mcon to
    via1 with the strips of a set in parallel, and the share of the strips' licons that the device
    model does not hold. Returns the parts in ohms."""
    plane, bands, counts = bus["plane"], bus["bands"], bus["cuts"]
    centres = [(band[1] + band[3]) / 2 for band in bands]
    if len(centres) == 2:
        length = abs(centres[1] - centres[0])
    else:
        length = max(centres[0] - plane[1], plane[3] - centres[0])
    width = plane[2] - plane[0]
    sheet = 1 / (1 / ohms["m3"] + 1 / ohms["m4"])
    ends = len(bands)
    parts = {"width": width, "length": length, "planes": sheet * length / width,
             "via2": ends * ohms["via2"] / (counts["via2"] / ends),
             "via3": ohms["via3"] / counts["via3"]}
    for name in ("mcon", "li", "m1", "via1", "licon", "licon_model"):
        parts[name] = 0.0
    for count, fingers, positions in bus["strips"]:
        for name, value in strip_resistance(positions, ohms, positions["li_width"], positions["m1_width"]).items():
            parts[name] += value / count
        licons = len(positions["licon"]) * positions.get("columns", {}).get("licon", 1)
        parts["licon"] += ohms["licon"] / licons / count
        parts["licon_model"] += model_contact(FINGER_W) / fingers
    parts["licon_left"] = parts["licon"] - parts["licon_model"]
    parts["drawn"] = sum(parts[name] for name in ("planes", "via2", "via3", "mcon", "li", "m1", "via1"))
    parts["total"] = parts["drawn"] + parts["licon_left"]
    return parts


def write(cell):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{cell.name}.gds"
    target = db.Layout()
    target.dbu = cell.layout().dbu
    target.create_cell(cell.name).copy_tree(cell)
    target.write(str(path))
    return path


def report(name, cell, facts):
    outline = cell.dbbox()
    print(f"{name}: {outline.width():.2f} x {outline.height():.2f} um, {outline.width() * outline.height():.0f} um2")
    for well, (x0, y0, x1, y1) in facts.get("wells", {}).items():
        width, height = x1 - x0, y1 - y0
        print(f"{name}: {well} {width:.2f} x {height:.2f} um, area {width * height:.1f} um2, "
              f"perimeter {2 * (width + height):.2f} um")
    gates = facts.get("gates", {})
    if gates:
        centroids = {device: sum(xs) / len(xs) for device, xs in gates.items()}
        print(f"{name}: replica gates at x = " + ", ".join(f"{x:.3f}" for x in gates["replica"]) + " um")
        print(f"{name}: gate centroids M2 {centroids['M2']:.3f} um, replica {centroids['replica']:.3f} um")
    typical = kit_resistances()
    for side, (bar, strap_box, count) in facts.get("straps", {}).items():
        length = bar[2] - bar[0]
        bar_ohms = typical["m1"] * length / (bar[3] - bar[1])
        strap_ohms = typical["m2"] * length / (strap_box[3] - strap_box[1])
        print(f"{name}: M3 {side} gate bar {length:.2f} um, metal1 with a metal2 strap on {count} via1, "
              f"{bar_ohms * strap_ohms / (bar_ohms + strap_ohms):.1f} ohm end to end, fed from vcas at both ends")
    buses = facts.get("buses", {})
    if not buses:
        return

    # Break each bus down at typical resistances
    for bus, values in buses.items():
        parts = bus_resistance(values, typical)
        cuts = ", ".join(f"{count} {cut_name}" for cut_name, count in values["cuts"].items())
        strips = " + ".join(str(count) for count, _, _ in values["strips"])
        print(f"{name}: bus {bus} at tt: met3+met4 {parts['width']:.2f} um wide, {parts['length']:.2f} um long, "
              f"{parts['planes'] * 1e3:.1f} mohm; via2 {parts['via2'] * 1e3:.1f}, via3 {parts['via3'] * 1e3:.1f} mohm "
              f"({cuts}); {strips} strips: mcon {parts['mcon'] * 1e3:.1f}, li {parts['li'] * 1e3:.1f}, "
              f"met1 {parts['m1'] * 1e3:.1f}, via1 {parts['via1'] * 1e3:.1f} mohm; licon {parts['licon'] * 1e3:.0f} mohm "
              f"of which the device model holds {parts['licon_model'] * 1e3:.0f}")

    # Sum the buses at every corner's own resistances
    print(f"{name}: bus budget in mohm, drawn metal and cuts + licon left by the device model, "
          f"by bus ({', '.join(buses)}) and in all")
    negative = []
    for corner, res, temp in budget_corners():
        ohms = kit_resistances(res, temp)
        parts = [bus_resistance(values, ohms) for values in buses.values()]
        if any(part["licon_left"] < 0 for part in parts):
            negative.append(corner)
        by_bus = "  ".join(f"{part['drawn'] * 1e3:5.1f} + {part['licon_left'] * 1e3:6.1f}" for part in parts)
        drawn = sum(part["drawn"] for part in parts)
        left = sum(part["licon_left"] for part in parts)
        print(f"{name}: {corner:13s} res {res:8s} {temp:4.0f} C  {by_bus}  all {drawn * 1e3:5.1f} + {left * 1e3:6.1f} "
              f"= {(drawn + left) * 1e3:6.1f}")
    if negative:
        print(f"{name}: the drawn licons come to less than the device model holds at {', '.join(negative)}, "
              f"so the extracted netlist already carries more than they add there (licon left below 0)")


CELLS = {"output_stage": draw_output_stage, "bias_gen": draw_bias_gen}


def main():
    parser = argparse.ArgumentParser(description="Draw the core's analog cells into build/gds.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"cells to draw: {', '.join(CELLS)} (default: all)")
    parser.add_argument("--columns", type=int, default=OUTPUT_CONTACT_COLUMNS,
                        help=f"contact columns a S/D strip in the output stage's rows (default {OUTPUT_CONTACT_COLUMNS})")
    args = parser.parse_args()
    if args.columns < 1:
        parser.error("--columns must be 1 or more")
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no such cell: {', '.join(unknown)}")
    for name in args.cells or list(CELLS):
        layout = db.Layout()
        layout.dbu = 0.001
        options = {"columns": args.columns} if name == "output_stage" else {}
        cell, facts = CELLS[name](layout, **options)
        print(f"{name}: written to {write(cell)}")
        report(name, cell, facts)


if __name__ == "__main__":
    main()
