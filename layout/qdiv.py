"""Draws qdiv from the SG13G2 PCells into build/gds/qdiv.gds."""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "qdiv.gds")

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
         "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
# cut size, space and the inset from the metal edge that covers both enclosures
CUT_RULE = {"via1": (0.19, 0.29, 0.05), "via2": (0.19, 0.29, 0.05), "via3": (0.19, 0.29, 0.05),
            "via4": (0.19, 0.29, 0.05), "topvia1": (0.42, 0.42, 0.42), "cont": (0.16, 0.18, 0.07)}
PITCH = 0.51  # finger pitch of the kit's MOS PCells


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """The top cell, with boxes and PCells given in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.cells[key]

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(LAYER[metal][0], 25)).insert(db.DText(text, snap(x), snap(y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


class Side:
    """Drawing in (u, y), where u runs away from the mirror axis: x = u on the right, x = -u on the left."""

    def __init__(self, sheet, sign, offset=0.0):
        self.sheet = sheet
        self.sign = sign
        self.offset = offset

    def x(self, u):
        return self.sign * u + self.offset

    def around(self, centre, outward):
        """A side whose v runs from centre, away from the axis or towards it."""
        return Side(self.sheet, self.sign if outward else -self.sign, self.x(centre))

    def box(self, layer, u1, y1, u2, y2):
        self.sheet.box(layer, self.x(u1), y1, self.x(u2), y2)

    def device(self, kind, params, u, y, rotation=0):
        """A PCell whose own x axis runs along u."""
        cell = self.sheet.pcell(kind, params)
        if self.sign > 0:
            trans = db.DCplxTrans(1, rotation, False, self.x(u), y)
        else:
            trans = db.DCplxTrans(1, 180 - rotation, True, self.x(u), y)
        self.sheet.place(cell, trans)
        return cell

    def cuts(self, cut, u1, y1, u2, y2):
        size, space, _ = CUT_RULE[cut]
        pitch = size + space
        u1, u2 = min(u1, u2), max(u1, u2)
        y1, y2 = min(y1, y2), max(y1, y2)
        count_u = max(1, int((u2 - u1 - size) / pitch + 1e-6) + 1)
        count_y = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        start_u = (u1 + u2) / 2 - ((count_u - 1) * pitch + size) / 2
        start_y = (y1 + y2) / 2 - ((count_y - 1) * pitch + size) / 2
        for i in range(count_u):
            for j in range(count_y):
                left, bottom = snap(start_u + i * pitch), snap(start_y + j * pitch)
                self.box(cut, left, bottom, left + size, bottom + size)

    def via(self, lower, upper, u1, y1, u2, y2):
        """Metal on every layer from lower to upper over the box, joined by cut arrays."""
        first, last = METALS.index(lower), METALS.index(upper)
        for metal in METALS[first:last + 1]:
            self.box(metal, u1, y1, u2, y2)
        for index in range(first, last):
            inset = CUT_RULE[CUTS[index]][2]
            self.cuts(CUTS[index], min(u1, u2) + inset, min(y1, y2) + inset, max(u1, u2) - inset, max(y1, y2) - inset)


class Mos:
    """One multi-finger MOS PCell with its active area's lower left corner at (u, y)."""

    def __init__(self, side, kind, w, ng, u, y):
        self.side = side
        cell = side.device(kind, {"w": f"{w:g}u", "l": "0.13u", "ng": ng}, u, y)
        active = cell.dbbox_per_layer(cell.layout().layer(*LAYER["activ"]))
        self.u0, self.y0 = u, y
        self.u1 = u + active.width()
        self.y1 = y + active.height()
        self.wf = active.height()
        self.strips = [u + 0.15 + PITCH * i for i in range(ng + 1)]
        self.gates = [u + 0.405 + PITCH * i for i in range(ng)]

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def strap(self, strips, y1, y2):
        """Vias from the chosen M1 strips to one M2 bar across them; returns the bar's u range."""
        for centre in strips:
            self.side.via("m1", "m2", centre - 0.145, y1, centre + 0.145, y2)
        low, high = min(strips) - 0.145, max(strips) + 0.145
        self.side.box("m2", low, y1, high, y2)
        return low, high

    def extend(self, strips, y, width=0.16):
        """M1 strips carried past the active area to y."""
        for centre in strips:
            edge = self.y0 if y < self.y0 else self.y1
            self.side.box("m1", centre - width / 2, edge, centre + width / 2, y)

    def gate_bar(self, top=True, reach_low=0.0, reach_high=0.0):
        """Poly joining every gate, contacted along its length; returns the M1 bar (u1, y1, u2, y2)."""
        low, high = self.gates[0] - 0.15, self.gates[-1] + 0.15
        if top:
            poly, cont, metal = (self.y1 + 0.12, self.y1 + 0.62), (self.y1 + 0.34, self.y1 + 0.50), (self.y1 + 0.29, self.y1 + 0.55)
        else:
            poly, cont, metal = (self.y0 - 0.62, self.y0 - 0.12), (self.y0 - 0.50, self.y0 - 0.34), (self.y0 - 0.55, self.y0 - 0.29)
        self.side.box("poly", low, poly[0], high, poly[1])
        for centre in self.gates:
            self.side.box("cont", centre - 0.08, cont[0], centre + 0.08, cont[1])
        bar = (min(low, self.gates[0] - 0.2) - reach_low, metal[0], max(high, self.gates[-1] + 0.2) + reach_high, metal[1])
        self.side.box("m1", *bar)
        return bar


