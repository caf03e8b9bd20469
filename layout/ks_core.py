#!/usr/bin/env python3
import math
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
PULLUP_W, PULLUP_L = 1, 0.5                     # XMPU, and the trim's XMPU and XMST
HOLD_W, HOLD_L = 2, 0.5                         # XMXE
SECTION_W, SECTION_L = 2, 0.5                   # XMCS
CLAMP_W, CLAMP_L = 1, 0.5                       # XMCH
REPLICA_W, REPLICA_NG = 200, 20                 # XMHD, at the mirror's length; XMHK is a tail unit
RELEASE_W, RELEASE_L, RELEASE_NG = 150, 1, 15   # XMRD
RELEASE_SINK_W = 16                             # XMRK, at the tail's length
RELEASE_SWITCH_W = 10                           # XMRS, at the pull-up's length
STOP_W, STOP_L = 2, 0.5                         # XMRT
KEEPER_W, KEEPER_L = 0.3, 20                    # XMRL
BUFFER_W, BUFFER_L = 0.3, 4                     # XMBN, and XMBP at the pull-up's size
SWITCH_W, SWITCH_L = 1, 0.5                     # XMPD_N, XMPD_C, and the trim's XMPD
SELECT_W, SELECT_L = 4, 0.5                     # XMFA, XMFB, XMSA, XMSB
NOR_PW, NOR_NW, NOR_L = 1, 0.5, 0.45            # XMGA1..2 and XMGB1..2, XMGA3..4 and XMGB3..4
RNET_W, RNET_L = 2.4, 46                        # rppd unit of R1A, R1B, R2 and the dummies
R1B_UNITS, R2_UNITS = 5, 20
RZ_W, RZ_L = 1, 96                              # XRZ, straight
CC_WS, CC_L = (25, 35), 20                      # XCCA and XCCB
UNIT_W, UNIT_L = 1, 4                           # a finger of XU0..XU6, XUZ and XMD
DIODE_NG, TRIM_BITS = 128, 7                    # fingers of XMD, bits of XU0..XU6
STEER_W, STEER_L = 1, 0.5                       # XSE*, XSX*, XSZ
INVERTER_W, INVERTER_L = 0.5, 0.45              # XIP*, XIN*
STACK_W, STACK_L = 10, 2                        # XMA, XMB
FOLLOWER_W, FOLLOWER_L = 1, 4                   # XMF
SOURCE_W, SOURCE_L = 0.5, 4                     # XMS
RHIGH_W, RHIGH_L, RHIGH_COUNT = 0.5, 25, 24     # XR01..XR24
RETURN_W, RETURN_L, RETURN_NG = 184, 2, 8       # XMK

# ARRANGEMENT
# Resistor row from position -15 to +15: A is R1A, B a unit of R1B, 2 a unit of R2, D a dummy.
RES_ROW = "D" + "2" * 10 + "BDBBADDBB" + "2" * 10 + "D"
PAIR_ROWS = ("ABBA", "BAAB")                    # A is M1 (INN), B is M2 (INP)
MIRROR_ROWS = ("CACCBC", "CBCCAC", "CBCCAC", "CACCBC")  # A is M4, B is M5, C a quarter of an M6
STACK_PAIRS = "STSSTS"                          # two sink (S) or two tail (T) cascode stacks each
# Trim array, top row first. Each letter is two fingers around one drain: D of XMD, 1 to 6 of that
# bit's units, Z the units of bit 0 and XUZ. A row and the row that mirrors it about the centre
# are reversed, so every bit from 2 up shares the array's centroid.
TRIM_ROWS = ("D6D5D6D4DD6D5D6D", "6D5D6D3DD4D6D5D6", "D6D56D4D3D65D6DD", "D6D56D412D65D6DD",
             "DD6D56D2Z4D65D6D", "DD6D56D3D4D65D6D", "6D5D6D4DD3D6D5D6", "D6D5D6DD4D6D5D6D")

# DRAWING CHOICES (um)
SD = 0.38               # gate to gate over a contact column, the PCell's own
ROW_GAP = 1.6           # between two rows of a matched block: a gate bar for each, poly pads 0.28 apart
TRACK = 0.3             # Metal2..Metal5 signal width, below the wide-metal threshold of 0.39
PITCH = 1.0             # trunk pitch
PAD = 0.29              # via landing, 0.05 around a 0.19 cut
STACK_PAD = 0.4         # intermediate landing of a via stack, for the minimum metal area
RES_PITCH = 3.25        # rppd units side by side, SalBlock 0.45 apart
BUS_W = 2.4             # RSP and SB buses, Metal1 and Metal2
BUS_GAP = 0.25          # bus to a unit contact of another net, above the wide-line space of 0.22
FORCE_W = 0.6           # SA and SB force wires
BAND_PITCH = 0.6        # Metal2 tracks of the range-select band
TIE_GAP = 0.9           # trim row to its tie strip, room for a dummy's gate contact
RHIGH_PITCH = 1.35      # rhigh segments side by side, SalBlock 0.45 apart

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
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
    cell = pcell if isinstance(pcell, db.Cell) else layout.create_cell(pcell, "SG13_dev", params)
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


