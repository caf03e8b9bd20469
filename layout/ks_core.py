#!/usr/bin/env python3
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# DEVICE SIZES (um), as in the schematic
PAIR_W, PAIR_L, PAIR_NG = 120, 2, 12            # each of XM1A..D and XM2A..D
MIRROR_W, MIRROR_L, MIRROR_NG = 400, 2, 40      # XM4 and XM5
GAIN_W, GAIN_NG, GAIN_COUNT = 400, 40, 4        # XM6A..D, at the mirror's length
TAIL_W, TAIL_L, TAIL_COUNT = 2, 4, 4            # XM3_*, and XM3C_* above them
SINK_COUNT = 8                                  # XM7_*, XM7C_*, tail units
LOOP_W, LOOP_L = 3, 1                           # XMPL
PULLUP_W, PULLUP_L = 1, 0.5                     # XMPU
SWITCH_W, SWITCH_L = 1, 0.5                     # XMPD_N, XMPD_C
RNET_W, RNET_L = 2.4, 46                        # rppd unit of R1, R2 and the end dummies
R2_UNITS = 20
RZ_W, RZ_L = 1, 96                              # XRZ, straight
CC_W, CC_L = 40, 40                             # XCC

# ARRANGEMENT, top row first
PAIR_ROWS = ("ABBA", "BAAB")                    # A is M1 (INN), B is M2 (INP)
MIRROR_ROWS = ("CACCBC", "CBCCAC", "CBCCAC", "CACCBC")  # A is M4, B is M5, C a quarter of an M6
STACK_PAIRS = "STSSTS"                          # two sink (S) or two tail (T) cascode stacks each

# DRAWING CHOICES (um)
SD = 0.38               # gate to gate over a contact column, the PCell's own
ROW_GAP = 1.6           # between two rows of a matched block: a gate bar for each, poly pads 0.28 apart
TRACK = 0.3             # Metal2..Metal5 signal width, below the wide-metal threshold of 0.39
PITCH = 1.0             # trunk pitch
PAD = 0.29              # via landing, 0.05 around a 0.19 cut
STACK_PAD = 0.4         # intermediate landing of a via stack, for the minimum metal area
RES_PITCH = 3.4         # rppd units side by side

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ks_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


def box(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))


def hwire(level, x1, x2, y, width=TRACK):
    box(METAL[level], x1, y - width / 2, x2, y + width / 2)


def vwire(level, x, y1, y2, width=TRACK):
    box(METAL[level], x - width / 2, y1, x + width / 2, y2)


def via(level, x, y, pad=PAD):
    """One cut between Metal(level) and Metal(level + 1), with a landing on both."""
    half = pad / 2
    box(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL[level], x - half, y - half, x + half, y + half)
    box(METAL[level + 1], x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y, PAD if level == low else STACK_PAD)


def pin(net, level, x, y, align=db.HAlign.HAlignCenter):
    """A labelled pin on the Metal3 (or Metal2) wire that runs through (x, y)."""
    number = LAYERS[METAL[level]][0]
    shape = db.DBox(snap(x - 0.15), snap(y), snap(x + 0.15), snap(y + 0.6))
    top.shapes(layer[METAL[level]]).insert(shape)
    top.shapes(layout.layer(number, 2)).insert(shape)
    text = db.DText(net, db.DTrans(snap(x), snap(y + 0.3)))
    text.halign = align
    top.shapes(layout.layer(number, 25)).insert(text)


def tie(pcell, x1, x2, y, height):
    """A ptap1 or ntap1 strip; returns the y of its Metal1 centre."""
    place(pcell, {"w": um(x2 - x1), "l": um(height)}, x1, y)
    return y + height / 2