# floorplan, in um
CHANNEL = 3.5      # half width of the central channel that the crossings use
GAP = 1.0          # between devices of a row
RAIL = 3.0         # supply rail height
TRACK = 1.4        # track pitch
Y_VSS = 10.0       # bottom of the vss rail


def tracks(base, count):
    return [base + TRACK * index for index in range(count)]


def draw_core(side):
    """Latch, tails, pre-driver and loads of one half: the master on the left, the slave on the right."""
    # pairs, inner to outer
    row1 = Y_VSS + RAIL + 0.6
    row2 = row1 + 6.0 + 0.55 + 0.6 + 3 * TRACK + 0.6
    pairs = {}
    u = CHANNEL
    for name, w, ng in [("in_p", 28, 8), ("in_n", 28, 8), ("pre_p", 16, 4), ("pre_n", 16, 4), ("cross_n", 20, 6), ("cross_p", 20, 6)]:
        pairs[name] = Mos(side, "nmos", w, ng, u, row2)
        u = pairs[name].u1 + GAP
    width = u - GAP

    # tails under their pairs
    tails = {}
    for name, w, over in [("track", 14, ("in_p", "in_n")), ("hold", 14, ("cross_n", "cross_p")), ("pre_tail", 24, ("pre_p", "pre_n"))]:
        centre = (pairs[over[0]].u0 + pairs[over[1]].u1) / 2
        size = 0.30 + PITCH * 4
        tails[name] = Mos(side, "nmos", w, 4, snap(centre - size / 2), row1)

    # tails: sources down to the rail, drains up to their pair's sources, gates to the tracks
    track_y = tracks(row1 + 6.0 + 0.55 + 0.6 + 0.25, 3)   # ib_qdiv, then the two clock tracks
    gate_track = {"track": 1, "hold": 2, "pre_tail": 0}
    risers = {}
    for name, tail in tails.items():
        tail.extend(tail.sources(), Y_VSS + RAIL - 0.1)
        low, high = tail.strap(tail.sources(), tail.y0 + 0.1, tail.y0 + 1.3)
        side.box("m2", low, Y_VSS + RAIL - 0.1, high, tail.y0 + 1.3)
        low, high = tail.strap(tail.drains(), tail.y1 - 1.3, tail.y1 - 0.1)
        risers[name] = (low, high)
        bar = tail.gate_bar(top=True, reach_high=0.8)
        pad = (bar[2] - 0.45, bar[1] - 0.1, bar[2], bar[3] + 0.1)
        side.via("m1", "m3", *pad)
        level = track_y[gate_track[name]]
        side.box("m3", pad[0], pad[1], pad[2], level + 0.25)
        side.via("m3", "m4", pad[0], level - 0.25, pad[2], level + 0.25)
        # the pre-driver tails' gates leave as ports of their own, short of the diode's riser
        side.box("m4", 1.0 if name == "pre_tail" else CHANNEL, level - 0.25, pad[2], level + 0.25)

    # pair sources, joined to the tail drains
    for name, members in [("track", ("in_p", "in_n")), ("hold", ("cross_n", "cross_p")), ("pre_tail", ("pre_p", "pre_n"))]:
        strips = pairs[members[0]].sources() + pairs[members[1]].sources()
        for member in members:
            pairs[member].strap(pairs[member].sources(), row2 + 0.1, row2 + 1.3)
        side.box("m2", min(strips) - 0.145, row2 + 0.1, max(strips) + 0.145, row2 + 1.3)
        low, high = risers[name]
        side.box("m2", low, tails[name].y1 - 1.3, high, row2 + 1.3)

    # latch tracks: T1 latch_q_n, T2 latch_q_p, T3 latch_i_p, T4 latch_i_n on the master side
    top2 = max(pair.y1 for pair in pairs.values())
    latch_y = tracks(top2 + 0.55 + 0.6 + 0.3, 4)
    for index, level in enumerate(latch_y):
        end = pairs["in_n"].u1 + 1.0 if index < 2 else width + 0.8
        side.box("m3", CHANNEL, level - 0.3, end, level + 0.3)

    def to_track(u, y_from, level, width=0.8):
        side.box("m2", u - width / 2, min(y_from, level - 0.3), u + width / 2, max(y_from, level + 0.3))
        side.via("m2", "m3", u - width / 2, level - 0.3, u + width / 2, level + 0.3)

    # pair drains and gates
    drain_track = {"in_p": 3, "in_n": 2, "cross_n": 2, "cross_p": 3}
    gate_of = {"in_p": 0, "in_n": 1, "cross_n": 3, "cross_p": 2, "pre_p": 2, "pre_n": 3}
    for name, pair in pairs.items():
        low, high = pair.strap(pair.drains(), pair.y1 - 1.3, pair.y1 - 0.1)
        if name in drain_track:
            to_track((low + high) / 2, pair.y1 - 0.1, latch_y[drain_track[name]])
        bar = pair.gate_bar(top=True, reach_high=0.75)
        pad = (bar[2] - 0.45, bar[1] - 0.1, bar[2], bar[3] + 0.1)
        side.via("m1", "m2", *pad)
        to_track((pad[0] + pad[2]) / 2, pad[1], latch_y[gate_of[name]], 0.45)

    # loads
    load_y = latch_y[-1] + 0.3 + 0.6 + 0.61
    loads = {}
    for name, over, level in [("rload_p", "in_n", 2), ("rload_n", "cross_n", 3), ("rpre_n", "pre_p", None), ("rpre_p", "pre_n", None)]:
        pair = pairs[over]
        u0 = snap((pair.u0 + pair.u1) / 2 - 1.0)
        side.device("rppd", {"w": "2u", "l": "1.8u"}, u0, load_y)
        loads[name] = u0
        side.via("m1", "m2", u0 + 0.02, load_y - 0.43, u0 + 1.98, load_y - 0.13)
        if level is not None:
            to_track(u0 + 1.0, load_y - 0.13, latch_y[level], 1.2)
        else:
            low, high = pair.drains()[0] - 0.145, pair.drains()[-1] + 0.145
            side.box("m2", low, pair.y1 - 1.3, high, load_y - 0.13)
            side.box("m2", min(low, u0 + 0.02), load_y - 0.43, max(high, u0 + 1.98), load_y - 0.13)

    vdd_y = load_y + 1.93
    outputs = {"p": (loads["rpre_p"] + 1.0, load_y - 0.28), "n": (loads["rpre_n"] + 1.0, load_y - 0.28)}
    return {"width": width, "pairs": pairs, "tails": tails, "clock_y": track_y, "latch_y": latch_y,
            "load_y": load_y, "vdd_y": vdd_y, "loads": loads, "outputs": outputs}