def cut_row(x1, x2, y, low, high, height=0.3):
    """As many cuts as fit along x1..x2 at every level from Metal(low) to Metal(high)."""
    count = int((x2 - x1 - 0.29) / 0.41 + 1e-6) + 1
    first = (x1 + x2) / 2 - (count - 1) * 0.41 / 2
    for level in range(low, high):
        for k in range(count):
            x = first + k * 0.41
            box(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            box(METAL[metal], x1, y - height / 2, x2, y + height / 2)


def via_array(level, x1, y1, x2, y2):
    """Cuts between Metal(level) and Metal(level + 1) over a box both already cover, 0.05 inside it.

    Columns are 0.48 apart and rows 0.41, so arrays above 3 by 3 keep V1.b1 in one direction.
    """
    columns = int((x2 - x1 - 0.29) / 0.48 + 1e-6) + 1
    rows = int((y2 - y1 - 0.29) / 0.41 + 1e-6) + 1
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.48 / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.41 / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * 0.48, y0 + j * 0.41
            box(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def text(net, level, x, y, align=db.HAlign.HAlignCenter):
    label = db.DText(net, db.DTrans(snap(x), snap(y)))
    label.halign = align
    top.shapes(layout.layer(LAYERS[METAL[level]][0], 25)).insert(label)


def pin(net, level, x, y, align=db.HAlign.HAlignCenter):
    """A labelled pin on the Metal3 (or Metal2) wire that runs through (x, y)."""
    pin_box(net, level, x - 0.15, y, x + 0.15, y + 0.6, align)


def pin_box(net, level, x1, y1, x2, y2, align=db.HAlign.HAlignCenter):
    shape = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    top.shapes(layer[METAL[level]]).insert(shape)
    top.shapes(layout.layer(LAYERS[METAL[level]][0], 2)).insert(shape)
    text(net, level, (x1 + x2) / 2, (y1 + y2) / 2, align)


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

    def column_tap(self, net, y):
        """Metal1 up from each column of the net to a Via1 at y."""
        self.column_to(net, y + 0.145)
        return self.column_vias(net, y)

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

    def gate_strap(self, gate, side):
        """A poly bar along one edge joining the gate's fingers, contacted on every column of the same net."""
        edge = self.top if side > 0 else self.y
        xs = [x for x1, x2, net in self.fingers if net == gate for x in (x1, x2)]
        box("GatPoly", min(xs), edge + side * 0.10, max(xs), edge + side * 0.45)
        for x in self.xs(gate):
            if min(xs) < x < max(xs):
                box("Cont", x - 0.08, edge + side * 0.20, x + 0.08, edge + side * 0.36)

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
    res_count = len(RES_ROW)
    centre = res_count // 2
    assert RES_ROW[centre] == "A" and RES_ROW.count("A") == 1
    assert RES_ROW.count("B") == R1B_UNITS and RES_ROW.count("2") == R2_UNITS
    trim_letters = "".join(TRIM_ROWS)
    assert 2 * trim_letters.count("D") == DIODE_NG and trim_letters.count("Z") == 1
    assert all(2 * trim_letters.count(str(bit)) == 2 ** bit for bit in range(1, TRIM_BITS))
    assert len(TRIM_ROWS) % 2 == 0 and RHIGH_COUNT % 2 == 0

    # WIDTHS
    mirror_width = len(MIRROR_ROWS[0]) * mirror_ng * (MIRROR_L + SD) + 0.3
    pair_core = len(PAIR_ROWS[0]) * pair_ng * (PAIR_L + SD) + 0.3
    dummy_width = PAIR_L + SD + 0.3
    pair_width = pair_core + 2 * (dummy_width + 1.0)
    tail_width = 2 * len(STACK_PAIRS) * 2 * (TAIL_L + SD) + 0.3
    x_res = 2.0
    x_cc = x_res + (res_count - 1) * RES_PITCH + RNET_W + 1.2
    # The PCell's top plate margin varies with its size, so the gap between the two sections
    # is taken from it: 0.6 to the other MIM (MIM.b, MIM.e) and 1.7 between the plates (TM1.b).
    caps = [layout.create_cell("cmim", "SG13_dev", {"w": um(w), "l": um(CC_L)}) for w in CC_WS]
    cap_plates = [cap.dbbox_per_layer(layer["TopMetal1"]) for cap in caps]
    cap_gap = max(max(0.65, 0.65 - plate.bottom, 0.65 - (CC_L - plate.top), 1.7 - CC_L + plate.height())
                  for plate in cap_plates)
    cap_gap = math.ceil(cap_gap / 0.05 - 1e-6) * 0.05
    cap_top = max(CC_WS)
    # A break in the diffusion after bit 0 adds 0.9 to its row
    trim_width = max((2 + 2 * len(row)) * (UNIT_L + SD) + 0.3 + 0.9 * row.count("Z") for row in TRIM_ROWS)
    width = max(mirror_width, pair_width, tail_width + 8.0, x_cc + 2 * CC_L + cap_gap + 0.6, trim_width + 1.0)
    # Metal3 trunks either side, each landed from Metal1, Metal2 or Metal4 where a net joins it
    trunk = {net: -2.0 - PITCH * k for k, net in enumerate(("VSS", "TAIL", "E", "X", "RSN"))}
    trunk.update({net: width + 1.5 + PITCH * k for k, net in enumerate(
        ("VRAIL", "VBN", "VBC", "PD", "RUN", "RNG", "RNGB", "AMP", "GATE", "HOLD"))})
    trunk["REL"] = trunk["HOLD"]    # one column: HOLD runs below the diode row, REL above it
    reach = {net: [] for net in trunk}

    def land(net, y, low=2):
        stack(trunk[net], y, low, 3)
        reach[net].append(y)

    def land_above(net, y):
        via(3, trunk[net], y, STACK_PAD)
        reach[net].append(y)

    # RESISTOR ROW
    res_x = [x_res + k * RES_PITCH for k in range(res_count)]
    mid = [x + RNET_W / 2 for x in res_x]
    for x in res_x:
        place("rppd", {"w": um(RNET_W), "l": um(RNET_L), "b": 0}, x, 0)
    pad_low, pad_high = -0.28, RNET_L + 0.28

    # R2 from R2_01 (right group, outer end) to R2_20, joined alternately at the top and the
    # bottom, so that VOUT, the crossing from R2_10 to R2_11 and the VSS end are all at the bottom.
    chain = [k for k in reversed(range(res_count)) if RES_ROW[k] == "2"]
    for index in range(len(chain) - 1):
        a, b = sorted(chain[index:index + 2])
        y = pad_high if index % 2 == 0 else pad_low
        if b - a == 1:
            box("Metal1", res_x[a] + 1.0, y - 0.15, res_x[b] + RNET_W - 1.0, y + 0.15)
        else:
            # Over the centre group on Metal4, clear of the R1 wiring below it
            assert y == pad_low
            for k in (a, b):
                cut_row(res_x[k] + 0.02, res_x[k] + RNET_W - 0.02, pad_low, 1, 4)
            hwire(4, mid[a], mid[b], pad_low)
    assert len(chain) % 2 == 0, "R2_20 must end at the bottom, beside its dummy"
    assert RES_ROW[chain[-1] - 1] == "D"
    box("Metal1", res_x[chain[-1] - 1] + 1.0, pad_low - 0.15, res_x[chain[-1]] + RNET_W - 1.0, pad_low + 0.15)

    # R1 buses: RSP over the top contacts, SB under the bottom contacts of R1B
    # Metal1 runs on from each contact into its bus, and Metal2 doubles it with a row of cuts on
    # every contact and an array over the bus. The SA wires leave R1A's contact on Metal1 through
    # a break in the SB bus's Metal1, under its Metal2.
    r1 = [k for k, kind in enumerate(RES_ROW) if kind in "AB"]
    r1b = [k for k, kind in enumerate(RES_ROW) if kind == "B"]
    x_c = mid[centre]
    rsp_low, rsp_high = RNET_L + 0.43 + BUS_GAP, RNET_L + 0.43 + BUS_GAP + BUS_W
    sb_high, sb_low = -0.43 - BUS_GAP, -0.43 - BUS_GAP - BUS_W
    x_rsp = res_x[r1[0]] + 0.02, res_x[r1[-1]] + RNET_W - 0.02
    x_sb = res_x[r1b[0]] + 0.02, res_x[r1b[-1]] + RNET_W - 0.02
    for metal in ("Metal1", "Metal2"):
        box(metal, x_rsp[0], rsp_low, x_rsp[1], rsp_high)
    via_array(1, x_rsp[0], rsp_low, x_rsp[1], rsp_high)
    x_sa_sense, x_sa_force = x_c - 0.45, x_c + 0.45    # the switch columns straight below
    box("Metal2", x_sb[0], sb_low, x_sb[1], sb_high)
    for x1, x2 in ((x_sb[0], x_sa_sense - TRACK / 2 - BUS_GAP), (x_sa_force + FORCE_W / 2 + BUS_GAP, x_sb[1])):
        box("Metal1", x1, sb_low, x2, sb_high)
        via_array(1, x1, sb_low, x2, sb_high)
    for ks, pad, y1, y2 in ((r1, pad_high, RNET_L + 0.13, rsp_low), (r1b, pad_low, sb_high, -0.13)):
        for k in ks:
            for metal in ("Metal1", "Metal2"):
                box(metal, res_x[k] + 0.02, y1, res_x[k] + RNET_W - 0.02, y2)
            cut_row(res_x[k] + 0.02, res_x[k] + RNET_W - 0.02, pad, 1, 2)
    assert abs((res_x[r1b[0]] + res_x[r1b[-1]] + RNET_W) / 2 - x_c) < 1e-6, "SB tap at the bus centre"
    assert sum(k - centre for k in r1b) == 0, "R1B must share R1A's centroid"
    pin_box("RSP", 2, x_c - 1.0, rsp_low, x_c + 1.0, rsp_high)

    # Dummies: strapped end to end over the body, tied to the tail's tie strip at the top
    dummies = [k for k, kind in enumerate(RES_ROW) if kind == "D"]
    for k in dummies:
        box("Metal1", mid[k] - 0.3, pad_low, mid[k] + 0.3, pad_high)

    # MILLER CAPACITORS
    # Turned a quarter, side by side under one Metal5 plate (AMP): XCCA (CZ) left, XCCB (CB) right.
    cap_x = [x_cc, x_cc + CC_L + cap_gap]
    plates = []   # (x1, x2, y1, y2) of each top plate
    for x, cap, plate in zip(cap_x, caps, cap_plates):
        place(cap, None, x + CC_L, 0, rotation=1)
        plates.append((x + CC_L - plate.top, x + CC_L - plate.bottom, plate.left, plate.right))
    box("Metal5", cap_x[0] + CC_L, -0.6, cap_x[1], min(CC_WS) + 0.6)
    x_amp = cap_x[1] + CC_L
    y_amp = CC_WS[1] / 2
    box("Metal5", x_amp, y_amp - 0.5, trunk["AMP"] + 0.15, y_amp + 0.5)
    stack(trunk["AMP"], y_amp, 3, 5)
    reach["AMP"].append(y_amp)

    # ZERO RESISTOR
    # Turned to lie along x under the RSP bus: the body spans y_rz..y_rz + RZ_W, the CZ pad
    # x_rz + 0.13..0.43, the X pad x_rz - RZ_L - 0.43..-0.13.
    y_rz = RNET_L + 0.61 + 0.8
    x_rz = x_cc
    place("rppd", {"w": um(RZ_W), "l": um(RZ_L), "b": 0}, x_rz, y_rz, rotation=1)
    y_rz_mid = y_rz + RZ_W / 2
    x_rz_x = x_rz - RZ_L - 0.28
    assert x_rz_x > mid[0] + 1.0
    via(1, x_rz_x, y_rz_mid)
    hwire(2, trunk["X"], x_rz_x, y_rz_mid)
    land("X", y_rz_mid)
    x_cz = max(x_rz + 2.0, plates[0][0] + 0.92)
    assert cap_top + 0.6 + 0.6 <= y_rz_mid - 0.82, "the capacitors must stay under the CZ via stack"
    box("Metal1", x_rz + 0.13, y_rz_mid - 0.15, x_cz, y_rz_mid + 0.15)
    place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}, x_cz, y_rz_mid)
    box("TopMetal1", x_cz - 0.82, plates[0][3] - 2.0, x_cz + 0.82, y_rz_mid)

    # RANGE SELECT AND LOOP DEVICE, in a band under the row
    # Every device's top edge is at y_band. Drains and sources go up to the tracks and tie
    # strips between the band and the SB bus, gates go down to the tracks below the band.
    y_band = sb_low - 2.9
    low, high = y_band + 0.35, y_band + 0.95
    y_tie = y_band + 1.55
    pitch_select = SELECT_L + SD
    select = Row("pmosHV", x_c - 0.6 - 2 * pitch_select, y_band - SELECT_W, SELECT_L, SELECT_W,
                 [(1, "SENSE", "SB_sense", "gb"), (1, "SENSE", "SA_sense", "ga"),
                  (1, "SUM", "SA_force", "ga"), (1, "SUM", "SB_force", "gb")])
    assert abs(select.xs("SA_sense")[0] - x_sa_sense) < 1e-6 and abs(select.xs("SA_force")[0] - x_sa_force) < 1e-6
    # One implant across the break between the sense and the force pair (pSD.b)
    box("pSD", x_sa_sense + 0.15, select.y - 0.4, x_sa_force - 0.15, select.top + 0.4)
    loop = Row("pmosHV", select.x2 + 1.5, y_band - LOOP_W, LOOP_L, LOOP_W, [(1, "VOUT", "SUM", "GATE")])
    hold_width = HOLD_L + SD + 0.3
    hold = Row("pmosHV", select.x1 - 1.0 - hold_width, y_band - HOLD_W, HOLD_L, HOLD_W, [(1, "X", "E", "RUN")])
    nor_width = 4 * (NOR_L + SD) + 0.3
    nor_p = Row("pmosHV", hold.x1 - 1.0 - nor_width, y_band - NOR_PW, NOR_L, NOR_PW,
                [(1, "ga", "gan", "gb"), (1, "gan", "VRAIL", "RNGB"),
                 (1, "gbn", "VRAIL", "RNG"), (1, "gb", "gbn", "ga")])
    nor_n_width = 2 * (2 * (NOR_L + SD) + 0.3) + 0.6
    nor_n = Row("nmosHV", nor_p.x1 - 0.62 - 0.7 - nor_n_width, y_band - NOR_NW, NOR_L, NOR_NW,
                [(1, "ga", "VSS", "RNGB"), (1, "ga", "VSS", "gb"),
                 (1, "gb", "VSS", "ga"), (1, "gb", "VSS", "RNG")])
    cap_middle = x_cc + CC_L + cap_gap / 2
    section = Row("pmosHV", cap_middle - (SECTION_L + SD + 0.3) / 2, y_band - SECTION_W, SECTION_L,
                  SECTION_W, [(1, "CB", "CZ", "RNG")])
    x_cb_strap = plates[1][0] + 0.92
    assert plates[0][1] - 0.92 + 1.0 < section.x1 and section.x2 + 1.0 < x_cb_strap
    clamp = Row("pmosHV", x_cb_strap + 1.0, y_band - CLAMP_W, CLAMP_L, CLAMP_W, [(1, "HOLD", "CB", "RNGB")])
    x_band_end = clamp.x2 + 1.5      # the n-tap runs on past the clamp to take the rail's via stack

    # Sense taps: SA at R1A's bottom contact on Metal1, SB at the middle of its bus on Metal2
    vwire(1, x_sa_sense, y_band - 0.01, -0.13)
    text("SA", 1, x_sa_sense, -0.43)
    vwire(2, x_c, high, sb_low)
    text("SB", 2, x_c, sb_low)
    (x_sb_sense,) = select.column_tap("SB_sense", high)
    hwire(2, x_sb_sense, x_c, high)

    # Force wires, from R1A's contact and from the SB bus on Metal1
    vwire(1, x_sa_force, y_band - 0.01, -0.13, FORCE_W)
    (x_sb_force,) = select.xs("SB_force")
    box("Metal1", x_sb_force - FORCE_W / 2, y_band - 0.01, x_sb_force + FORCE_W / 2, sb_low + 0.01)

    # SUM from the force switches to MP_L; SENSE up to the pair
    xs = select.column_tap("SUM", low) + loop.column_tap("SUM", low)
    hwire(2, min(xs), max(xs), low)
    (x_sense,) = select.column_to("SENSE", low + 0.145)
    stack(x_sense, low, 1, 3)

    # VOUT from MP_L to R2_01's bottom contact
    (x_vout,) = loop.column_to("VOUT", low + 0.145)
    stack(x_vout, low, 1, 3)
    k_vout = chain[0]
    hwire(3, x_vout, mid[k_vout], low)
    vwire(3, mid[k_vout], low, pad_low)
    cut_row(res_x[k_vout] + 0.02, res_x[k_vout] + RNET_W - 0.02, pad_low, 1, 3)
    pin("VOUT", 3, mid[k_vout], pad_low - 2.4)

    # X and E from the hold switch to their trunks on Metal4
    for net, y in (("X", low), ("E", high)):
        (x,) = hold.column_to(net, y + 0.145)
        stack(x, y, 1, 4)
        hwire(4, trunk[net], x, y)
        land_above(net, y)

    # NOR outputs and ties
    ga_link, gb_link = nor_p.x1 - 0.82, nor_p.x1 - 0.2
    xs = nor_n.column_tap("ga", low) + nor_p.column_tap("ga", low) + [ga_link]
    hwire(2, min(xs), max(xs), low)
    xs = nor_n.column_tap("gb", high) + nor_p.column_tap("gb", high) + [gb_link]
    hwire(2, min(xs), max(xs), high)
    ptap_y = tie("ptap1", nor_n.x1, nor_n.x2, y_tie, 0.78)
    nor_n.column_to("VSS", ptap_y)
    via(1, nor_n.x1 + 0.4, ptap_y)
    hwire(2, trunk["VSS"], nor_n.x1 + 0.4, ptap_y)
    land("VSS", ptap_y)
    ntap_y = y_tie + 0.5
    rail = []
    tie("ntap1", nor_p.x1, nor_p.x2, y_tie, 1.0)
    nor_p.column_to("VRAIL", ntap_y)
    tie("ntap1", clamp.xs("CB")[0] + 0.45, x_band_end, y_tie, 1.0)
    for x in (nor_p.xs("VRAIL")[0], x_band_end - 0.6):
        stack(x, ntap_y, 1, 4)
        rail.append(x)
    hwire(4, min(rail), trunk["VRAIL"], ntap_y)
    land_above("VRAIL", ntap_y)

    # Section switch and clamp of the Miller capacitor, the clamp's HOLD to its trunk
    (x,) = clamp.column_tap("HOLD", low)
    hwire(2, x, trunk["HOLD"], low)
    land("HOLD", low)
    y_strap = -0.6 - 0.6 - 0.82
    for net, x_strap, (_, _, plate_y1, _) in (("CZ", plates[0][1] - 0.92, plates[0]), ("CB", x_cb_strap, plates[1])):
        xs = section.column_to(net, y_strap + 0.15) + (clamp.column_to(net, y_strap + 0.15) if net == "CB" else [])
        hwire(1, min(xs + [x_strap]) - 0.08, max(xs + [x_strap]) + 0.08, y_strap)
        place("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1"}, x_strap, y_strap)
        box("TopMetal1", x_strap - 0.82, y_strap, x_strap + 0.82, plate_y1 + 1.0)

    # Gates, each net on its own track under the band
    lowest = y_band - max(SELECT_W, LOOP_W, HOLD_W, SECTION_W, CLAMP_W, NOR_PW, NOR_NW)
    tracks = {net: lowest - 0.9 - BAND_PITCH * k for k, net in enumerate(("ga", "gb", "RNGB", "RNG", "GATE", "RUN"))}
    taps = {net: [] for net in tracks}
    for row in (select, loop, hold, nor_p, nor_n, section, clamp):
        for net in {gate for _, _, gate in row.fingers}:
            taps[net] += row.gate_taps([net], -1, tracks[net])
    for net, link in (("ga", ga_link), ("gb", gb_link)):
        for y in (low if net == "ga" else high, tracks[net]):
            via(2, link, y)
        vwire(3, link, tracks[net], low if net == "ga" else high)
        taps[net].append(link)
    for net, y in tracks.items():
        if net in trunk:
            hwire(2, min(taps[net]), trunk[net], y)
            land(net, y)
        else:
            hwire(2, min(taps[net]), max(taps[net]), y)
    bottom = min(tracks.values()) - 0.6

    # Wells and thick oxide of the band
    well_top = y_tie + 1.0 + 0.62
    box("NWell", nor_p.x1 - 0.62, lowest - 0.62, loop.x2 + 0.62, well_top)
    box("NWell", section.x1 - 0.62, lowest - 0.62, x_band_end + 0.62, well_top)
    box("ThickGateOx", nor_n.x1 - 1.0, bottom - 0.3, x_band_end + 2.0, well_top + 0.3)

    # POWER-DOWN SWITCHES, above the capacitors and under the tail's tie strip
    y_tap = max(rsp_high + 0.3, cap_top + 0.6 + 2.7 + SWITCH_W + 2.4)
    y_sw = y_tap - SWITCH_W - 2.4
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
    for switch in switches:
        switch.column_to("VSS", y_tap + 0.3)

    # HOLD sink beside them, gate and drain on lines of their own under the PD line
    hold_sink = Row("nmosHV", switches[-1].x2 + 1.0, y_sw, TAIL_L, TAIL_W, [(1, "HOLD", "VSS", "VBN")])
    hold_sink.column_to("VSS", y_tap + 0.3)
    y = y_sw - 1.5
    (x,) = hold_sink.gate_taps(["VBN"], -1, y)
    hwire(2, x, trunk["VBN"], y)
    land("VBN", y)
    y = y_sw - 2.1
    hold_sink.column_to("HOLD", y - 0.145)
    (x,) = hold_sink.column_vias("HOLD", y)
    hwire(2, x, trunk["HOLD"], y)
    land("HOLD", y)
    box("ThickGateOx", x_sw - 1.5, y_sw - 2.7, hold_sink.x2 + 1.5, y_tap)

    # TAIL AND SINK
    # One diffusion. Two stacks (lower unit, cascode, cascode, lower unit) share their output,
    # and the pairs are ordered about the row's centre, so sink and tail share a centroid.
    units = []
    for kind in STACK_PAIRS:
        mid_net, out = ("SS", "AMP") if kind == "S" else ("TS", "TAIL")
        units += [(1, mid_net, "VSS", "VBN"), (1, out, mid_net, "VBC"), (1, out, mid_net, "VBC"), (1, mid_net, "VSS", "VBN")]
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

    # Row dummies to the tie strip: straight up at the ends, on Metal3 over the RSP bus inside.
    # The Metal2 landing is drawn long and low, to keep the area rule and 0.25 from the bus.
    for k in dummies:
        if r1[0] < k < r1[-1]:
            for y in (pad_high, tap_y):
                via(1, mid[k], y)
                via(2, mid[k], y)
                box("Metal2", mid[k] - 0.25, y - 0.145, mid[k] + 0.25, y + 0.145)
            vwire(3, mid[k], pad_high, tap_y)
        else:
            box("Metal1", mid[k] - 0.3, pad_high, mid[k] + 0.3, tap_y)

    # INPUT PAIR
    # ABBA over BAAB with a dummy at each row end; A gates on the outer bars (INN), B on the shared one (INP).
    x_pair = (width - pair_width) / 2
    y_ptap_low = y_next
    devices = {"A": (pair_ng, "E", "TAIL", "INN"), "B": (pair_ng, "X", "TAIL", "INP")}
    rows, bars, _ = matched_block("nmosHV", x_pair + dummy_width + 1.0, y_ptap_low + 0.78 + 1.3,
                                  PAIR_L, pair_fw, PAIR_ROWS, devices, ("INN", "INP"))
    assert rows[0].x1 < x_sense < rows[0].x2, "SENSE lands on the INN bars straight above its switches"
    y_ptap_high = rows[0].top + 1.3
    ties = []
    for y in (y_ptap_low, y_ptap_high):
        ties.append(tie("ptap1", x_pair, x_pair + pair_width, y, 0.78))
        via(1, x_pair + 0.5, ties[-1])
        hwire(2, trunk["VSS"], x_pair + 0.5, ties[-1])
        land("VSS", ties[-1])
    # Dummies: gate, drain and source to the nearer tie
    for row, side, y_tie_pair in ((rows[0], 1, ties[1]), (rows[-1], -1, ties[0])):
        for x in (x_pair, row.x2 + 1.0):
            dummy = Row("nmosHV", x, row.y, PAIR_L, pair_fw, [(1, "VSS", "VSS", "VSS")])
            xc = dummy.gate_contacts(["VSS"], side)[0]
            dummy.column_to("VSS", y_tie_pair)
            edge = dummy.top if side > 0 else dummy.y
            box("Metal1", xc - 0.3, edge + side * 0.35, xc + 0.3, y_tie_pair)
    for net, y, y1, y2 in bars:
        box("Metal1", trunk["RSN"] - 0.15 if net == "INP" else rows[0].x1, y1, rows[0].x2, y2)
        if net == "INP":
            land("RSN", y, 1)
        else:
            stack(x_sense, y, 1, 3)
    vwire(3, x_sense, low, max(y for net, y, _, _ in bars if net == "INN"))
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

    # HOLD AND REL DIODES
    # A row over the top tie strip, in the mirror's well and at its finger. The gates are strapped
    # to the drains above the row and the sources drop to the tie strip.
    assert REPLICA_W / REPLICA_NG == mirror_fw and RELEASE_W / RELEASE_NG == mirror_fw
    y_diodes = y_ntap_high + 1.0 + 1.3
    hold_diode = Row("pmosHV", x_mirror + 1.0, y_diodes, MIRROR_L, mirror_fw, [(REPLICA_NG, "HOLD", "VRAIL", "HOLD")])
    release_diode = Row("pmosHV", hold_diode.x2 + 1.0, y_diodes, RELEASE_L, mirror_fw,
                        [(RELEASE_NG, "REL", "VRAIL", "REL")])
    for row, net, offset in ((hold_diode, "HOLD", 0.8), (release_diode, "REL", 1.6)):
        row.gate_strap(net, 1)
        row.column_to("VRAIL", y_ntap_high + 0.5)
        y = row.top + offset
        xs = row.column_tap(net, y)
        hwire(2, xs[0], trunk[net], y)
        land(net, y)
    y_top = hold_diode.top + 2.2
    box("NWell", x_mirror - 1.0, y_well, x_mirror + mirror_width + 1.0, y_top)
    box("ThickGateOx", -1.0, y_tap - 0.5, width + 1.0, y_top)

    # OFFSET TRIM ARRAY
    # Two rows face each other across a channel of Metal2 tracks and turn their sources to the tie
    # strips outside. A poly bar on the channel side joins the gates of a row and is contacted on
    # the diode's drains. The drain columns of two facing rows lie at the same x, so each row has
    # tracks of its own and only ref, in the middle, is shared.
    slots = {"D": [(2, "ref", "VSS", "ref")], "Z": [(1, "n0", "VSS", "ref"), (1, "nz", "VSS", "ref")]}
    slots.update({str(bit): [(2, f"n{bit}", "VSS", "ref")] for bit in range(1, TRIM_BITS)})
    dummy = (1, "VSS", "VSS", "VSS")

    def trim_row(pattern, y):
        return Row("nmosHV", x_trim, y, UNIT_L, UNIT_W, [dummy] + [unit for letter in pattern for unit in slots[letter]] + [dummy])

    def bit_nets(pattern):
        """The row's drain nets other than ref, the most frequent first."""
        nets = [net for letter in pattern for _, net, _, _ in slots[letter] if net != "ref"]
        return sorted(dict.fromkeys(nets), key=nets.count, reverse=True)

    x_trim = (width - trim_width) / 2
    trim_ties = []      # Metal1 centres of the tie strips
    trim_tracks = []    # (net, y, x of its columns)
    y = y_top + 1.0
    patterns = list(reversed(TRIM_ROWS))
    for lower, upper in zip(patterns[0::2], patterns[1::2]):
        trim_ties.append(tie("ptap1", x_trim, x_trim + trim_width, y, 0.78))
        below = trim_row(lower, y + 0.78 + TIE_GAP)
        split = len(bit_nets(lower))
        nets = bit_nets(lower) + ["ref"] + bit_nets(upper)[::-1]
        levels = [below.top + 0.5 + BAND_PITCH * k for k in range(len(nets))]
        above = trim_row(upper, levels[-1] + 0.5)
        for k, (net, y) in enumerate(zip(nets, levels)):
            xs = []
            if k <= split:
                below.column_to(net, y + 0.145)
                xs += below.column_vias(net, y)
            if k >= split:
                above.column_to(net, y - 0.145)
                xs += above.column_vias(net, y)
            trim_tracks.append((net, y, xs))
        y = above.top + TIE_GAP
        for row, side, y_tie in ((below, -1, trim_ties[-1]), (above, 1, y + 0.39)):
            row.gate_strap("ref", -side)
            row.column_to("VSS", y_tie)
            edge = row.top if side > 0 else row.y
            for xc in row.gate_contacts(["VSS"], side):
                box("Metal1", xc - 0.3, edge + side * 0.35, xc + 0.3, y_tie)
    trim_ties.append(tie("ptap1", x_trim, x_trim + trim_width, y, 0.78))
    for y_tie in trim_ties:
        via(1, x_trim + 0.5, y_tie)
        hwire(2, trunk["VSS"], x_trim + 0.5, y_tie)
        land("VSS", y_tie)
    box("ThickGateOx", x_trim - 1.0, y_top, x_trim + trim_width + 1.0, y + 0.78 + 0.5)

    # OFFSET TRIM, LOGIC AND REFERENCE
    # A band as under the resistor row: inverters and steering switches, then the segments of R,
    # then the reference devices. The segments' top contacts are level with the band's links.
    y_res = y + 0.78 + 1.6
    head = y_res + RHIGH_L + 0.27
    y_band = head - 1.55
    low, high, link = y_band + 0.35, y_band + 0.95, head
    y_tie = y_band + 2.0
    well_top = y_tie + 1.0 + 0.62
    x_left = min(trunk.values()) - 0.15
    x_right = max(trunk.values()) + 0.15
    verticals = {}      # net: (x, y) where its Metal3 leaves the band for the array

    steer_units = []
    for bit in range(TRIM_BITS):
        to_e, to_x = (f"T{bit}", f"t{bit}b") if bit < TRIM_BITS - 1 else (f"t{bit}b", f"T{bit}")
        units = [(1, "E", f"n{bit}", to_e), (1, "X", f"n{bit}", to_x)]
        steer_units += units if bit % 2 == 0 else units[::-1]
    steer_units.append((1, "X", "nz", "VRAIL"))
    inverters_n = Row("nmosHV", x_trim + 0.5, y_band - INVERTER_W, INVERTER_L, INVERTER_W,
                      [(1, f"t{bit}b", "VSS", f"T{bit}") for bit in range(TRIM_BITS)])
    steering = Row("nmosHV", inverters_n.x2 + 1.0, y_band - STEER_W, STEER_L, STEER_W, steer_units)
    inverters_p = Row("pmosHV", steering.x2 + 0.7 + 0.62, y_band - INVERTER_W, INVERTER_L, INVERTER_W,
                      [(1, f"t{bit}b", "VRAIL", f"T{bit}") for bit in range(TRIM_BITS)])

    # E and X to their trunks, n0 to n6 and nz down to the array on Metal3
    for net, y in (("E", low), ("X", high)):
        xs = steering.column_tap(net, y)
        hwire(2, trunk[net], max(xs), y)
        land(net, y)
    for net in [f"n{bit}" for bit in range(TRIM_BITS)] + ["nz"]:
        (x,) = steering.column_to(net, link + 0.145)
        stack(x, link, 1, 3)
        verticals[net] = (x, link)

    # Logic gates, each net on its own track under the band. The TRIM tracks run to pins at the
    # left edge, 2.4 apart as the trunks' pins, with each bit's inverted track under its own.
    lowest = y_band - max(STEER_W, INVERTER_W)
    tracks = {}
    for bit in range(TRIM_BITS):
        tracks[f"T{bit}"] = lowest - 0.9 - 2.4 * bit
        tracks[f"t{bit}b"] = tracks[f"T{bit}"] - BAND_PITCH
    tracks["VRAIL"] = tracks["T0"] - 2 * BAND_PITCH
    gate_nets = list(tracks)
    taps = {net: [] for net in gate_nets}
    for row in (inverters_n, steering, inverters_p):
        for net in {gate for _, _, gate in row.fingers}:
            taps[net] += row.gate_taps([net], -1, tracks[net])
    for row in (inverters_n, inverters_p):
        for bit in range(TRIM_BITS):
            net = f"t{bit}b"
            (x,) = row.column_to(net, link + 0.145)
            stack(x, link, 1, 3)
            vwire(3, x, tracks[net], link)
            via(2, x, tracks[net])
            taps[net].append(x)

    # Logic ties, and XSZ's gate from the n-tap on Metal3
    ptap_y = tie("ptap1", inverters_n.x1, steering.x2, y_tie, 0.78)
    inverters_n.column_to("VSS", ptap_y)
    via(1, inverters_n.x1 + 0.4, ptap_y)
    hwire(2, trunk["VSS"], inverters_n.x1 + 0.4, ptap_y)
    land("VSS", ptap_y)
    ntap_y = tie("ntap1", inverters_p.x1, inverters_p.x2, y_tie, 1.0)
    x = inverters_p.column_to("VRAIL", ntap_y)[0]
    stack(x, ntap_y, 1, 4)
    vwire(3, x, tracks["VRAIL"], ntap_y)
    via(2, x, tracks["VRAIL"])
    taps["VRAIL"].append(x)
    rail = [x]
    for bit in range(TRIM_BITS):
        y = tracks[f"T{bit}"]
        hwire(2, x_left, max(taps[f"T{bit}"]), y)
        pin_box(f"TRIM{bit}", 2, x_left, y - 0.15, x_left + 0.6, y + 0.15)
    for net in gate_nets:
        if not net.startswith("T"):
            hwire(2, min(taps[net]), max(taps[net]), tracks[net])
    logic_bottom = min(tracks.values()) - 0.6
    box("pSD", inverters_p.x1 - 0.18, inverters_p.y - 0.4, inverters_p.x2 + 0.18, inverters_p.top + 0.4)  # pSD.b
    box("NWell", inverters_p.x1 - 0.62, y_band - INVERTER_W - 0.62, inverters_p.x2 + 0.62, well_top)
    box("ThickGateOx", inverters_n.x1 - 1.0, logic_bottom - 0.3, inverters_p.x2 + 0.62 + 0.3, well_top + 0.3)

    # REFERENCE RESISTOR
    # XR01 is next to the logic's well and XR24 next to the follower. The segments join alternately
    # at the foot and the head, which leaves both ends of the chain at the head.
    segment = layout.create_cell("rhigh", "SG13_dev", {"w": um(RHIGH_W), "l": um(RHIGH_L), "b": 0})
    outline = segment.dbbox()         # implants and EXTBlock
    seg_x = [inverters_p.x2 + 0.62 + 2.0 + k * RHIGH_PITCH for k in range(RHIGH_COUNT)]
    for x in seg_x:
        place(segment, None, x, y_res)
    for k in range(RHIGH_COUNT - 1):
        y = y_res - 0.27 if k % 2 == 0 else head
        box("Metal1", seg_x[k] + 0.02, y - 0.14, seg_x[k + 1] + RHIGH_W - 0.02, y + 0.14)
    x = seg_x[0] + RHIGH_W / 2
    stack(x, head, 1, 4)
    vwire(4, x, head, ntap_y)
    rail.append(x)

    # Resistor well at VRAIL, tied along the heads
    # The kit sets no NWell enclosure for a poly resistor, so the well is drawn 0.31 (NW.c) beyond
    # the segments' implants. The array's top tie then stays more than 0.62 below it (NW.f1).
    tap_y = tie("ntap1", seg_x[0], seg_x[-1] + RHIGH_W, y_tie, 1.0)
    stack(x, tap_y, 1, 4)
    box("NWell", seg_x[0] + outline.left - 0.31, y_res + outline.bottom - 0.31,
        seg_x[-1] + outline.right + 0.31, well_top)

    # REFERENCE DEVICES
    x = seg_x[-1] + RHIGH_W + 2.0 + 0.62
    start = Row("pmosHV", x, y_band - PULLUP_W, PULLUP_L, PULLUP_W, [(1, "r", "VRAIL", "RUN")])
    follower = Row("pmosHV", start.x2 + 1.0, y_band - FOLLOWER_W, FOLLOWER_L, FOLLOWER_W, [(1, "ref", "r", "b")])
    diodes = Row("pmosHV", follower.x2 + 1.0, y_band - STACK_W, STACK_L, STACK_W,
                 [(1, "b", "a", "b"), (1, "a", "VRAIL", "a")])
    release = Row("pmosHV", diodes.x2 + 1.0, y_band - PULLUP_W, PULLUP_L, PULLUP_W, [(1, "b", "VRAIL", "PDB")])
    source = Row("nmosHV", release.x2 + 0.62 + 1.3, y_band - SOURCE_W, SOURCE_L, SOURCE_W, [(1, "b", "VSS", "VBN")])
    discharge = Row("nmosHV", source.x2 + 1.0, y_band - SWITCH_W, SWITCH_L, SWITCH_W, [(1, "ref", "VSS", "PD")])

    # b and ref on tracks over the band, r from the follower to XR24, a down to its gate track
    xs = diodes.column_tap("b", low) + release.column_tap("b", low) + source.column_tap("b", low)
    hwire(2, min(xs), max(xs), low)
    (x_ref,) = follower.column_to("ref", high + 0.145)
    stack(x_ref, high, 1, 3)
    hwire(2, x_ref, max(discharge.column_tap("ref", high)), high)
    verticals["ref"] = (x_ref, high)
    (x_r,) = follower.column_to("r", link + 0.145)
    via(1, x_r, link)
    (x_start,) = start.column_to("r", link + 0.145)
    via(1, x_start, link)
    via(1, seg_x[-1] + RHIGH_W / 2, head)
    hwire(2, seg_x[-1] + RHIGH_W / 2, x_r, link)
    (x_a,) = diodes.column_to("a", link + 0.145)
    stack(x_a, link, 1, 3)

    # Reference gates, with the PDB pin at the right edge
    gate_nets = ["a", "b", "PDB", "VBN", "PD", "RUN"]
    tracks = {net: y_band - STACK_W - 0.9 - BAND_PITCH * k for k, net in enumerate(gate_nets)}
    taps = {net: [] for net in gate_nets}
    for row in (start, follower, diodes, release, source, discharge):
        for net in {gate for _, _, gate in row.fingers}:
            taps[net] += row.gate_taps([net], -1, tracks[net])
    b_link = (release.x2 + source.x1) / 2
    via(2, b_link, low)
    for net, x, y in (("a", x_a, link), ("b", b_link, low)):
        vwire(3, x, tracks[net], y)
        via(2, x, tracks[net])
        hwire(2, min(taps[net] + [x]), max(taps[net] + [x]), tracks[net])
    for net in ("VBN", "PD", "RUN"):
        hwire(2, min(taps[net]), trunk[net], tracks[net])
        land(net, tracks[net])
    y = tracks["PDB"]
    hwire(2, min(taps["PDB"]), x_right, y)
    pin_box("PDB", 2, x_right - 0.6, y - 0.15, x_right, y + 0.15)

    # Reference ties. VRAIL joins the logic's on Metal4 and VSS drops to the array's top tie on Metal3.
    ntap_y = tie("ntap1", start.x1, release.x2, y_tie, 1.0)
    for row in (start, diodes, release):
        row.column_to("VRAIL", ntap_y)
    rail.append(diodes.xs("VRAIL")[0])
    stack(rail[-1], ntap_y, 1, 4)
    hwire(4, min(rail), trunk["VRAIL"], ntap_y)
    land_above("VRAIL", ntap_y)
    ptap_y = tie("ptap1", source.x1, discharge.x2, y_tie, 0.78)
    for row in (source, discharge):
        row.column_to("VSS", ptap_y)
    x = discharge.xs("VSS")[0]
    stack(x, ptap_y, 1, 3)
    vwire(3, x, trim_ties[-1], ptap_y)
    stack(x, trim_ties[-1], 1, 3)
    reference_bottom = min(tracks.values()) - 0.6
    box("NWell", start.x1 - 0.62, y_band - STACK_W - 0.62, release.x2 + 0.62, well_top)
    box("ThickGateOx", start.x1 - 1.0, reference_bottom - 0.3, discharge.x2 + 1.0, well_top + 0.3)

    # Array tracks to the verticals
    for net, y, xs in trim_tracks:
        x, _ = verticals[net]
        hwire(2, min(xs + [x]), max(xs + [x]), y)
        via(2, x, y)
    for net, (x, y) in verticals.items():
        vwire(3, x, min(y_track for name, y_track, _ in trim_tracks if name == net), y)

    # COMMON CURRENT RETURN
    # XMK right of the reference devices. Its gate track under the row climbs on Metal3 to the
    # ref track over the band. The array's top tie below covers the lower half of the 23 um
    # fingers for LU.b.
    x_link = discharge.x2 + 1.0
    sink = Row("nmosHV", x_link + 1.0, y_band - RETURN_W / RETURN_NG, RETURN_L, RETURN_W / RETURN_NG,
               [(RETURN_NG, "AMP", "VSS", "ref")])
    y_gate = sink.y - 0.9
    xs = sink.gate_taps(["ref"], -1, y_gate)
    hwire(2, x_link, max(xs), y_gate)
    via(2, x_link, y_gate)
    vwire(3, x_link, y_gate, high)
    via(2, x_link, high)
    hwire(2, discharge.xs("ref")[0], x_link, high)
    xs = sink.column_tap("AMP", low)
    hwire(2, xs[0], trunk["AMP"], low)
    land("AMP", low)
    sink_tie = tie("ptap1", sink.x1, sink.x2, y_tie, 0.78)
    sink.column_to("VSS", sink_tie)
    via(1, sink.x1 + 0.4, sink_tie)
    hwire(2, discharge.xs("VSS")[0], sink.x1 + 0.4, sink_tie)
    # The oxide runs down into the array's own, because a gap under 0.86 fails TGO.e
    box("ThickGateOx", x_link, min(y_gate - 0.9, y_res - 1.1), sink.x2 + 1.0, well_top + 0.3)

    # RELEASE CLAMP AND AMP PULL-UP
    # Right of XMK, gates on the reference's tracks. XMRK reaches below them, so its gate takes a
    # line of its own to the VBN trunk. XMRL lies under that line, its drain straight below XMRK's
    # source and its source on the array's top tie.
    release_sink = Row("nmosHV", sink.x2 + 1.0, y_band - RELEASE_SINK_W, TAIL_L, RELEASE_SINK_W,
                       [(1, "RELK", "REL", "VBN")])
    stop = Row("nmosHV", release_sink.x2 + 1.0, y_band - STOP_W, STOP_L, STOP_W, [(1, "VSS", "RELK", "RUNB")])
    buffer_n = Row("nmosHV", stop.x2 + 1.0, y_band - BUFFER_W, BUFFER_L, BUFFER_W, [(1, "RUNB", "VSS", "RUN")])
    buffer_p = Row("pmosHV", buffer_n.x2 + 1.3 + 0.62, y_band - PULLUP_W, PULLUP_L, PULLUP_W,
                   [(1, "RUNB", "VRAIL", "RUN"), (1, "AMP", "VRAIL", "PDB")])
    release_switch = Row("pmosHV", buffer_p.x2 + 1.0, y_band - RELEASE_SWITCH_W, PULLUP_L, RELEASE_SWITCH_W,
                         [(1, "AMP", "REL", "RUN")])

    # AMP onto XMK's track, REL to its trunk, RELK and RUNB between the rows
    for row in (buffer_p, release_switch):
        row.column_tap("AMP", low)
    xs = release_sink.column_tap("REL", high) + release_switch.column_tap("REL", high)
    hwire(2, min(xs), trunk["REL"], high)
    land("REL", high)
    for net, rows in (("RELK", (release_sink, stop)), ("RUNB", (buffer_n, buffer_p))):
        xs = [x for row in rows for x in row.column_tap(net, link)]
        hwire(2, min(xs), max(xs), link)

    # Gates. RUNB climbs on Metal3 beside the well to its track over the band.
    for row in (buffer_n, buffer_p, release_switch):
        for net in {gate for _, _, gate in row.fingers}:
            row.gate_taps([net], -1, tracks[net])
    y = release_sink.y - 0.9
    (x,) = release_sink.gate_taps(["VBN"], -1, y)
    hwire(2, x, trunk["VBN"], y)
    land("VBN", y)
    y = tracks["RUN"] - BAND_PITCH
    x_runb = buffer_n.x2 + 0.65
    (x,) = stop.gate_taps(["RUNB"], -1, y)
    hwire(2, x, x_runb, y)
    for y_via in (y, link):
        via(2, x_runb, y_via)
    vwire(3, x_runb, y, link)

    # Keeper under XMRK's gate line
    y = release_sink.y - 0.9
    keeper = Row("nmosHV", release_sink.xs("RELK")[0] - 0.15, y - 0.8 - KEEPER_W, KEEPER_L, KEEPER_W,
                 [(1, "VSS", "RELK", "VBN")])
    assert keeper.x2 + 1.0 < width, "XMRL must stay clear of the right trunks"
    keeper.gate_taps(["VBN"], 1, y)
    keeper.column_to("RELK", release_sink.y + 0.01)
    keeper.column_to("VSS", trim_ties[-1])

    # Ties, wells and oxide. The p-tap joins XMK's on Metal1, the n-tap the reference's rail on Metal4.
    ptap_y = tie("ptap1", release_sink.x1, buffer_n.x2, y_tie, 0.78)
    for row in (stop, buffer_n):
        row.column_to("VSS", ptap_y)
    box("Metal1", sink.x2 - 0.5, ptap_y - 0.15, release_sink.x1 + 0.5, ptap_y + 0.15)
    ntap_y = tie("ntap1", buffer_p.x1, release_switch.x2, y_tie, 1.0)
    buffer_p.column_to("VRAIL", ntap_y)
    stack(buffer_p.xs("VRAIL")[0], ntap_y, 1, 4)
    box("NWell", buffer_p.x1 - 0.62, y_band - RELEASE_SWITCH_W - 0.62, release_switch.x2 + 0.62, well_top)
    box("ThickGateOx", sink.x2 + 1.0, release_sink.y - 1.5, release_switch.x2 + 0.62 + 0.3, well_top + 0.3)
    box("ThickGateOx", sink.x2 + 1.0, y_res - 1.1, keeper.x2 + 1.0, release_sink.y - 1.5)

    # TRUNKS AND PINS
    # Each pin at its own height so the labels stay apart; AMP and GATE side by side at the
    # same height, because the level above joins them.
    pins = {"VSS": 0.0, "RSN": 2.4, "VRAIL": 0.0, "VBN": 2.4, "VBC": 4.8, "PD": 7.2, "RUN": 9.6,
            "RNG": 12.0, "RNGB": 14.4, "AMP": 16.8, "GATE": 16.8}
    for net, x in trunk.items():
        ends = reach[net] + ([bottom, bottom + pins[net] + 0.6] if net in pins else [])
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