# MOS ROWS
class Row:
    """Units of one length side by side; neighbours share a contact column where the nets allow."""

    def __init__(self, pcell, x, y, length, finger_w, units):
        self.y, self.top = y, y + finger_w
        self.columns = []   # (x, net)
        self.fingers = []   # (x1, x2, gate net)
        pitch = length + SD
        for index, (ng, drain, source, gate) in enumerate(units):
            if self.columns and self.columns[-1][1] in (drain, source):
                shared, start = self.columns.pop()
                origin = shared - 0.15
            else:
                if self.columns:
                    x = self.columns[-1][0] + 0.15 + 0.6
                origin = x
                start = source
                if ng % 2 and index + 1 < len(units) and source in units[index + 1][1:3]:
                    start = drain
            other = drain if start == source else source
            place(pcell, {"w": um(ng * finger_w), "l": um(length), "ng": ng}, origin, y)
            for k in range(ng + 1):
                self.columns.append((origin + 0.15 + k * pitch, start if k % 2 == 0 else other))
            for k in range(ng):
                x1 = origin + 0.34 + k * pitch
                self.fingers.append((x1, x1 + length, gate))
        self.x1 = self.columns[0][0] - 0.15
        self.x2 = self.columns[-1][0] + 0.15

    def xs(self, net):
        return [x for x, name in self.columns if name == net]

    def column_vias(self, net, y):
        for x in self.xs(net):
            via(1, x, y)
        return self.xs(net)

    def column_to(self, net, y_to):
        """Metal1 from each column of the net out of the diffusion to y_to."""
        for x in self.xs(net):
            y_from = self.top - 0.01 if y_to > self.top else self.y + 0.01
            box("Metal1", x - 0.08, y_from, x + 0.08, y_to)
        return self.xs(net)

    def gate_contacts(self, gates, side):
        """Poly pad and one contact at each finger of the gates; side +1 above, -1 below."""
        edge = self.top if side > 0 else self.y
        centres = []
        for x1, x2, gate in self.fingers:
            if gate in gates:
                xc = (x1 + x2) / 2
                box("GatPoly", x1, edge, x2, edge + side * 0.66)
                box("Cont", xc - 0.08, edge + side * 0.40, xc + 0.08, edge + side * 0.56)
                centres.append(xc)
        return centres

    def gate_taps(self, gates, side, y_via):
        """Contacts with a Metal1 pad each, carried to a Via1 at y_via."""
        edge = self.top if side > 0 else self.y
        xs = self.gate_contacts(gates, side)
        for xc in xs:
            box("Metal1", xc - 0.3, edge + side * 0.35, xc + 0.3, y_via + side * 0.2)
            via(1, xc, y_via)
        return xs


def matched_block(pcell, x, y, length, finger_w, patterns, devices, gate_nets, tie_channels=(), tie_height=1.0):
    """Rows of units (top row first) with gate bars between them.

    The channel above the top row carries gate_nets[0], the next gate_nets[1], and so on
    alternately, so the two rows either side of a channel share its net, each with its own bar.
    A channel listed in tie_channels gets room for a tie strip between the bars.
    Returns the rows (top first), the bars as (net, y centre, y1, y2) and the tie strips' y.
    """
    rows = []
    for index, pattern in enumerate(reversed(patterns)):
        rows.insert(0, Row(pcell, x, y, length, finger_w, [devices[letter] for letter in pattern]))
        channel = len(patterns) - 1 - index
        y += finger_w + (2.6 + tie_height if channel in tie_channels else ROW_GAP)
    bars, ties = [], []
    for channel in range(len(rows) + 1):
        net = gate_nets[channel % 2]
        above = rows[channel - 1] if channel > 0 else None
        below = rows[channel] if channel < len(rows) else None
        if above:
            above.gate_contacts([net], -1)
        if below:
            below.gate_contacts([net], 1)
        spans = []
        if below:
            spans.append((below.top + 0.35, below.top + 0.61))
        if above:
            spans.append((above.y - 0.61, above.y - 0.35))
        if above and below and channel in tie_channels:
            ties.append(below.top + 1.3)
        bars += [(net, (y1 + y2) / 2, y1, y2) for y1, y2 in spans]
    return rows, bars, ties