def draw_crossings(whole, core):
    """The clock twist and the latch cross-coupling in the central channel.

    Each clock line runs on the lower track on its own side and on the upper track on the other, so
    the master and the slave see the same wire. The latch lines cannot be a mirror image, because the
    divider's loop has one inversion, so each one changes track once here."""
    edge, lane = CHANNEL, 1.0
    _, lower, upper = core["clock_y"]

    # clock_p: M4 throughout
    whole.box("m4", -edge, lower - 0.25, -lane + 0.25, lower + 0.25)
    whole.box("m4", -lane - 0.25, lower - 0.25, -lane + 0.25, upper + 0.25)
    whole.box("m4", -lane - 0.25, upper - 0.25, edge, upper + 0.25)

    # clock_n: the mirror image, lifted to M5 where it passes clock_p
    whole.box("m4", lane - 0.25, lower - 0.25, edge, lower + 0.25)
    whole.via("m4", "m5", lane - 0.25, lower - 0.25, lane + 0.25, lower + 0.25)
    whole.box("m5", lane - 0.25, lower - 0.25, lane + 0.25, upper + 0.25)
    whole.box("m5", -edge, upper - 0.25, lane + 0.25, upper + 0.25)
    whole.via("m4", "m5", -edge, upper - 0.25, -edge + 0.5, upper + 0.25)

    # latch_i_p and latch_i_n: M3, stepping down two tracks on M2
    first, second, third, fourth = core["latch_y"]
    for lane_u, start, end in [(-lane, third, first), (lane, fourth, second)]:
        whole.box("m3", -edge, start - 0.2, lane_u + 0.2, start + 0.2)
        whole.via("m2", "m3", lane_u - 0.2, start - 0.2, lane_u + 0.2, start + 0.2)
        whole.box("m2", lane_u - 0.2, end - 0.2, lane_u + 0.2, start + 0.2)
        whole.via("m2", "m3", lane_u - 0.2, end - 0.2, lane_u + 0.2, end + 0.2)
        whole.box("m3", lane_u - 0.2, end - 0.2, edge, end + 0.2)

    # latch_q_p and latch_q_n: M4, from the slave's upper tracks to the master's lower ones
    for start, end in [(third, second), (fourth, first)]:
        whole.via("m3", "m4", edge - 0.45, start - 0.2, edge, start + 0.2)
        whole.via("m3", "m4", -edge, end - 0.2, -edge + 0.45, end + 0.2)
        whole.box("m4", -0.2, start - 0.2, edge, start + 0.2)
        whole.box("m4", -edge, end - 0.2, 0.2, end + 0.2)
    whole.box("m4", -0.2, second - 0.2, 0.2, third + 0.2)
    whole.via("m4", "m5", -0.2, first - 0.2, 0.2, first + 0.2)
    whole.via("m4", "m5", -0.2, fourth - 0.2, 0.2, fourth + 0.2)
    whole.box("m5", -0.2, first - 0.2, 0.2, fourth + 0.2)


