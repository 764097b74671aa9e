#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# venrank_array.py  draws the comparator array of venrank in sky130
# ------------------------------------------------------------------------------
"""Draw the comparator array and write build/layout/venrank_array.gds.

Run with $PYTHON_EXE, or any Python that has klayout.db. The slice (one
venrank_cmp and its venrank_srl) is drawn once and placed 64 times in a row,
with a dummy slice at each end whose devices have every terminal on the rail.

    VSS rail          T, EN and Q pins on met3 at the top edge
    pair B, flipped   n row: strobe NAND, NOR latch, strobe inverter and kickback
                             neutralisers in one diffusion
                      channel B
                      p row: NAND, NOR latch and strobe inverter pfets
    VDD rail          shared n-well
    comparator core   p row: output, latch and precharge pfets
                      gap: lp and ln on li1, dp and dn on met1, the strobe on met2
                      latch row: latch and output nfets
                      input row: lvt input pair and the tail's two fingers
                      low channel: INP trunk, tap line, tail, strobe
    VSS rail
    strobe row        input inverter at the centre, segment drivers at the eighths

Every gate is a vertical poly line on a column grid. In pair B and the strobe row
each contact rises on met1 in its own column to its net's met2 track, so no two
nets cross on one layer. In the core each latch gate is one poly line through the
latch row and the p row. Sources reach their rail on li1, and nets between the
pairs ride met3.
"""

import pathlib

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout" / "venrank_array.gds"

SLICES, SEGMENTS, FIRST_TAP = 64, 4, 8

# layer: (GDS layer, datatype); labels go on datatype 5 of the metal
L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
     "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
     "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
     "via3": (70, 44), "met4": (71, 20),
     "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44)}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# all lengths in nm
PITCH = 460           # column grid of gates and contacts, and of channel tracks
COLUMNS = 23          # slice width in columns
SLICE_W = COLUMNS * PITCH
N_BOTTOM = 600        # n diffusion edge from the VSS rail centre (and p from VDD)
PAD_A, PAD_B = 350, 950   # gate contact centres beyond the row's diffusion edge
WIDE_GAP = 1540       # from a row's diffusion edge to its channel's first track
NARROW_GAP = 800      # the same with every gate contact at PAD_A
LOW_FIRST = 600       # the first track of the low channel, over the VSS rail
TRACK_HALF = 70       # half the width of a met2 track
IMPLANT_OVER = 125    # implants reach past a cell's sides: the array's end taps and
                      # diffusion need 0.125 um of nsdm or psdm round them (nsd.5a,
                      # psd.5a); between cells the same implant overlaps itself


def col(i):
    """x of column i in a slice."""
    return i * PITCH + PITCH // 2


