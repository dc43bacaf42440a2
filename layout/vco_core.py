#!/usr/bin/env python3
"""Oscillator core layout"""
import argparse
import math
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = 0.005

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "polyres": (66, 13),
    "urpm": (79, 20),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# pair and bank switches
NMOS_PITCH = 0.48
NMOS_LENGTH = 0.15
# varactors
PMOS_PITCH = 0.64
PMOS_LENGTH = 0.35
STRAP_GAP = 0.30
STRAP = 0.33
BUS = 0.60
MIM_UNIT = 5.95
PLATE_MARGIN = 0.20
PLATE_SPACE = 1.30
# columns of the bank's resistors, plate edges and tank spines, each side of the axis
RESISTOR_X = 10.3
PLATE_INNER = 12.0
TRUNK_X = 11.25
FEED_LENGTH = 5.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("vco_core")

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space, margin=0.0):
        """Fill a box with as many centred cuts as fit."""
        width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
        columns = max(1, int(math.floor((width + space) / (size + space) + 1e-6)))
        rows = max(1, int(math.floor((height + space) / (size + space) + 1e-6)))
        start_x = snap((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
        start_y = snap((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                left = start_x + column * (size + space)
                bottom = start_y + row * (size + space)
                self.rect(layer, left, bottom, left + size, bottom + size)

    def label(self, metal, text, x, y, size=0.5):
        number, datatype = PIN[metal]
        self.rect(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)), (snap(x + size / 2), snap(y + size / 2)),
                                      layer=number, datatype=datatype))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    # vias, each with its own landing pads
    def via1(self, x, y):
        self.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect("met1", x - 0.13, y - 0.165, x + 0.13, y + 0.165)
        self.rect("met2", x - 0.13, y - 0.165, x + 0.13, y + 0.165)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def stack(self, x, y, low, high):
        """Two by two vias from metal low up to metal high, on 1 um pads."""
        for level in range(low, high + 1):
            self.rect(f"met{level}", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        for level in range(low, high):
            place = {1: self.via1, 2: self.via2, 3: self.via3}[level]
            for dx in (-0.22, 0.22):
                for dy in (-0.22, 0.22):
                    place(x + dx, y + dy)

    def mcon_on_li(self, x, y):
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("met1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)

    # devices
    def finger_row(self, x0, y0, width, length, pitch, nets, groups, pmos=False, low_vt=False):
        """Fingers on one diffusion: source/drain nets left to right, and gate groups
        (first finger, last finger, side) strapped in poly above ('top') or below ('bottom')."""
        fingers = len(nets) - 1
        sd = pitch - length
        right = x0 + fingers * pitch + sd
        self.rect("diff", x0, y0, right, y0 + width)
        self.rect("psdm" if pmos else "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        if low_vt:
            self.rect("lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)

        # source and drain contacts
        columns = []
        count = int(math.floor((width - 0.12 + 0.17) / 0.34 + 1e-6))
        span = count * 0.17 + (count - 1) * 0.17
        first = snap(y0 + (width - span) / 2)
        li_low, li_high = first - 0.08, first + span + 0.08
        for index in range(fingers + 1):
            centre = x0 + index * pitch + sd / 2
            for row in range(count):
                bottom = first + row * 0.34
                self.rect("licon", centre - 0.085, bottom, centre + 0.085, bottom + 0.17)
            self.rect("li", centre - 0.085, li_low, centre + 0.085, li_high)
            self.cuts("mcon", centre - 0.085, li_low, centre + 0.085, li_high, 0.17, 0.19)
            self.rect("met1", centre - 0.13, li_low - 0.06, centre + 0.13, li_high + 0.06)
            columns.append(centre)

        # gates and their straps
        straps = {}
        for number, (start, stop, side) in enumerate(groups):
            left = x0 + start * pitch + sd
            strap_right = x0 + stop * pitch + sd + length
            if side == "top":
                low, high = y0 + width + STRAP_GAP, y0 + width + STRAP_GAP + STRAP
            else:
                low, high = y0 - STRAP_GAP - STRAP, y0 - STRAP_GAP
            for finger in range(start, stop + 1):
                poly_left = x0 + finger * pitch + sd
                bottom = min(y0 - 0.13, low)
                top = max(y0 + width + 0.13, high)
                self.rect("poly", poly_left, bottom, poly_left + length, top)
            self.rect("poly", left, low, strap_right, high)
            self.rect("li", left, low, strap_right, high)
            self.cuts("licon", left, low, strap_right, high, 0.17, 0.17, margin=0.08)
            straps[number] = (low + high) / 2
        for side in ("top", "bottom"):
            if any(group[2] == side for group in groups):
                if side == "top":
                    low, high = y0 + width + STRAP_GAP, y0 + width + STRAP_GAP + STRAP
                else:
                    low, high = y0 - STRAP_GAP - STRAP, y0 - STRAP_GAP
                self.rect("npc", x0 + sd - 0.1, low - 0.1, right - sd + 0.1, high + 0.1)
        return {"columns": columns, "straps": straps, "left": x0, "right": right, "li_low": li_low,
                "li_high": li_high}

    def tap_strip(self, x0, x1, y0, pwell=True):
        """Substrate or well tap 0.47 um tall, strapped in metal 1."""
        y1 = y0 + 0.47
        self.rect("tap", x0, y0, x1, y1)
        self.rect("psdm" if pwell else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.17, margin=0.15)
        self.rect("li", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
        self.cuts("mcon", x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.17, 0.19)
        self.rect("met1", x0, y0 - 0.05, x1, y1 + 0.05)

    def mim_plate(self, x0, y0, columns, rows):
        """One bottom plate in metal 3 holding columns x rows of MIM units; returns the plate box."""
        pitch = MIM_UNIT + 0.84
        x1 = x0 + 2 * PLATE_MARGIN + columns * MIM_UNIT + (columns - 1) * 0.84
        y1 = y0 + 2 * PLATE_MARGIN + rows * MIM_UNIT + (rows - 1) * 0.84
        self.rect("met3", x0, y0, x1, y1)
        for column in range(columns):
            for row in range(rows):
                left, bottom = x0 + PLATE_MARGIN + column * pitch, y0 + PLATE_MARGIN + row * pitch
                self.mim(left, bottom, MIM_UNIT)
        self.rect("met4", x0 + PLATE_MARGIN + 0.1, y0 + PLATE_MARGIN + 0.1, x1 - PLATE_MARGIN - 0.1,
                  y1 - PLATE_MARGIN - 0.1)
        return x0, y0, x1, y1

    def mim(self, left, bottom, size):
        """MIM unit: capm with its top-plate contacts and metal 4 over them."""
        self.rect("capm", left, bottom, left + size, bottom + size)
        self.cuts("via3", left, bottom, left + size, bottom + size, 0.2, 0.6, margin=0.2)
        self.rect("met4", left + 0.1, bottom + 0.1, left + size - 0.1, bottom + size - 0.1)

    def xhigh_resistor(self, x, y):
        """res_xhigh_po_0p35, 5 um long, centred at (x, y) and running vertically; returns head centres."""
        self.rect("poly", x - 0.175, y - 4.58, x + 0.175, y + 4.58)
        self.rect("polyres", x - 0.175, y - 2.5, x + 0.175, y + 2.5)
        self.rect("urpm", x - 0.635, y - 4.78, x + 0.635, y + 4.78)
        self.rect("psdm", x - 0.285, y - 4.69, x + 0.285, y + 4.69)
        self.rect("npc", x - 0.27, y - 4.675, x + 0.27, y + 4.675)
        for sign in (-1, 1):
            near, far = y + sign * 2.5, y + sign * 4.5
            self.rect("licon", x - 0.095, near, x + 0.095, far)
            self.rect("li", x - 0.175, y + sign * 2.42, x + 0.175, y + sign * 4.58)
            self.cuts("mcon", x - 0.085, y + sign * 2.42, x + 0.085, y + sign * 4.58, 0.17, 0.19)
            self.rect("met1", x - 0.125, y + sign * 2.445, x + 0.125, y + sign * 4.55)
        return y - 3.5, y + 3.5

    def poly_resistor(self, x, y, width, length):
        """res_generic_po across x, current along y, heads as the kit's generator draws them."""
        head = 2.15
        half, bottom, top = width / 2, y - length / 2, y + length / 2
        self.rect("poly", x - half, bottom - head, x + half, top + head)
        self.rect("polyres", x - half, bottom, x + half, top)
        heads = []
        for sign, edge in ((-1, bottom), (1, top)):
            outer = edge + sign * head
            row_low, row_high = sorted((outer - sign * 0.08, outer - sign * 0.25))
            self.cuts("licon", x - half + 0.075, row_low, x + half - 0.075, row_high, 0.17, 0.17, margin=0.08)
            self.rect("npc", x - half + 0.055, row_low - 0.1, x + half - 0.055, row_high + 0.1)
            li_low, li_high = sorted((edge + sign * 0.085, outer))
            self.rect("li", x - half, li_low, x + half, li_high)
            self.cuts("mcon", x - half + 0.08, li_low, x + half - 0.08, li_high, 0.17, 0.19)
            self.rect("met1", x - half + 0.02, li_low - 0.03, x + half - 0.02, li_high + 0.03)
            heads.append(((li_low + li_high) / 2, li_low - 0.03, li_high + 0.03))
        return heads


def abba(fingers_per_group):
    """Gate groups of a common-centroid row: A B B A."""
    return [(index * fingers_per_group, (index + 1) * fingers_per_group - 1, side)
            for index, side in enumerate("ABBA")]


def draw_pair(core, y0):
    """Cross-coupled pair, A (drain tp, gate tn) and B (drain tn, gate tp) in A B B A groups of eight."""
    group, width = 8, 3.0
    fingers = 4 * group
    x0 = -(fingers * NMOS_PITCH + NMOS_PITCH - NMOS_LENGTH) / 2
    owner = ["A", "B", "B", "A"]
    nets = []
    for index in range(fingers + 1):
        nets.append("vss" if index % 2 == 0 else owner[(index - 1) // group])
    groups = [(start, stop, "top") for start, stop, _ in abba(group)]
    row = core.finger_row(x0, y0, width, NMOS_LENGTH, NMOS_PITCH, nets, groups)

    # sources down to the substrate tap
    tap_low = y0 - 1.45
    core.tap_strip(row["left"], row["right"], tap_low)
    core.rect("met1", row["left"], tap_low - 0.05, row["right"], y0 - 0.45)
    for centre, net in zip(row["columns"], nets):
        if net == "vss":
            core.rect("met1", centre - 0.13, y0 - 0.45, centre + 0.13, row["li_low"])

    # drains and gates up to the tank buses
    near = (y0 + width + 1.0, y0 + width + 1.0 + BUS)
    far = (near[1] + 0.4, near[1] + 0.4 + BUS)
    bus = {"tp": near, "tn": far}
    for index, (centre, net) in enumerate(zip(row["columns"], nets)):
        if net == "vss":
            continue
        target = bus["tp" if net == "A" else "tn"]
        core.rect("met1", centre - 0.13, row["li_high"], centre + 0.13, target[1])
        core.via1(centre, (target[0] + target[1]) / 2)
    for number, (start, stop, _) in enumerate(groups):
        strap = row["straps"][number]
        target = bus["tn" if owner[number] == "A" else "tp"]
        for index in range(start + 2, stop, 2):
            centre = row["columns"][index]
            core.mcon_on_li(centre, strap)
            core.rect("met1", centre - 0.13, strap - 0.145, centre + 0.13, target[1])
            core.via1(centre, (target[0] + target[1]) / 2)
    return row, bus, tap_low


def draw_varactor(core, y0, width, fingers_per_group, net):
    """Varactor pair on one diffusion: gates tp (A) and tn (B) in A B B A groups, sources and drains on net."""
    fingers = 4 * fingers_per_group
    x0 = -(fingers * PMOS_PITCH + PMOS_PITCH - PMOS_LENGTH) / 2
    groups = [(start, stop, "bottom") for start, stop, _ in abba(fingers_per_group)]
    row = core.finger_row(x0, y0, width, PMOS_LENGTH, PMOS_PITCH, [net] * (fingers + 1), groups,
                          pmos=True, low_vt=True)

    # gates down to the tank buses
    near = (y0 - 1.5, y0 - 1.5 + BUS)
    far = (near[0] - 0.4 - BUS, near[0] - 0.4)
    bus = {"tp": near, "tn": far}
    for low, high in (near, far):
        core.rect("met2", row["left"], low, row["right"], high)
    for number, (start, stop, _) in enumerate(groups):
        strap = row["straps"][number]
        target = bus["tp" if number in (0, 3) else "tn"]
        for index in range(start + 1, stop + 1, 2):
            centre = row["columns"][index]
            core.mcon_on_li(centre, strap)
            core.rect("met1", centre - 0.13, target[0], centre + 0.13, strap + 0.145)
            core.via1(centre, (target[0] + target[1]) / 2)

    # sources and drains up to the control bus
    control = (y0 + width + 0.5, y0 + width + 0.5 + BUS)
    for centre in row["columns"]:
        core.rect("met1", centre - 0.13, row["li_high"], centre + 0.13, control[1])
        core.via1(centre, (control[0] + control[1]) / 2)
    core.rect("met2", row["left"], control[0], row["right"], control[1])
    return row, bus, control


def switch_nets(units):
    """Source and drain nets of one bit's switches: shunt and series runs sharing their end contacts."""
    shunt = 2 if units == 1 else 4
    runs = []
    for turn in range(max(1, units // 2) * 2):
        start, other = ("p", "n") if turn % 2 == 0 else ("n", "p")
        runs.append([start if index % 2 == 0 else "vss" for index in range(shunt + 1)])
        if units > 1 or turn == 0:
            runs.append([start if index % 2 == 0 else other for index in range(6)])
    sequence = runs[0]
    for run in runs[1:]:
        sequence = sequence + run[1:]
    return sequence


def draw_bit(core, y0, units):
    """One bank bit: switches in the middle, its MIM plates and pull-up resistors on each side."""
    nets = switch_nets(units)
    fingers = len(nets) - 1
    x0 = -(fingers * NMOS_PITCH + NMOS_PITCH - NMOS_LENGTH) / 2
    row = core.finger_row(x0, y0, 5.0, NMOS_LENGTH, NMOS_PITCH, nets, [(0, fingers - 1, "bottom")])
    strap = row["straps"][0]

    # substrate tap and ground bus below the gate bus
    gate_bus = (y0 - 1.5, y0 - 1.5 + BUS)
    ground_bus = (y0 - 2.5, y0 - 2.5 + BUS)
    core.tap_strip(row["left"], row["right"], y0 - 2.435)
    core.rect("met2", row["left"], ground_bus[0], row["right"], ground_bus[1])
    core.rect("met2", row["left"], gate_bus[0], row["right"], gate_bus[1])
    for centre in row["columns"][1::6]:
        core.via1(centre, sum(ground_bus) / 2)

    # plate buses above the switches
    plate_bus = {"p": (y0 + 5.5, y0 + 5.5 + BUS), "n": (y0 + 6.5, y0 + 6.5 + BUS)}
    for index, (centre, net) in enumerate(zip(row["columns"], nets)):
        if net == "vss":
            core.rect("met1", centre - 0.13, ground_bus[0], centre + 0.13, row["li_low"])
            continue
        target = plate_bus[net]
        core.rect("met1", centre - 0.13, row["li_high"], centre + 0.13, target[1])
        core.via1(centre, sum(target) / 2)
        if index % 4 in (1, 2) and 0 < index < fingers:
            core.mcon_on_li(centre, strap)
            core.rect("met1", centre - 0.13, gate_bus[0], centre + 0.13, strap + 0.145)
            core.via1(centre, sum(gate_bus) / 2)

    # plates, resistors and buses of each side
    plates = {}
    for side, sign in (("p", -1), ("n", 1)):
        bus = plate_bus[side]
        centre = sum(bus) / 2
        resistor_x = sign * RESISTOR_X
        tab = sign * (PLATE_INNER - 0.35)
        inner_end = row["right"] if side == "p" else row["left"]
        core.rect("met2", inner_end, bus[0], sign * (PLATE_INNER - 0.05), bus[1])
        core.rect("met3", sign * PLATE_INNER, centre - 0.5, sign * (PLATE_INNER - 0.7), centre + 0.5)
        core.via2(tab, centre)
        bottom_head, top_head = core.xhigh_resistor(resistor_x, centre + 3.5)
        core.via1(resistor_x, centre)
        core.stack(resistor_x, top_head, 1, 4)
        columns, rows = {1: (1, 1), 2: (2, 1), 4: (2, 2)}[units]
        width = 2 * PLATE_MARGIN + columns * MIM_UNIT + (columns - 1) * 0.84
        left = -PLATE_INNER - width if side == "p" else PLATE_INNER
        plates[side] = core.mim_plate(left, sum(plate_bus["p"]) / 2 - 3.2, columns, rows)
    return row, ground_bus, gate_bus, plates



def build():
    core = Core()

    # cross-coupled pair
    pair, pair_bus, tap_low = draw_pair(core, 0.0)
    core.rect("met2", -TRUNK_X - 0.75, pair_bus["tp"][0], pair["right"], pair_bus["tp"][1])
    core.rect("met2", pair["left"], pair_bus["tn"][0], TRUNK_X + 0.75, pair_bus["tn"][1])
    core.stack(-TRUNK_X, sum(pair_bus["tp"]) / 2, 2, 4)
    core.stack(TRUNK_X, sum(pair_bus["tn"]) / 2, 2, 4)
    core.stack(0.0, tap_low - 0.05 + 0.57, 1, 3)
    core.label("met1", "vss", pair["left"] + 1.0, tap_low + 0.235)

    # varactors in one n-well, tapped to vdd at the top
    integral, integral_bus, integral_control = draw_varactor(core, 9.2, 4.29, 12, "vi")
    proportional, proportional_bus, proportional_control = draw_varactor(core, 17.6, 4.725, 13, "vp")
    for bus in (integral_bus, proportional_bus):
        core.stack(-TRUNK_X, sum(bus["tp"]) / 2, 2, 4)
        core.stack(TRUNK_X, sum(bus["tn"]) / 2, 2, 4)
    # well taps above and below, because every p-diffusion must lie within 15 um of one
    well_tap = proportional_control[1] + 0.6
    low_tap = integral_bus["tn"][0] - 0.75
    core.tap_strip(proportional["left"], proportional["right"], well_tap, pwell=False)
    core.tap_strip(integral["left"], integral["right"], low_tap, pwell=False)
    edge = proportional["left"] - 0.9
    core.rect("met1", edge, low_tap - 0.05, integral["left"], low_tap + 0.52)
    core.rect("met1", edge, well_tap - 0.05, proportional["left"], well_tap + 0.52)
    core.rect("met1", edge, low_tap - 0.05, edge + 0.5, well_tap + 0.52)
    core.rect("nwell", proportional["left"] - 0.4, low_tap - 0.4, proportional["right"] + 0.4, well_tap + 0.87)
    core.label("met2", "vi", integral["right"] - 0.5, sum(integral_control) / 2)
    core.label("met2", "vp", proportional["right"] - 0.5, sum(proportional_control) / 2)
    core.label("met1", "vdd", proportional["right"] - 0.5, well_tap + 0.235)
    well_top = well_tap + 0.87

    # bank bits, tank planes over their plates
    base = well_top + 3.3
    bits = []
    for bit, units in enumerate((1, 2, 4)):
        row, ground_bus, gate_bus, plates = draw_bit(core, base + 12.0 * bit, units)
        core.via2(0.0, sum(ground_bus) / 2)
        core.label("met2", f"b{bit}", row["right"] - 0.5, sum(gate_bus) / 2)
        bits.append(plates)

    # fixed tank capacitors, bridged to the ground trunk
    fixed_base = bits[2]["p"][3] + PLATE_SPACE
    fixed_size = 16.7
    plate = fixed_size + 2 * PLATE_MARGIN
    for sign in (-1, 1):
        left = -PLATE_INNER - plate if sign < 0 else PLATE_INNER
        core.rect("met3", left, fixed_base, left + plate, fixed_base + plate)
        core.mim(left + PLATE_MARGIN, fixed_base + PLATE_MARGIN, fixed_size)
    core.rect("met3", -PLATE_INNER, fixed_base, PLATE_INNER, fixed_base + 2.0)
    # tank spines in metal 4 beside the plates, tied to each plate's top by a strap
    spine_low = pair_bus["tp"][0]
    spine_high = fixed_base + plate
    plane_outer = PLATE_INNER + plate
    for sign in (-1, 1):
        core.rect("met4", sign * (TRUNK_X + 0.5), spine_low, sign * (RESISTOR_X - 0.7), spine_high)
        for bit in bits:
            low, high = bit["p"][1], bit["p"][3]
            middle = (low + high) / 2
            core.rect("met4", sign * (PLATE_INNER + PLATE_MARGIN + 0.3), middle - 1.0, sign * TRUNK_X, middle + 1.0)
        middle = fixed_base + plate / 2
        core.rect("met4", sign * (PLATE_INNER + PLATE_MARGIN + 0.3), middle - 1.0, sign * TRUNK_X, middle + 1.0)
    plane_high = spine_high
    core.label("met4", "tp", -plane_outer + 2.0, plane_high - 2.0)
    core.label("met4", "tn", plane_outer - 2.0, plane_high - 2.0)

    # tap decoupling
    decap_base = plane_high + PLATE_SPACE
    decap_size = 30.0
    decap_width = 2 * decap_size + 0.84 + 2 * PLATE_MARGIN
    core.rect("met3", -decap_width / 2, decap_base, decap_width / 2, decap_base + decap_size + 2 * PLATE_MARGIN)
    for left in (-decap_width / 2 + PLATE_MARGIN, 0.42):
        core.mim(left, decap_base + PLATE_MARGIN, decap_size)
    decap_top = decap_base + decap_size + PLATE_MARGIN
    core.rect("met4", -decap_width / 2 + PLATE_MARGIN, decap_base + PLATE_MARGIN,
              decap_width / 2 - PLATE_MARGIN, decap_top)
    core.rect("met3", -0.5, tap_low, 0.5, decap_base + 1.0)
    core.label("met4", "ct", 0.0, decap_base + decap_size / 2)

    # tap feed from vosc
    feed_bottom = decap_top + PLATE_MARGIN + 3.3
    heads = core.poly_resistor(0.0, feed_bottom + FEED_LENGTH / 2, 10.0, FEED_LENGTH)
    for x in (-3.0, 0.0, 3.0):
        core.stack(x, heads[0][0], 1, 4)
    core.rect("met4", -3.5, decap_top - 1.0, 3.5, heads[0][0] + 0.5)
    core.label("met1", "vosc", 0.0, heads[1][0])
    return core


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the oscillator core")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "gds" / "vco_core.gds")
    args = parser.parse_args(argv)
    print("drawing vco_core", flush=True)
    core = build()
    library = gdstk.Library("lacus", unit=1e-6, precision=1e-9)
    library.add(core.cell)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    print(f"wrote {args.out} ({x1 - x0:.2f} x {y1 - y0:.2f} um, {len(core.cell.polygons)} shapes)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