def draw_coupling(side, core):
    """Tank coupling cap, bias resistor and clock riser of one side."""
    lower = core["clock_y"][1]
    plate = (1.5, Y_VSS - 7.3, 8.2, Y_VSS - 0.6)
    side.device("cmim", {"w": "5.5u", "l": "5.5u"}, plate[0] + 0.6, plate[1] + 0.6)

    # clock riser: M5 passes over the rail and the tails
    side.box("m5", 2.25, plate[3] - 0.5, 2.75, lower + 0.25)
    side.via("m4", "m5", 2.25, lower - 0.25, 2.75, lower + 0.25)

    # rbias lies along u under the cap; its inner head is ib_qdiv, its outer one the clock
    side.device("rppd", {"w": "0.5u", "l": "10u"}, 11.93, 0.6, rotation=90)
    side.via("m1", "m5", 11.95, 0.5, 12.75, 1.2)
    side.box("m5", plate[2] - 0.6, 0.5, 12.75, plate[1] + 0.3)
    return plate


def draw_mirror(sheet, core):
    """The diode and the ib_qdiv riser on the axis."""
    whole = Side(sheet, 1)
    diode = Mos(whole, "nmos", 0.7, 1, -0.405, 2.0)
    diode.gate_bar(top=True)
    whole.box("m1", -1.85, 0.62, 1.85, 1.08)                  # both rbias inner heads
    source, drain = diode.strips
    whole.box("m1", drain - 0.08, 0.62, drain + 0.08, diode.y1 + 0.4)
    whole.box("m1", source - 0.08, 1.3, source + 0.08, diode.y0)
    whole.via("m1", "m2", -0.55, 1.3, -0.05, 1.8)
    whole.box("m2", -1.2, 1.3, -0.05, 1.8)
    whole.box("m2", -1.2, 1.3, -0.7, Y_VSS + 0.5)
    whole.via("m1", "m4", -0.25, diode.y1 + 0.25, 0.25, diode.y1 + 0.75)
    whole.box("m4", -0.25, diode.y1 + 0.25, 0.25, core["clock_y"][0] + 0.25)