class Pen:
    """Draws rectangles in a pair's local frame (VSS rail at y = 0, VDD rail above),
    mirrored about y = 0 when flip is set, then shifted by dy."""

    def __init__(self, cell, flip=False, dy=0):
        self.cell, self.flip, self.dy = cell, flip, dy
        self.layout = cell.layout()

    def y(self, y):
        return self.dy - y if self.flip else self.dy + y

    def box(self, layer, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        xa, xb = sorted((x1, x2))
        self.cell.shapes(self.layout.layer(*L[layer])).insert(db.Box(xa, ya, xb, yb))

    def centred(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)


# ------------------------------------------------------------------------------
# a row pair: strips of transistors, rails and channel tracks
# ------------------------------------------------------------------------------
def contact_count(width):
    """licons that fit across a diffusion of this width, 0.06 um from its edges."""
    return max(1, (width - 120 + 170) // 340)


def via2(pen, x, y):
    pen.centred("via2", x, y, 100, 100)
    pen.centred("met2", x, y, 140, 185)
    pen.centred("met3", x, y, 185, 165)


def via1(pen, x, y):
    pen.centred("via", x, y, 75, 75)
    pen.centred("met1", x, y, 130, 160)
    pen.centred("met2", x, y, 160, 130)


def mcon(pen, x, y):
    pen.centred("mcon", x, y, 85, 85)
    pen.centred("met1", x, y, 115, 145)


class Pair:
    """One row pair: an n row on the VSS rail, a channel of met2 tracks, a p row
    under the VDD rail. tracks lists the channel's nets from the n side up. Gate
    contacts sit in two staggered levels between a row and its channel."""

    def __init__(self, pen, n_width, p_width, tracks, x0=0, width=SLICE_W, dummy=False):
        self.pen, self.x0, self.width, self.dummy = pen, x0, width, dummy
        self.track_y = {}
        self.n_outer = N_BOTTOM
        self.n_edge = self.n_outer + n_width                  # n diffusion edge facing the channel
        for k, nets in enumerate(tracks):
            for net in (nets if isinstance(nets, tuple) else (nets,)):
                self.track_y[net] = self.n_edge + WIDE_GAP + k * PITCH
        last = self.n_edge + WIDE_GAP + (len(tracks) - 1) * PITCH
        self.p_edge = last + WIDE_GAP                         # p diffusion edge facing the channel
        self.p_top = self.p_edge + p_width
        self.vdd_y = self.p_top + N_BOTTOM
        self.reach = {}                                       # net: [x of every via to its track]
        self.columns = {"n": {}, "p": {}}                      # column: net, to check crossings

    # rails, wells and implants ---------------------------------------------------
    def rails(self):
        pen, x1, x2 = self.pen, self.x0, self.x0 + self.width
        for y, implant in ((0, "psdm"), (self.vdd_y, "nsdm")):
            pen.box("tap", x1, y - 205, x2, y + 205)
            pen.box(implant, x1 - IMPLANT_OVER, y - 330, x2 + IMPLANT_OVER, y + 330)
            pen.box("li", x1, y - 165, x2, y + 165)
            pen.box("met1", x1, y - 240, x2, y + 240)
            for i in range(round(self.width / PITCH)):
                x = x1 + col(i)
                pen.centred("licon", x, y, 85, 85)
                pen.centred("mcon", x, y, 85, 85)
        pen.box("nsdm", x1 - IMPLANT_OVER, self.n_outer - 125, x2 + IMPLANT_OVER, self.n_edge + 125)
        pen.box("psdm", x1 - IMPLANT_OVER, self.p_edge - 125, x2 + IMPLANT_OVER, self.p_top + 125)
        pen.box("nwell", x1 - 300, self.p_edge - 400, x2 + 300, self.vdd_y + 600)
        for edge, side in ((self.n_edge, 1), (self.p_edge, -1)):
            pen.box("npc", x1, edge + side * 160, x2, edge + side * 1140)

    # transistors -----------------------------------------------------------------
    def strip(self, row, width, first, items):
        """A diffusion strip from column first. items: ("c", net) is a contact,
        ("g", net, L, level) a gate; gates with no contact between share diffusion.
        A gate of L over 0.35 um takes three columns. level 0 or 1 staggers the
        contacts of neighbouring gates. A "joined" contact is drawn by the strip
        that shares it, so that strips of two widths meet there."""
        pen, rail = self.pen, "VSS" if row == "n" else "VDD"
        side = 1 if row == "n" else -1
        if row == "n":
            outer, inner, edge = self.n_outer, self.n_outer + width, self.n_edge
        else:
            outer, inner, edge = self.p_top, self.p_top - width, self.p_edge
        placed, c = [], first
        for item in items:
            span = 3 if item[0] == "g" and item[2] > 350 else 1
            placed.append((self.x0 + col(c + span // 2), item))
            c += span
        x_left, x_right = placed[0][0] - 145, placed[-1][0] + 145
        pen.box("diff", x_left, outer, x_right, inner)
        if self.dummy:   # contact the diffusion between series gates too, so no node floats
            for (x, item), (x_next, following) in zip(placed, placed[1:]):
                if item[0] == following[0] == "g":
                    self.contact(row, (x + x_next) // 2, width, outer, inner, side, rail, to_pads=False)
        for k, (x, item) in enumerate(placed):
            net = rail if self.dummy else item[1]
            if item[0] == "c":
                if item[-1] != "joined":
                    self.contact(row, x, width, outer, inner, side, net)
            else:
                tie = None
                if self.dummy:   # li at the gate contact's height to the nearest contact, which is on the rail
                    tie = min((abs(xc - x), xc) for xc, other in placed if other[0] == "c")[1]
                pad = edge + side * (PAD_A if item[3] == 0 else PAD_B)
                self.gate(row, x, item[2], outer, inner, pad, side, net, tie)

    def lvt(self, first, last, width, left=325):
        """lvtn over the n strips from column first to last, the widest of them width,
        reaching left beyond the first column."""
        self.pen.box("lvtn", self.x0 + col(first) - left, self.n_outer - 180, self.x0 + col(last) + 325, self.n_outer + width + 180)

    def contact(self, row, x, width, outer, inner, side, net, to_pads=True):
        pen, n = self.pen, contact_count(width)
        mid = (outer + inner) // 2
        ys = [round(mid + (k - (n - 1) / 2) * 340) for k in range(n)]
        for y in ys:
            pen.centred("licon", x, y, 85, 85)
        rail = "VSS" if row == "n" else "VDD"
        if net == rail:
            # li to the rail; in a dummy also on to the gate contacts' height
            pads = self.dummy and to_pads
            if row == "n":
                low, high = 0, (self.n_edge + PAD_B + 170) if pads else max(ys) + 170
            else:
                low, high = (self.p_edge - PAD_B - 170) if pads else min(ys) - 170, self.vdd_y
            pen.box("li", x - 85, low, x + 85, high)
            return
        pen.box("li", x - 85, min(ys) - 170, x + 85, max(ys) + 170)
        y_m = max(ys) if row == "n" else min(ys)
        mcon(pen, x, y_m)
        self.riser1(row, x, y_m, net)

    def gate(self, row, x, length, outer, inner, pad, side, net, tie):
        pen = self.pen
        half = length // 2
        pen.box("poly", x - half, outer - side * 130, x + half, pad)
        head = max(135, half)
        pen.box("poly", x - head, pad - 165, x + head, pad + 165)
        pen.centred("licon", x, pad, 85, 85)
        pen.centred("li", x, pad, 85, 170)
        if tie is not None:
            pen.box("li", min(x, tie) - 85, pad - 85, max(x, tie) + 85, pad + 85)
            return
        mcon(pen, x, pad)
        self.riser1(row, x, pad, net)

    def riser1(self, row, x, y, net):
        """met1 from a contact to its net's track, and the via onto the track."""
        slot = round((x - self.x0 - PITCH // 2) / PITCH)
        other = self.columns["p" if row == "n" else "n"].get(slot)
        self.columns[row][slot] = net
        track = self.track_y[net]
        if other is not None and other != net:
            mine, theirs = track, self.track_y[other]
            if (row == "n") == (mine >= theirs):
                raise SystemExit(f"column {slot}: {net} of the {row} row crosses {other} of the other row")
        self.pen.box("met1", x - 70, y, x + 70, track)
        self.via1(x, track)
        self.reach.setdefault(net, []).append(x)

    def via1(self, x, y):
        via1(self.pen, x, y)

    def via2(self, x, net):
        via2(self.pen, x, self.track_y[net])
        self.reach.setdefault(net, []).append(x)

    def local_tracks(self, nets):
        """met2 over the span of each local net's vias."""
        for net in nets:
            if net in self.reach:
                y = self.track_y[net]
                xs = self.reach[net]
                self.pen.box("met2", min(xs) - 160, y - TRACK_HALF, max(xs) + 160, y + TRACK_HALF)


# ------------------------------------------------------------------------------
# pair A: the comparator core
# ------------------------------------------------------------------------------
CENTRE = 11   # the column of the symmetry axis of the comparator core

# heights in pair A from its VSS rail
LOW_A = {net: LOW_FIRST + k * PITCH for k, net in enumerate(("INP", "INN", "tail", "clk"))}
INPUT_BOTTOM = LOW_A["clk"] + NARROW_GAP   # input pair and tail fingers
INPUT_TOP = INPUT_BOTTOM + 1260
LATCH_BOTTOM = INPUT_TOP + 400             # latch and output nfets
LATCH_TOP = LATCH_BOTTOM + 420
LP_Y = LATCH_TOP + PAD_A                   # lp across the gap, on li1
DRAIN_Y = LP_Y + 340                       # dp and dn jog on met1; the outputs leave
LN_Y = DRAIN_Y + 340                       # ln across the gap, on li1
CLK_Y = LN_Y + 360                         # the strobe on met2 over the precharge gates
P_BOTTOM = CLK_Y + PAD_A
P_TOP = P_BOTTOM + 420
VDD_A = P_TOP + N_BOTTOM

# Rows by column from CENTRE - 9, mirrored about CENTRE. A contact is its net, a
# gate ("g", net). Gates in the same column of the latch row and the p row are
# one poly line, so each latch node is one li column from its nfet to its pfets.
INPUT_ROW = {-6: "VSS", -5: ("g", "clk"), -4: "tail", -2: "dp", -1: ("g", "INP"), 0: "tail"}
LATCH_ROW = {-9: "OUTP", -8: ("g", "lp"), -7: "VSS", -5: "lp", -4: ("g", "ln"), -3: "dp"}
P_ROW = {-9: "OUTP", -8: ("g", "lp"), -7: "VDD", -6: ("g", "clk"), -5: "lp", -4: ("g", "ln"),
         -3: "VDD", -2: ("g", "clk"), -1: "dp"}
MIRROR = {"lp": "ln", "ln": "lp", "dp": "dn", "OUTP": "OUTN", "INP": "INN"}
INPUT_L = 350


def mirrored(row):
    """A row's columns from its left half, with the right half mirrored about CENTRE."""
    full = {}
    for offset, item in row.items():
        right = ("g", MIRROR.get(item[1], item[1])) if isinstance(item, tuple) else MIRROR.get(item, item)
        full[CENTRE + offset] = item
        full[CENTRE - offset] = right
    return dict(sorted(full.items()))


def runs(row):
    """Split a row into strips of neighbouring columns."""
    strips, last = [], None
    for column in row:
        if last is None or column - last > 1:
            strips.append([])
        strips[-1].append(column)
        last = column
    return strips


class Core:
    """Input pair and tail over the low channel, then the latch nfets and the
    output nfets, then the p row. lp and ln each cross the gap between the latch
    row and the p row once on li1, and dp and dn jog on met1 between them."""

    def __init__(self, pen, dummy=False):
        self.pen, self.dummy = pen, dummy
        self.vdd_y = VDD_A
        self.contacts = {}          # (row, column): licon heights
        self.rails()
        self.input_row()
        self.latch_rows()
        if not dummy:
            self.wire()

    def rails(self):
        pen, width = self.pen, SLICE_W
        for y, implant in ((0, "psdm"), (VDD_A, "nsdm")):
            pen.box("tap", 0, y - 205, width, y + 205)
            pen.box(implant, -IMPLANT_OVER, y - 330, width + IMPLANT_OVER, y + 330)
            pen.box("li", 0, y - 165, width, y + 165)
            pen.box("met1", 0, y - 240, width, y + 240)
            for i in range(COLUMNS):
                pen.centred("licon", col(i), y, 85, 85)
                pen.centred("mcon", col(i), y, 85, 85)
        pen.box("nsdm", -IMPLANT_OVER, INPUT_BOTTOM - 125, width + IMPLANT_OVER, LATCH_TOP + 125)
        pen.box("psdm", -IMPLANT_OVER, P_BOTTOM - 125, width + IMPLANT_OVER, P_TOP + 125)
        pen.box("nwell", -300, P_BOTTOM - 400, width + 300, VDD_A + 600)
        pen.box("npc", 0, INPUT_BOTTOM - 540, width, INPUT_BOTTOM - 160)
        pen.box("npc", 0, LATCH_TOP + 160, width, P_BOTTOM - 160)

        # lvt input pair and latch nfets, one region
        pen.box("lvtn", col(CENTRE - 2) - 325, INPUT_BOTTOM - 180, col(CENTRE + 2) + 325, LATCH_BOTTOM - 180)
        pen.box("lvtn", col(CENTRE - 5) - 325, LATCH_BOTTOM - 180, col(CENTRE + 5) + 325, LATCH_TOP + 180)

    # devices ---------------------------------------------------------------------
    def diffusion(self, row, bottom, top, columns, items):
        pen = self.pen
        pen.box("diff", col(columns[0]) - 145, bottom, col(columns[-1]) + 145, top)
        for column in columns:
            item = items[column]
            if isinstance(item, tuple):
                length = INPUT_L if item[1] in ("INP", "INN") else 150
                pen.box("poly", col(column) - length // 2, bottom - 130, col(column) + length // 2, top + 130)
                continue
            n = contact_count(top - bottom)
            mid = (bottom + top) // 2
            ys = [round(mid + (k - (n - 1) / 2) * 340) for k in range(n)]
            for y in ys:
                pen.centred("licon", col(column), y, 85, 85)
            pen.box("li", col(column) - 85, min(ys) - 170, col(column) + 85, max(ys) + 170)
            self.contacts[row, column] = ys

    def pad(self, column, y, stem_from, length=150):
        """A gate contact at y, its poly stem reaching back to the gate at stem_from."""
        pen, x = self.pen, col(column)
        pen.box("poly", x - length // 2, stem_from, x + length // 2, y)
        head = max(135, length // 2)
        pen.box("poly", x - head, y - 165, x + head, y + 165)
        pen.centred("licon", x, y, 85, 85)
        pen.centred("li", x, y, 170, 85)

    def to_rail(self, row, column, reach=None):
        """li from a contact to its row's rail, and on to reach."""
        ys = self.contacts[row, column]
        x = col(column)
        if row == "p":
            low = min(ys) - 170 if reach is None else reach
            self.pen.box("li", x - 85, low, x + 85, VDD_A)
        else:
            high = max(ys) + 170 if reach is None else reach
            self.pen.box("li", x - 85, 0, x + 85, high)

    def tie(self, y, gate, contact):
        self.pen.box("li", min(col(gate), col(contact)) - 85, y - 85, max(col(gate), col(contact)) + 85, y + 85)

    def input_row(self):
        pen, row = self.pen, mirrored(INPUT_ROW)
        pad_y = INPUT_BOTTOM - PAD_A
        for columns in runs(row):
            top = INPUT_BOTTOM + (1260 if row[columns[0]] == "dp" else 420)
            self.diffusion("input", INPUT_BOTTOM, top, columns, row)
        for column, item in row.items():
            if isinstance(item, tuple):
                length = INPUT_L if item[1] in ("INP", "INN") else 150
                self.pad(column, pad_y, INPUT_BOTTOM - 130, length)
                if self.dummy:
                    self.tie(pad_y, column, column - 1 if column < CENTRE else column + 1)
                else:
                    mcon(pen, col(column), pad_y)
                    self.riser(col(column), pad_y, LOW_A[item[1]])
            elif item == "VSS" or self.dummy:
                self.to_rail("input", column)
            elif item == "tail":
                y = min(self.contacts["input", column])
                mcon(pen, col(column), y)
                self.riser(col(column), y, LOW_A["tail"])

    def latch_rows(self):
        pen = self.pen
        n_row, p_row = mirrored(LATCH_ROW), mirrored(P_ROW)
        for columns in runs(n_row):
            self.diffusion("n", LATCH_BOTTOM, LATCH_TOP, columns, n_row)
        for columns in runs(p_row):
            self.diffusion("p", P_BOTTOM, P_TOP, columns, p_row)

        # gate contacts
        shared = [column for column, item in n_row.items() if isinstance(item, tuple)]
        for column in shared:
            if self.dummy:
                # the dummy's poly is cut in the gap, so that each half ties to its own rail
                self.pad(column, LP_Y, LATCH_TOP + 130)
                self.pad(column, CLK_Y, P_BOTTOM - 130)
            else:
                self.pad(column, LP_Y if n_row[column][1] == "lp" else LN_Y, LATCH_TOP + 130)
                pen.box("poly", col(column) - 75, LATCH_TOP, col(column) + 75, P_BOTTOM)
        for column, item in p_row.items():
            if isinstance(item, tuple) and column not in shared:
                self.pad(column, CLK_Y, P_BOTTOM - 130)

        if self.dummy:
            for column, item in n_row.items():
                if not isinstance(item, tuple):
                    self.to_rail("n", column)
            for column, item in p_row.items():
                if not isinstance(item, tuple):
                    self.to_rail("p", column)
            for column in shared:
                inner = column + 1 if column < CENTRE else column - 1
                self.to_rail("n", inner, LP_Y + 85)
                self.tie(LP_Y, column, inner)
            for column in shared:
                inner = column + 1 if column < CENTRE else column - 1
                self.to_rail("p", inner, CLK_Y - 85)
                self.tie(CLK_Y, column, inner)
                self.tie(CLK_Y, column + 2 if column < CENTRE else column - 2, inner)
            return
        for column, item in n_row.items():
            if item == "VSS":
                self.to_rail("n", column)
        for column, item in p_row.items():
            if item == "VDD":
                self.to_rail("p", column)

    def riser(self, x, y, track):
        self.pen.box("met1", x - 70, min(y, track), x + 70, max(y, track))
        via1(self.pen, x, track)

    # wiring ----------------------------------------------------------------------
    def wire(self):
        pen = self.pen
        c = CENTRE
        for side in (-1, 1):
            # latch node, its li1 column and its line across the gap
            node = col(c + 5 * side)
            pen.box("li", node - 85, LATCH_BOTTOM, node + 85, P_TOP)
            y = LP_Y if side < 0 else LN_Y
            near, far = col(c + 8 * side), col(c - 4 * side)
            pen.box("li", min(near, far) - 170, y - 85, max(near, far) + 170, y + 85)

            # input pair drain to the latch nfet on li1, on to the precharge pfet on met1
            low, high, p = col(c + 2 * side), col(c + 3 * side), col(c + side)
            jog = INPUT_TOP + 200
            pen.box("li", low - 85, INPUT_TOP - 400, low + 85, jog + 85)
            pen.box("li", min(low, high) - 85, jog - 85, max(low, high) + 85, jog + 85)
            pen.box("li", high - 85, jog - 85, high + 85, LATCH_BOTTOM + 200)
            n_y = self.contacts["n", c + 3 * side][0]
            p_y = self.contacts["p", c + side][0]
            mcon(pen, high, n_y)
            mcon(pen, p, p_y)
            pen.box("met1", high - 70, n_y, high + 70, DRAIN_Y)
            pen.box("met1", min(high, p) - 70, DRAIN_Y - 70, max(high, p) + 70, DRAIN_Y + 70)
            pen.box("met1", p - 70, DRAIN_Y, p + 70, p_y)

            # output column and its via stack
            out = col(c + 9 * side)
            pen.box("li", out - 85, LATCH_BOTTOM, out + 85, P_TOP)
            mcon(pen, out, DRAIN_Y)
            via1(pen, out, DRAIN_Y)
            via2(pen, out, DRAIN_Y)

        # strobe on met2 over the precharge gates
        gates = [col(c + k) for k in (-6, -2, 2, 6)]
        for x in gates:
            mcon(pen, x, CLK_Y)
            via1(pen, x, CLK_Y)
        pen.box("met2", gates[0] - 160, CLK_Y - TRACK_HALF, gates[-1] + 160, CLK_Y + TRACK_HALF)

        # low channel tracks
        spans = {"INN": (col(c + 1), RISERS["INN"]), "tail": (col(c - 4), col(c + 4)), "clk": (col(c - 5), col(c + 5))}
        for net, (x1, x2) in spans.items():
            y = LOW_A[net]
            pen.box("met2", x1 - 160, y - TRACK_HALF, x2 + 160, y + TRACK_HALF)


# ------------------------------------------------------------------------------
# pair B and the slice
# ------------------------------------------------------------------------------
# channel B: the strobe, clkn and clk each between tracks that stand still at the
# strobe's edges, since clkn moves against both of the others. clk takes the track
# next to the n row, where three of its four contacts are. OUTP and OUTN lie away
# from memb and Q, which move against them as the latch sets.
TRACKS_B = ["clk", "EN", "STB", "OUTN", "clkn", "OUTP", ("INP", "INN"), "memb", "Q"]
STROBE_HALF = 200     # half the width of a strobe segment line on met4

# met3 risers: T to the low channel and the neutralisers' gate, INP from the trunk
# to the neutraliser, EN and Q to the top edge, the strobe and outputs between the
# pairs. The slice edge stays clear for the segment drivers' risers.
RISERS = {"INN": col(17), "INP": col(15), "OUTP": col(CENTRE - 9), "OUTN": col(CENTRE + 9),
          "clk": col(CENTRE), "EN": col(1), "Q": col(9)}
STROBE_DROP = col(4)
# where each riser lands in pair A
LANDING = {"OUTP": DRAIN_Y, "OUTN": DRAIN_Y, "clk": LOW_A["clk"], "INP": LOW_A["INP"], "INN": LOW_A["INN"]}


def pair_b(pen, vdd_y, dummy=False):
    """Strobe gate, set-reset latch and kickback neutralisers, flipped onto pair A's VDD rail at vdd_y."""
    pair = Pair(pen, 640, 1260, TRACKS_B, dummy=dummy)
    pen.dy = vdd_y + pair.vdd_y
    pair.rails()
    n = 150

    # n row, one diffusion: strobe NAND, NOR latch, strobe inverter, neutralisers
    # The NOR latch shares a VSS contact with the NAND and one with the inverter, and
    # the inverter shares its output with the neutralisers, so the row is 22 columns.
    pair.strip("n", 640, 0, [("c", "clkn"), ("g", "EN", n, 0), ("g", "STB", n, 1), ("c", "VSS", "joined")])
    pair.strip("n", 420, 3, [("c", "VSS"), ("g", "OUTP", n, 0), ("c", "memb"), ("g", "Q", n, 0), ("c", "VSS"),
                             ("g", "memb", n, 0), ("c", "Q"), ("g", "OUTN", n, 0), ("c", "VSS")])
    pair.strip("n", 640, 11, [("c", "VSS", "joined"), ("g", "clkn", n, 0), ("c", "clk")])
    pair.strip("n", 420, 13, [("c", "clk", "joined"), ("g", "INP", 1200, 0), ("c", "clk"), ("g", "INN", 1200, 0),
                              ("c", "clk")])

    # lvt over the neutralisers only, clear of the inverter's gate
    pair.lvt(13, 21, 420, left=100)

    # p row: NAND, NOR latch halves and the strobe inverter
    pair.strip("p", 420, 0, [("c", "VDD"), ("g", "EN", n, 0), ("c", "clkn"), ("g", "STB", n, 0), ("c", "VDD")])
    pair.strip("p", 1260, 6, [("c", "VDD"), ("g", "OUTN", n, 1), ("g", "memb", n, 0), ("c", "Q")])
    pair.strip("p", 1260, 11, [("c", "VDD"), ("g", "clkn", n, 0), ("c", "clk")])
    pair.strip("p", 840, 15, [("c", "VDD"), ("g", "OUTP", n, 0), ("g", "Q", n, 1), ("c", "memb")])
    return pair


def draw_slice(layout, name, dummy):
    cell = layout.create_cell(name)
    a = Core(Pen(cell), dummy)
    b = pair_b(Pen(cell, flip=True), a.vdd_y, dummy)
    height = b.pen.dy           # top VSS rail centre
    if not dummy:
        pen = Pen(cell)
        for net, x in RISERS.items():
            b.via2(x, net)
            top = height + 400 if net in ("INN", "EN", "Q") else b.pen.y(b.track_y[net])
            bottom = LANDING.get(net, b.pen.y(b.track_y[net]))
            if net in LANDING and net not in ("OUTP", "OUTN"):
                via2(pen, x, bottom)
            pen.box("met3", x - 150, bottom, x + 150, top)
        via2(pen, RISERS["clk"], CLK_Y)

        # the strobe drops from its segment line on met4 beside its two gates
        x, y = STROBE_DROP, b.pen.y(b.track_y["STB"])
        b.via2(x, "STB")
        pen.centred("met3", x, y, 250, 250)
        pen.centred("via3", x, y, 100, 100)
        pen.centred("met4", x, y, 200, STROBE_HALF)

        b.local_tracks(list(b.track_y))
    return cell, a, b, height


# ------------------------------------------------------------------------------
# the strobe row: input inverter and four segment drivers
# ------------------------------------------------------------------------------
TRACKS_S = ["CLKC", "sa1", "sa2", "stb"]


def strobe_row(top, width, x_array):
    """The strobe tree under the array, a flipped pair sharing the array's VSS rail.
    The input inverter at the centre drives sa1 (a quarter to three quarters of the
    array), which feeds sa2 at both quarter points; each half of sa2 spans an eighth
    to three eighths, where the segment drivers take it, so every driver is the same
    length of wire from the input inverter."""
    pen = Pen(top, flip=True, dy=0)
    pair = Pair(pen, 1260, 1260, TRACKS_S, x0=x_array, width=width)
    pair.rails()
    span = SLICES * SLICE_W
    n = 150

    def at(fraction, columns):
        """the first column of a strip of this many columns centred on fraction of the array"""
        return round((fraction * span - PITCH // 2) / PITCH) - columns // 2

    # the input inverter: four n fingers and eight p fingers of 1.26 um
    first = at(0.5, 17)
    pair.strip("n", 1260, first + 4, [("c", "VSS")] + [("g", "CLKC", n, 0), ("c", "sa1"), ("g", "CLKC", n, 0), ("c", "VSS")] * 2)
    pair.strip("p", 1260, first, [("c", "VDD")] + [("g", "CLKC", n, 0), ("c", "sa1"), ("g", "CLKC", n, 0), ("c", "VDD")] * 4)
    centre_x = []
    for segment in range(SEGMENTS):
        fraction = (2 * segment + 1) / (2 * SEGMENTS)
        first = at(fraction, 17)
        pair.strip("n", 1260, first + 4, [("c", "stb")] + [("g", "sa2", n, 0), ("c", "VSS"), ("g", "sa2", n, 0), ("c", "stb")] * 2)
        pair.strip("p", 1260, first, [("c", "VDD")] + [("g", "sa2", n, 0), ("c", "stb"), ("g", "sa2", n, 0), ("c", "VDD")] * 4)
        centre_x.append(x_array + round(fraction * span))
        for net in ("stb", "sa2"):
            pair.reach[f"{net}{segment}"] = pair.reach.pop(net)
    # tracks: CLKC at the centre, sa1 over the middle half, sa2 in two halves, stb under each driver
    y = pair.track_y
    reach = pair.reach
    pen.box("met2", min(reach["CLKC"]) - 160, y["CLKC"] - TRACK_HALF, max(reach["CLKC"]) + 160, y["CLKC"] + TRACK_HALF)
    quarter = [x_array + round(f * span) for f in (0.25, 0.75)]
    pen.box("met2", quarter[0] - 160, y["sa1"] - TRACK_HALF, quarter[1] + 160, y["sa1"] + TRACK_HALF)
    for q, side in zip(quarter, (0, 1)):
        xs = reach[f"sa2{2 * side}"] + reach[f"sa2{2 * side + 1}"] + [q]
        pen.box("met2", min(xs) - 160, y["sa2"] - TRACK_HALF, max(xs) + 160, y["sa2"] + TRACK_HALF)
        # the jog from sa1 to sa2
        pair.via1(q, y["sa1"])
        pair.via1(q, y["sa2"])
        pen.box("met1", q - 70, y["sa1"], q + 70, y["sa2"])
    for segment, x in enumerate(centre_x):
        xs = reach[f"stb{segment}"]
        pen.box("met2", min(xs) - 160, y["stb"] - TRACK_HALF, max(xs) + 160, y["stb"] + TRACK_HALF)
    return pair, centre_x


# ------------------------------------------------------------------------------
# the array
# ------------------------------------------------------------------------------
def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("venrank_array")
    slice_cell, a, b, height = draw_slice(layout, "venrank_slice", dummy=False)
    dummy_cell, *_ = draw_slice(layout, "venrank_slice_dummy", dummy=True)

    end = 3000                     # the supply straps beyond each dummy slice
    x_first = end + SLICE_W        # the first active slice
    for i in range(SLICES):
        top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Vector(x_first + i * SLICE_W, 0))))
    for x in (end, x_first + SLICES * SLICE_W):
        top.insert(db.CellInstArray(dummy_cell.cell_index(), db.Trans(db.Vector(x, 0))))
    x_end = x_first + (SLICES + 1) * SLICE_W + end
    span = SLICES * SLICE_W
    pen = Pen(top)
    b_pen = Pen(top, flip=True, dy=height)

    # the input trunk, the whole length of channel A, labelled at the left edge
    y_inp = LOW_A["INP"]
    pen.box("met2", 0, y_inp - TRACK_HALF, x_end, y_inp + TRACK_HALF)
    label(top, "met2", "INP", 100, y_inp)

    # Strobe segments run on met4 over channel B, each over its 16 slices. On the
    # met2 track between EN and OUTN a segment carried 62 fF, mostly to its
    # neighbours and the rails.
    per = SLICES // SEGMENTS
    y_stb = b_pen.y(b.track_y["STB"])
    for segment in range(SEGMENTS):
        x1 = x_first + segment * per * SLICE_W
        pen.box("met4", x1 + 200, y_stb - STROBE_HALF, x1 + per * SLICE_W - 200, y_stb + STROBE_HALF)

    # strobe tree under the array, risers from each driver up to its segment
    row, centres = strobe_row(top, span, x_first)
    s_pen = row.pen
    for segment, x in enumerate(centres):
        y_low = s_pen.y(row.track_y["stb"])
        s_pen.centred("via2", x, row.track_y["stb"], 100, 100)
        s_pen.centred("met2", x, row.track_y["stb"], 140, 185)
        s_pen.centred("met3", x, row.track_y["stb"], 185, 165)
        pen.centred("via3", x, y_stb, 100, 100)
        pen.centred("met3", x, y_stb, 190, 190)
        pen.centred("met4", x, y_stb, 200, STROBE_HALF)
        pen.box("met3", x - 150, y_low, x + 150, y_stb)
    # CLKC from the bottom edge
    x_c = x_first + span // 2 + 2 * PITCH
    y_clkc = s_pen.y(row.track_y["CLKC"])
    bottom = s_pen.y(row.vdd_y) - 600
    s_pen.centred("via2", x_c, row.track_y["CLKC"], 100, 100)
    s_pen.centred("met2", x_c, row.track_y["CLKC"], 140, 185)
    s_pen.centred("met3", x_c, row.track_y["CLKC"], 185, 165)
    pen.box("met3", x_c - 150, bottom, x_c + 150, y_clkc + 165)
    label(top, "met3", "CLKC", x_c, bottom + 150)

    # rails beyond the slices, and straps joining the three VSS and two VDD rails
    vss = [0, height]
    vdd = [a.vdd_y, s_pen.y(row.vdd_y)]
    for x1, x2 in ((0, x_first - SLICE_W), (x_first + (SLICES + 1) * SLICE_W, x_end)):
        for y in vss + vdd:
            pen.box("met1", x1, y - 240, x2, y + 240)
        for x, rails in ((x1 + 700 if x1 == 0 else x2 - 700, vss), (x1 + 2100 if x1 == 0 else x2 - 2100, vdd)):
            pen.box("met3", x - 500, min(rails) - 300, x + 500, max(rails) + 300)
            for y in rails:
                for dx in (-250, 250):
                    pen.centred("via", x + dx, y, 75, 75)
                    pen.centred("via2", x + dx, y, 100, 100)
                pen.centred("met2", x, y, 450, 240)
    # the strobe row's VDD rail runs only under the slices: carry it to the straps
    y = vdd[1]
    pen.box("met1", x_first - SLICE_W, y - 240, x_first, y + 240)
    pen.box("met1", x_first + span, y - 240, x_first + (SLICES + 1) * SLICE_W, y + 240)
    label(top, "met1", "VSS", 200, 0)
    label(top, "met1", "VDD", 200, a.vdd_y)

    # pins on the top edge
    for i in range(SLICES):
        x0 = x_first + i * SLICE_W
        label(top, "met3", f"T{FIRST_TAP + i}", x0 + RISERS["INN"], height + 250)
        label(top, "met3", f"EN{i}", x0 + RISERS["EN"], height + 250)
        label(top, "met3", f"Q{i}", x0 + RISERS["Q"], height + 250)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = top.dbbox()
    print(f"wrote {OUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um, "
          f"{box.width() * box.height() / 1e6:.4f} mm2, slice {SLICE_W / 1000:.2f} x {height / 1000:.2f} um")


if __name__ == "__main__":
    main()