def build():
    pair_fw = PAIR_W / PAIR_NG
    mirror_fw = MIRROR_W / MIRROR_NG
    assert GAIN_W / GAIN_NG == mirror_fw, "M6 fingers must equal the mirror's to share its rows"
    letters = "".join(MIRROR_ROWS)
    mirror_ng = MIRROR_NG // letters.count("A")
    assert MIRROR_NG == mirror_ng * letters.count("B")
    assert GAIN_NG * GAIN_COUNT == mirror_ng * letters.count("C")
    pair_ng = PAIR_NG
    assert "".join(PAIR_ROWS).count("A") == 4 and "".join(PAIR_ROWS).count("B") == 4
    assert STACK_PAIRS.count("T") * 2 == TAIL_COUNT and STACK_PAIRS.count("S") * 2 == SINK_COUNT

    # WIDTHS
    mirror_width = len(MIRROR_ROWS[0]) * mirror_ng * (MIRROR_L + SD) + 0.3
    pair_core = len(PAIR_ROWS[0]) * pair_ng * (PAIR_L + SD) + 0.3
    dummy_width = PAIR_L + SD + 0.3
    pair_width = pair_core + 2 * (dummy_width + 1.0)
    tail_width = 2 * len(STACK_PAIRS) * 2 * (TAIL_L + SD) + 0.3
    res_count = R2_UNITS + 3
    res_width = res_count * RES_PITCH + 3.0 + CC_W + 0.6
    width = max(mirror_width, pair_width, tail_width + 8.0, res_width)
    # Metal3 trunks either side, each landed from Metal1 or Metal2 where a net joins it
    trunk = {net: -2.0 - PITCH * k for k, net in enumerate(("VSS", "TAIL", "E", "X", "RSN"))}
    trunk.update({net: width + 2.0 + PITCH * k
                  for k, net in enumerate(("VRAIL", "VBN", "VBC", "PD", "PDB", "AMP", "GATE"))})
    reach = {net: [] for net in trunk}
    bottom = -3.0

    def land(net, y, low=2):
        stack(trunk[net], y, low, 3)
        reach[net].append(y)

    # RESISTOR ROW
    # D R2_20..R2_11 R1 R2_10..R2_01 D, so R2_01 (the VOUT end) sits at the right.
    x_res = 2.0
    centre = res_count // 2
    res_x = [x_res + k * RES_PITCH for k in range(res_count)]
    for x in res_x:
        place("rppd", {"w": um(RNET_W), "l": um(RNET_L), "b": 0}, x, 0)
    pad_low, pad_high = -0.28, RNET_L + 0.28

    # Each chain is joined alternately at the bottom and the top, starting from R2_01.
    chain = list(range(res_count - 2, centre, -1)) + list(range(centre - 1, 0, -1))
    for index in range(len(chain) - 1):
        a, b = sorted(chain[index:index + 2])
        if b - a == 1:
            y = pad_low if index % 2 == 0 else pad_high
            box("Metal1", res_x[a] + 1.0, y - 0.15, res_x[b] + RNET_W - 1.0, y + 0.15)
    # R2_10 to R2_11 crosses R1 on Metal2, above the R1 landing.
    jump_y = pad_high + 1.0
    for k in (centre - 1, centre + 1):
        x = res_x[k] + RNET_W / 2
        box("Metal1", x - 0.15, pad_high, x + 0.15, jump_y + 0.145)
        via(1, x, jump_y)
    hwire(2, res_x[centre - 1] + RNET_W / 2, res_x[centre + 1] + RNET_W / 2, jump_y)

    # VSS rail under the row, to both dummies and the R2_20 end
    rail_y = -1.3
    box("Metal1", trunk["VSS"], rail_y - 0.15, res_x[-1] + RNET_W + 1.0, rail_y + 0.15)
    land("VSS", rail_y, 1)
    for k in (0, res_count - 1):
        side = res_x[k] - 0.7 if k == 0 else res_x[k] + RNET_W + 0.4
        box("Metal1", side, rail_y, side + 0.3, pad_high + 0.15)
        for y in (pad_low, pad_high):
            box("Metal1", min(side, res_x[k]), y - 0.15, max(side + 0.3, res_x[k] + RNET_W), y + 0.15)
    box("Metal1", res_x[0], pad_high - 0.15, res_x[1] + RNET_W - 1.0, pad_high + 0.15)

    # R1: RSP pin below, SUM up on Metal3; VOUT up from R2_01
    x_sum = res_x[centre] + RNET_W / 2
    via(1, x_sum, pad_low)
    vwire(2, x_sum, bottom, pad_low)
    pin("RSP", 2, x_sum, bottom)
    stack(x_sum, pad_high, 1, 3)
    x_vout = res_x[-2] + RNET_W / 2
    stack(x_vout, pad_high, 1, 3)

    # MILLER CAPACITOR, bottom plate (AMP) on Metal5 to the AMP trunk
    x_cc = res_x[-1] + RNET_W + 3.0
    place("cmim", {"w": um(CC_W), "l": um(CC_L)}, x_cc, 0)
    box("Metal5", x_cc + CC_W, CC_L / 2 - 0.5, trunk["AMP"] + 0.15, CC_L / 2 + 0.5)
    stack(trunk["AMP"], CC_L / 2, 3, 5)
    reach["AMP"].append(CC_L / 2)

    # ZERO RESISTOR
    # Turned to lie along x: the body spans y_rz..y_rz + RZ_W, the CZ pad x_rz + 0.13..0.43,
    # the X pad x_rz - RZ_L - 0.43..-0.13.
    y_rz = max(RNET_L + 0.43, CC_L + 0.6) + 3.0
    x_rz = x_cc + CC_W / 2
    place("rppd", {"w": um(RZ_W), "l": um(RZ_L), "b": 0}, x_rz, y_rz, rotation=1)
    y_rz_mid = y_rz + RZ_W / 2
    x_rz_x = x_rz - RZ_L - 0.28
    via(1, x_rz_x, y_rz_mid)
    hwire(2, trunk["X"], x_rz_x, y_rz_mid)
    land("X", y_rz_mid)
    x_cz = x_rz + 2.0
    box("Metal1", x_rz + 0.13, y_rz_mid - 0.15, x_cz, y_rz_mid + 0.15)
    place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}, x_cz, y_rz_mid)
    box("TopMetal1", x_cz - 0.82, CC_L - 3.0, x_cz + 0.82, y_rz_mid)

    # LOOP DEVICE AND PULL-UP, one well
    y_w = y_rz + RZ_W + 4.0
    loop = Row("pmosHV", x_sum + 12.0, y_w, LOOP_L, LOOP_W, [(1, "VOUT", "SUM", "GATE")])
    pullup = Row("pmosHV", x_vout + 4.0, y_w, PULLUP_L, PULLUP_W, [(1, "AMP", "VRAIL", "PDB")])
    for row, net, y in ((loop, "GATE", y_w - 0.9), (pullup, "PDB", y_w - 1.7)):
        xs = row.gate_taps([net], -1, y)
        hwire(2, xs[0], trunk[net], y)
        land(net, y)
    tracks = {"SUM": y_w + LOOP_W + 0.8, "VOUT": y_w + LOOP_W + 1.6, "AMP": y_w + LOOP_W + 2.4}
    for row, net, x_to in ((loop, "SUM", x_sum), (loop, "VOUT", x_vout), (pullup, "AMP", trunk["AMP"])):
        row.column_to(net, tracks[net] + 0.145)
        hwire(2, row.column_vias(net, tracks[net])[0], x_to, tracks[net])
        via(2, x_to, tracks[net])
    vwire(3, x_vout, pad_high, tracks["VOUT"])
    pin("VOUT", 3, x_vout, pad_high + 1.0)
    y_ntap = y_w + LOOP_W + 3.2
    pullup.column_to("VRAIL", y_ntap + 0.5)
    ntap_y = tie("ntap1", loop.x1 - 0.5, pullup.x2 + 0.5, y_ntap, 1.0)
    box("Metal1", pullup.x2, ntap_y - 0.15, pullup.x2 + 1.2, ntap_y + 0.15)
    via(1, pullup.x2 + 1.0, ntap_y)
    hwire(2, pullup.x2 + 1.0, trunk["VRAIL"], ntap_y)
    land("VRAIL", ntap_y)
    box("NWell", loop.x1 - 1.5, y_w - 2.0, pullup.x2 + 1.5, y_ntap + 2.0)
    box("ThickGateOx", loop.x1 - 1.5, y_w - 2.0, pullup.x2 + 1.5, y_ntap + 2.0)

    # POWER-DOWN SWITCHES
    y_sw = y_ntap + 2.0 + 4.2
    x_sw = width - 20.0
    switches = [Row("nmosHV", x_sw + 4.0 * k, y_sw, SWITCH_L, SWITCH_W, [(1, net, "VSS", "PD")])
                for k, net in enumerate(("VBN", "VBC"))]
    pd_y = y_sw - 0.9
    for switch in switches:
        switch.gate_taps(["PD"], -1, pd_y)
    hwire(2, switches[0].fingers[0][0], trunk["PD"], pd_y)
    land("PD", pd_y)
    for k, (switch, net) in enumerate(zip(switches, ("VBN", "VBC"))):
        y = y_sw + SWITCH_W + 0.8 * (k + 1)
        switch.column_to(net, y + 0.145)
        hwire(2, switch.column_vias(net, y)[0], trunk[net], y)
        land(net, y)
    y_tap = y_sw + SWITCH_W + 2.4
    for switch in switches:
        switch.column_to("VSS", y_tap + 0.3)
    y_oxide = y_sw - 2.0

    # TAIL AND SINK
    # One diffusion. Two stacks (lower unit, cascode, cascode, lower unit) share their output,
    # and the pairs are ordered about the row's centre, so sink and tail share a centroid.
    units = []
    for kind in STACK_PAIRS:
        mid, out = ("SS", "AMP") if kind == "S" else ("TS", "TAIL")
        units += [(1, mid, "VSS", "VBN"), (1, out, mid, "VBC"), (1, out, mid, "VBC"), (1, mid, "VSS", "VBN")]
    y_tail = y_tap + 0.78 + 2.3
    tail = Row("nmosHV", (width - tail_width) / 2, y_tail, TAIL_L, TAIL_W, units)
    tap_y = tie("ptap1", 0.0, width, y_tap, 0.78)
    via(1, 0.5, tap_y)
    hwire(2, trunk["VSS"], 0.5, tap_y)
    land("VSS", tap_y)
    tail.column_to("VSS", tap_y)
    y = tail.y - 0.8
    xs = tail.gate_taps(["VBN"], -1, y)
    hwire(2, xs[0], trunk["VBN"], y)
    land("VBN", y)
    y = tail.y - 1.6
    tail.column_to("SS", y - 0.145)
    xs = tail.column_vias("SS", y)
    hwire(2, xs[0], xs[-1], y)
    y = tail.top + 0.8
    xs = tail.gate_taps(["VBC"], 1, y)
    hwire(2, xs[0], trunk["VBC"], y)
    land("VBC", y)
    for net, offset in (("TS", 1.6), ("TAIL", 2.4), ("AMP", 3.2)):
        y = tail.top + offset
        tail.column_to(net, y + 0.145)
        xs = tail.column_vias(net, y)
        if net == "TS":
            hwire(2, xs[0], xs[-1], y)
        elif net == "TAIL":
            hwire(2, trunk["TAIL"], xs[-1], y)
            land("TAIL", y)
        else:
            hwire(2, xs[0], trunk["AMP"], y)
            land("AMP", y)
    y_next = tail.top + 4.6

    # INPUT PAIR
    # ABBA over BAAB with a dummy at each row end; A gates on the outer bars (INN), B on the shared one (INP).
    x_pair = (width - pair_width) / 2
    y_ptap_low = y_next
    devices = {"A": (pair_ng, "E", "TAIL", "INN"), "B": (pair_ng, "X", "TAIL", "INP")}
    rows, bars, _ = matched_block("nmosHV", x_pair + dummy_width + 1.0, y_ptap_low + 0.78 + 1.3,
                                  PAIR_L, pair_fw, PAIR_ROWS, devices, ("INN", "INP"))
    assert rows[0].x1 < x_sum < rows[0].x2, "SUM lands on the INN bars from R1 straight below"
    y_ptap_high = rows[0].top + 1.3
    ties = []
    for y in (y_ptap_low, y_ptap_high):
        ties.append(tie("ptap1", x_pair, x_pair + pair_width, y, 0.78))
        via(1, x_pair + 0.5, ties[-1])
        hwire(2, trunk["VSS"], x_pair + 0.5, ties[-1])
        land("VSS", ties[-1])
    # Dummies: gate, drain and source to the nearer tie
    for row, side, y_tie in ((rows[0], 1, ties[1]), (rows[-1], -1, ties[0])):
        for x in (x_pair, row.x2 + 1.0):
            dummy = Row("nmosHV", x, row.y, PAIR_L, pair_fw, [(1, "VSS", "VSS", "VSS")])
            xc = dummy.gate_contacts(["VSS"], side)[0]
            dummy.column_to("VSS", y_tie)
            edge = dummy.top if side > 0 else dummy.y
            box("Metal1", xc - 0.3, edge + side * 0.35, xc + 0.3, y_tie)
    for net, y, y1, y2 in bars:
        box("Metal1", trunk["RSN"] - 0.15 if net == "INP" else rows[0].x1, y1, rows[0].x2, y2)
        if net == "INP":
            land("RSN", y, 1)
        else:
            stack(x_sum, y, 1, 3)
    vwire(3, x_sum, pad_high, max(y for net, y, _, _ in bars if net == "INN"))
    for row in rows:
        for net, share in (("E", 0.15), ("TAIL", 0.5), ("X", 0.85)):
            y = row.y + share * pair_fw
            xs = row.column_vias(net, y)
            hwire(2, trunk[net], xs[-1], y)
            land(net, y)
    y_next = y_ptap_high + 0.78 + 2.0

    # MIRROR AND GAIN STAGE
    # Units of equal fingers in one well, E gates (M4, M5) and X gates (M6) on alternate bars.
    y_well = y_next
    y_ntap_low = y_well + 1.0
    devices = {"A": (mirror_ng, "E", "VRAIL", "E"), "B": (mirror_ng, "X", "VRAIL", "E"),
               "C": (mirror_ng, "AMP", "VRAIL", "X")}
    x_mirror = (width - mirror_width) / 2
    # A tie strip between the middle rows keeps every P+ area within 20 um of one (LU.a).
    rows, bars, ties = matched_block("pmosHV", x_mirror, y_ntap_low + 1.0 + 1.3, MIRROR_L, mirror_fw,
                                     MIRROR_ROWS, devices, ("E", "X"), tie_channels=(len(MIRROR_ROWS) // 2,))
    y_ntap_high = rows[0].top + 1.3
    for y in [y_ntap_low, y_ntap_high] + ties:
        tap_y = tie("ntap1", x_mirror + 0.5, x_mirror + mirror_width - 0.5, y, 1.0)
        x = x_mirror + mirror_width - 1.0
        via(1, x, tap_y)
        hwire(2, x, trunk["VRAIL"], tap_y)
        land("VRAIL", tap_y)
    for net, y, y1, y2 in bars:
        box("Metal1", trunk[net] - 0.15, y1, rows[0].x2, y2)
        land(net, y, 1)
    for row in rows:
        for net, share in (("VRAIL", 0.125), ("E", 0.375), ("X", 0.625), ("AMP", 0.875)):
            y = row.y + share * mirror_fw
            xs = row.column_vias(net, y)
            hwire(2, min(xs[0], trunk[net]), max(xs[-1], trunk[net]), y)
            land(net, y)
    y_top = y_ntap_high + 2.0
    box("NWell", x_mirror - 1.0, y_well, x_mirror + mirror_width + 1.0, y_top)
    box("ThickGateOx", -1.0, y_oxide, width + 1.0, y_top)

    # TRUNKS AND PINS
    # Each pin at its own height so the labels stay apart; AMP and GATE side by side at the
    # same height, because the level above joins them.
    pins = {"VSS": 0.0, "RSN": 2.4, "VRAIL": 0.0, "VBN": 2.4, "VBC": 4.8, "PD": 7.2, "PDB": 9.6,
            "AMP": 12.0, "GATE": 12.0}
    for net, x in trunk.items():
        ends = reach[net] + ([bottom] if net in pins else [])
        vwire(3, x, min(ends) - 0.15, max(ends) + 0.15)
        if net in pins:
            align = {"AMP": db.HAlign.HAlignRight, "GATE": db.HAlign.HAlignLeft}.get(net, db.HAlign.HAlignCenter)
            pin(net, 3, x, bottom + pins[net], align)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ks_core.gds"
    build()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    bbox = top.dbbox()
    print(f"{path}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main()