# trim bank, in v from the bank's centre line (the pre-driver's centre)
SWITCH = {4: (9.6, 2), 3: (4.8, 2), 2: (2.4, 1), 1: (1.4, 1), 0: (0.7, 1)}
SERIES = {4: [13.5], 3: [6.9], 2: [3.85], 1: [1.6, 1.6], 0: [1.6]}
COLUMN = {4: 0.8, 3: 1.4, 2: 2.0, 1: 2.6, 0: 3.2}   # drive lines on the outer side
CAP_V = 5.2                                          # inner edge of the series MIMs
SHUNT_V = 10.1                                       # inner edge of the shunt MIMs
BAND_GAP = 1.6


def bank_bands(landing):
    """Lower edge of each bit's first series MIM, from the bottom: bit 4 first."""
    bands, y = {}, landing + 1.46 + 0.4 + 0.6
    for bit in (4, 3, 2, 1, 0):
        bands[bit] = y
        y += sum(SERIES[bit]) + 0.6 * (len(SERIES[bit]) - 1) + BAND_GAP
    return bands


def draw_bank_side(side, landing, bands, outer):
    """Switches, series caps and shunts on one output (i_p outer, i_n inner)."""
    # TopMetal1 over the series column, landing on M5 and M4 at its foot
    top = bands[0] + SERIES[0][0]
    side.box("tm1", CAP_V - 0.25, landing - 0.32, CAP_V + 1.39, top)
    side.box("m5", CAP_V + 0.26, landing, CAP_V + 0.88, landing + 1.46)
    side.cuts("topvia1", CAP_V + 0.36, landing + 0.1, CAP_V + 0.78, landing + 1.36)
    side.cuts("via4", CAP_V + 0.31, landing + 0.05, CAP_V + 0.83, landing + 1.41)
    side.box("m4", CAP_V + 0.26, landing, CAP_V + 0.88, landing + 1.46)

    for bit in (4, 3, 2, 1, 0):
        y = bands[bit]
        w, ng = SWITCH[bit]
        switch = Mos(side, "nmos", w, ng, 0.55, y)

        # substrate tap on the centre line, beside the switch
        side.box("activ", 0.0, y, 0.15, switch.y1)
        side.box("psd", 0.0, y - 0.03, 0.18, switch.y1 + 0.03)
        side.cuts("cont", -0.08, y + 0.07, 0.08, switch.y1 - 0.07)
        side.box("m1", 0.0, y, 0.15, switch.y1)
        side.cuts("via1", -0.095, y + 0.1, 0.095, switch.y1 - 0.1)

        # source to the centre vss line, drain to the plate's tab
        if ng == 1:
            side.via("m1", "m2", switch.strips[0] - 0.145, y + 0.15, switch.strips[0] + 0.145, y + 0.55)
            side.box("m2", 0.0, y + 0.15, switch.strips[0] + 0.145, y + 0.55)
            drain = (y + 0.15, y + 0.55)
        else:
            low, high = switch.strap(switch.sources(), switch.y1 - 0.6, switch.y1 - 0.1)
            side.box("m2", 0.0, switch.y1 - 0.6, high, switch.y1 - 0.1)
            drain = (y + 0.1, y + 0.6)
        side.via("m1", "m2", switch.drains()[0] - 0.145, drain[0], switch.drains()[0] + 0.145, drain[1])
        side.box("m2", switch.drains()[0] - 0.145, drain[0], CAP_V - 0.8, drain[1])
        side.via("m1", "m5", CAP_V - 1.45, y, CAP_V - 0.6, y + 0.85)

        # gate bar, joined across the centre; the drive line comes up on the outer side only
        reach = COLUMN[bit] + 0.2 - (switch.gates[-1] + 0.2) if outer else 0.0
        bar = switch.gate_bar(top=True, reach_high=max(reach, 0.0))
        side.box("m1", 0.0, bar[1], bar[0] + 0.1, bar[3])
        if outer:
            side.via("m1", "m3", COLUMN[bit] - 0.2, bar[1] - 0.1, COLUMN[bit] + 0.2, bar[3] + 0.1)
            side.box("m3", COLUMN[bit] - 0.15, landing - 0.5, COLUMN[bit] + 0.15, bar[3] + 0.1)

        # series MIMs on one plate
        plate_bottom = y - 0.6
        level = y
        for length in SERIES[bit]:
            side.device("cmim", {"w": "1.14u", "l": f"{length:g}u"}, CAP_V, level)
            level += length + 0.6
        plate_top = level
        side.box("m5", CAP_V - 0.6, plate_bottom, CAP_V + 1.74, plate_top)

        # shunts: TopMetal1 islands landing on the plate, their own plate on vss
        if bit in (0, 1):
            centre = (y + level - 0.6) / 2
            count = len(SERIES[bit])
            span = count * 1.15 + (count - 1) * 0.6
            first = centre - span / 2
            for index in range(count):
                side.device("cmim", {"w": "1.14u", "l": "1.15u"}, SHUNT_V, first + index * 1.75)
            side.box("tm1", CAP_V + 3.09, first - 0.25, SHUNT_V + 1.39, first + span + 0.25)
            side.box("m5", CAP_V + 1.74, first - 0.25, CAP_V + 4.03, first + span + 0.25)
            side.cuts("topvia1", CAP_V + 3.51, first + 0.17, CAP_V + 3.93, first + span - 0.17)
            side.box("m5", SHUNT_V - 0.6, first - 0.6, SHUNT_V + 1.74, first + span + 0.6)
    side.box("m5", SHUNT_V - 0.6, bands[1], SHUNT_V + 1.74, bands[0] + SERIES[0][0])
    return top


def draw_bank_vss(whole, centre, bands):
    """vss for the switches on the bank's centre line, and the shunt plates tied to it."""
    y1 = bands[1]
    middle = y1 + 1.9
    whole.box("m4", centre - SHUNT_V - 1.74, middle - 0.2, centre + SHUNT_V + 1.74, middle + 0.2)
    for sign in (-1, 1):
        whole.cuts("via4", centre + sign * (SHUNT_V + 0.57) - 0.3, middle - 0.15, centre + sign * (SHUNT_V + 0.57) + 0.3, middle + 0.15)
    whole.via("m2", "m4", centre - 0.3, middle - 0.3, centre + 0.3, middle + 0.3)


# select logic, above the vdd rail
CELLS = [3.1, 7.9, 12.7, 19.15, 23.95]     # pass gate cells, inner to outer
CELL_BITS = [4, 3, 2, 1, 0]
JOG_ORDER = [2, 3, 4, 1, 0]                 # jog tracks from the bottom, so that no drive line crosses another
EDGE = 1.4                                  # vss strap beyond the core's outer edge


def draw_trim(sheet, core):
    """Pass gates, select inverter, trim and drive lines, and the two banks above them."""
    base = core["vdd_y"] + RAIL
    half = core["width"]
    whole = Side(sheet, 1)
    lines = [base + 5.9 + 0.7 * index for index in range(7)]      # trim0..trim4, trim5, select_b
    jogs = [base + 10.9 + 0.7 * index for index in range(5)]
    landing = base + 14.5
    vss_line = (base + 5.0, base + 5.4)

    # well tap and substrate tap strips, full width
    whole.box("nwell", -half, base - 0.1, half, base + 2.95)
    whole.box("activ", -half + 0.3, base + 0.2, half - 0.3, base + 0.6)
    whole.cuts("cont", -half + 0.4, base + 0.32, half - 0.4, base + 0.48)
    whole.box("m1", -half + 0.3, base - 0.5, half - 0.3, base + 0.55)
    whole.cuts("via1", -half + 0.4, base - 0.45, half - 0.4, base - 0.1)
    whole.box("activ", -half - EDGE - 1.5, vss_line[0] + 0.05, half + EDGE + 1.5, vss_line[1] - 0.05)
    whole.box("psd", -half - EDGE - 1.53, vss_line[0] + 0.02, half + EDGE + 1.53, vss_line[1] - 0.02)
    whole.cuts("cont", -half - EDGE - 1.4, vss_line[0] + 0.12, half + EDGE + 1.4, vss_line[1] - 0.12)
    whole.box("m1", -half - EDGE - 1.5, vss_line[0], half + EDGE + 1.5, vss_line[1])
    for index, level in enumerate(lines):
        whole.box("m3", -half, level - 0.2, half, level + 0.2)
        if index < 6:
            sheet.label("m3", f"trim{index}", -half + 0.4, level)

    def stub(side, u1, u2, start, level, metal="m3"):
        side.box("m2", u1, start, u2, level + 0.2)
        side.via(*sorted(("m2", metal), key=METALS.index), u1, level - 0.2, u2, level + 0.2)

    # select_b = not trim5, on the axis
    pmos = Mos(whole, "pmos", 1.0, 1, -0.405, base + 1.6)
    nmos = Mos(whole, "nmos", 0.5, 1, -0.405, base + 3.6)
    whole.box("m1", -0.335, base + 0.5, -0.175, pmos.y0)
    whole.box("m1", 0.175, pmos.y1, 0.335, nmos.y0)
    whole.box("poly", -0.065, pmos.y1 + 0.1, 0.065, nmos.y0 - 0.1)
    bar = nmos.gate_bar(top=True, reach_high=0.9)
    whole.via("m1", "m2", 0.65, bar[1] - 0.1, 1.1, bar[3] + 0.1)
    stub(whole, 0.65, 1.1, bar[1] - 0.1, lines[5])
    whole.via("m1", "m2", -0.4, nmos.y0 + 0.05, -0.11, nmos.y1 - 0.05)
    stub(whole, -0.4, -0.11, nmos.y0 + 0.05, (vss_line[0] + vss_line[1]) / 2, "m1")
    whole.via("m1", "m2", 0.11, nmos.y0 + 0.05, 0.4, nmos.y1 - 0.05)
    stub(whole, 0.11, 0.4, nmos.y0 + 0.05, lines[6])

    for sign in (-1, 1):
        side = Side(sheet, sign)
        gate_a, gate_b = (5, 6) if sign < 0 else (6, 5)     # I: pass_p and hold on trim5; Q: on select_b
        centre = (core["pairs"]["pre_p"].u0 + core["pairs"]["pre_n"].u1) / 2
        for p, bit in zip(CELLS, CELL_BITS):
            pmos = Mos(side, "pmos", 1.0, 1, p, base + 1.6)
            bar = pmos.gate_bar(top=False, reach_low=1.705)
            side.via("m1", "m2", p - 1.5, bar[1] - 0.1, p - 1.05, bar[3] + 0.1)
            stub(side, p - 1.5, p - 1.05, bar[1] - 0.1, lines[gate_a])
            for strip in pmos.strips:
                side.box("m1", strip - 0.08, pmos.y1, strip + 0.08, base + 3.6)

            passing = Mos(side, "nmos", 0.5, 1, p, base + 3.6)
            bar = passing.gate_bar(top=True, reach_low=0.955)
            side.via("m1", "m2", p - 0.75, bar[1] - 0.1, p - 0.3, bar[3] + 0.1)
            stub(side, p - 0.75, p - 0.3, bar[1] - 0.1, lines[gate_b])
            side.via("m1", "m2", p + 0.005, passing.y0 + 0.05, p + 0.295, passing.y1 - 0.05)
            stub(side, p + 0.005, p + 0.295, passing.y0 + 0.05, lines[bit])
            side.via("m1", "m2", p + 0.515, passing.y0 + 0.05, p + 0.805, passing.y1 - 0.05)
            jog = jogs[JOG_ORDER.index(bit)]
            stub(side, p + 0.515, p + 0.805, passing.y0 + 0.05, jog)

            hold = Mos(side, "nmos", 0.5, 1, p + 1.3, base + 3.6)
            side.box("m1", p + 1.37, base + 2.95, p + 1.53, hold.y0)
            side.box("m1", p + 0.58, base + 2.95, p + 1.53, base + 3.21)
            bar = hold.gate_bar(top=True, reach_high=0.955)
            side.via("m1", "m2", p + 2.41, bar[1] - 0.1, p + 2.86, bar[3] + 0.1)
            stub(side, p + 2.41, p + 2.86, bar[1] - 0.1, lines[gate_a])
            side.via("m1", "m2", p + 1.815, hold.y0 + 0.05, p + 2.105, hold.y1 - 0.05)
            stub(side, p + 1.815, p + 2.105, hold.y0 + 0.05, (vss_line[0] + vss_line[1]) / 2, "m1")

            # drive line: across on its jog track, then up the bank's outer side
            column = centre + COLUMN[bit]
            side.box("m3", min(p + 0.515, column - 0.15), jog - 0.2, max(p + 0.805, column + 0.15), jog + 0.2)
            side.box("m3", column - 0.15, jog - 0.2, column + 0.15, landing - 0.4)

        # banks, mirrored about the pre-driver's centre line
        bands = bank_bands(landing)
        for outer in (True, False):
            draw_bank_side(side.around(centre, outer), landing, bands, outer)
            arm = side.around(centre, outer)
            # output from the landing down to the pre-driver's load
            load = core["load_y"]
            arm.box("m4", CAP_V + 0.26, load - 0.6, CAP_V + 0.88, landing + 1.46)
            arm.box("m4", 1.2, load - 0.6, CAP_V + 0.88, load)
            arm.via("m2", "m4", 1.2, load - 0.52, 2.2, load - 0.02)
        draw_bank_vss(whole, side.x(centre), bands)
        side.box("m2", centre - 0.3, vss_line[0], centre + 0.3, bands[0] + 1.0)
        side.via("m1", "m2", centre - 0.3, vss_line[0], centre + 0.3, vss_line[1])

        # vss strap from the bottom rail past the outer edge
        side.box("m4", half + EDGE, Y_VSS, half + EDGE + 1.5, vss_line[1])
        side.via("m1", "m4", half + EDGE, vss_line[0] - 0.3, half + EDGE + 1.5, vss_line[1])
        side.via("m1", "m4", half + EDGE, Y_VSS, half + EDGE + 1.5, Y_VSS + RAIL)
    return {"landing": landing, "bands": bank_bands(landing), "lines": lines}


def build():
    sheet = Sheet("qdiv")
    cores = [draw_core(Side(sheet, sign)) for sign in (-1, 1)]
    core = cores[0]
    whole = Side(sheet, 1)
    half = core["width"]

    # supply rails, with the substrate tap under vss
    rail = half + EDGE + 1.5
    whole.box("activ", -rail, Y_VSS + 0.9, rail, Y_VSS + RAIL - 0.9)
    whole.box("psd", -rail - 0.03, Y_VSS + 0.87, rail + 0.03, Y_VSS + RAIL - 0.87)
    whole.cuts("cont", -rail + 0.1, Y_VSS + 1.0, rail - 0.1, Y_VSS + RAIL - 1.0)
    for metal in ("m1", "m2", "m3"):
        whole.box(metal, -rail, Y_VSS, rail, Y_VSS + RAIL)
    whole.via("m1", "m3", -half - EDGE + 0.3, Y_VSS, half + EDGE - 0.3, Y_VSS + RAIL)
    whole.via("m1", "m2", -half, core["vdd_y"], half, core["vdd_y"] + 0.3)
    whole.via("m2", "m3", -half, core["vdd_y"], half, core["vdd_y"] + RAIL)
    draw_crossings(whole, core)
    plates = [draw_coupling(Side(sheet, sign), core) for sign in (-1, 1)]
    draw_mirror(sheet, core)
    core["plate"] = plates[0]
    core.update(draw_trim(sheet, core))

    # port labels
    plate = core["plate"]
    middle = ((plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)
    sheet.label("tm1", "tank_p", -middle[0], middle[1])
    sheet.label("tm1", "tank_n", middle[0], middle[1])
    for sign, names in [(-1, ("i_p", "i_n")), (1, ("q_p", "q_n"))]:
        for key, name in zip(("p", "n"), names):
            u, y = core["outputs"][key]
            sheet.label("m2", name, sign * u, y)
    sheet.label("m4", "ib_qdiv", 0.0, core["clock_y"][0])
    sheet.label("m4", "vb_pre_i", -1.5, core["clock_y"][0])
    sheet.label("m4", "vb_pre_q", 1.5, core["clock_y"][0])
    sheet.label("m3", "vss", 0.0, Y_VSS + RAIL / 2)
    sheet.label("m3", "vdd", 0.0, core["vdd_y"] + RAIL / 2)
    return sheet, core


def main():
    sheet, _ = build()
    sheet.write(OUTPUT)


if __name__ == "__main__":
    main()
