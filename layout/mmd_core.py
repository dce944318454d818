"""Layout of the detector core mmd_core, written as GDS with gdstk.

python3 layout/mmd_core.py build/layout/mmd_core.gds
"""
import sys

import gdstk

import gds_cell
from gds_cell import (NWELL, DIFF, TAP, POLY, LICON, NPC, LI, MCON, MET1, VIA1, MET2, VIA2,
                      MET3, VIA3, MET4, CAPM, NSDM, PSDM)

# finger
W_FINGER = 0.84
L_SWITCH = 0.15
L_RES = 0.4
GAP_INT = 0.30          # internal node, room for a contact on the dummies and a gate pad beside it
END = 0.285             # contact end of a strip: 0.06 + licon + 0.055
MID = 0.28              # shared contact between two gates
ROW_PITCH = W_FINGER + 1.28   # gate pads above and below a strip
COL_PITCH = 3.5         # a p-tap strip between columns


class Cell(gds_cell.Cell):
    # contacts with their landing pads
    def licon_diff(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def licon_poly(self, x, y, upright=False):
        self.square(LICON, x, y, 0.17)
        if upright:
            self.rect(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        else:
            self.rect(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        self.rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.rect(MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via1(self, x, y, lean=0):
        """lean = +1 or -1 keeps the wider landing on that side only, beside a neighbour."""
        self.square(VIA1, x, y, 0.15)
        if lean:
            left, right = (0.13, 0.16) if lean > 0 else (0.16, 0.13)
            self.rect(MET1, x - left, y - 0.13, x + right, y + 0.16)
            self.rect(MET2, x - left, y - 0.13, x + right, y + 0.16)
        else:
            self.rect(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
            self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y, upright=False):
        self.square(VIA2, x, y, 0.2)
        if upright:
            self.rect(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        else:
            self.rect(MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.rect(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def pair_geometry():
    """x of each feature of a mirrored finger pair, from the strip's left end."""
    g = {}
    x = 0.0
    g["outer_l"] = x + 0.145
    x += END
    g["res_l"] = (x, x + L_RES)
    x += L_RES + GAP_INT
    g["sw_l"] = (x, x + L_SWITCH)
    x += L_SWITCH
    g["mid"] = x + MID / 2
    x += MID
    g["sw_r"] = (x, x + L_SWITCH)
    x += L_SWITCH + GAP_INT
    g["res_r"] = (x, x + L_RES)
    x += L_RES
    g["outer_r"] = x + END - 0.145
    g["length"] = x + END
    return g


PAIR = pair_geometry()

Y_MID = W_FINGER / 2            # contact row of a strip
Y_PAD_UP = W_FINGER + 0.295     # gate pad above a strip
Y_PAD_DOWN = -0.295             # gate pad below a strip
X_TRACK_L, X_TRACK_R = 0.6, 1.95


def pair(c, x0, y0, gates, dummy=False):
    """One strip of two fingers mirrored about a shared contact.

    gates: "u" joins both switch gates to one pad above, "split" takes the left gate to
    a pad above and the right one to a pad below, "vdd" ties them to the resistor gates.
    The resistor gates are the column's vertical poly lines, drawn by column().
    Returns the centres of the contacts and pads."""
    g = PAIR
    c.rect(DIFF, x0, y0, x0 + g["length"], y0 + W_FINGER)
    for name in ("sw_l", "sw_r"):
        a, b = g[name]
        top = y0 + W_FINGER + 0.13
        bottom = y0 - 0.13
        if gates in ("u", "vdd"):
            top = y0 + W_FINGER + 0.28
        if gates == "split":
            if name == "sw_l":
                top = y0 + Y_PAD_UP
            else:
                bottom = y0 + Y_PAD_DOWN
        c.rect(POLY, x0 + a, bottom, x0 + b, top)
    found = {"outer_l": (x0 + g["outer_l"], y0 + Y_MID), "mid": (x0 + g["mid"], y0 + Y_MID),
             "outer_r": (x0 + g["outer_r"], y0 + Y_MID)}
    bar = (y0 + W_FINGER + 0.13, y0 + W_FINGER + 0.28)
    if gates == "u":
        c.rect(POLY, x0 + g["sw_l"][0], bar[0], x0 + g["sw_r"][1], bar[1])
        found["pad"] = (x0 + g["mid"], y0 + Y_PAD_UP)
        c.licon_poly(*found["pad"])
    elif gates == "vdd":
        c.rect(POLY, x0 + g["res_l"][0], bar[0], x0 + g["res_r"][1], bar[1])
    else:
        # Each pad sits 0.21 from the nearest foreign gate, so the two are off centre.
        found["pad"] = (x0 + g["res_l"][1] + 0.21 + 0.135, y0 + Y_PAD_UP)
        found["pad_down"] = (x0 + g["res_r"][0] - 0.21 - 0.135, y0 + Y_PAD_DOWN)
        c.licon_poly(*found["pad"], upright=True)
        c.licon_poly(*found["pad_down"], upright=True)
    for name in ("outer_l", "mid", "outer_r"):
        c.licon_diff(*found[name])
    if dummy:
        for name, (a, b) in (("int_l", (g["res_l"][1], g["sw_l"][0])), ("int_r", (g["sw_r"][1], g["res_r"][0]))):
            found[name] = (x0 + (a + b) / 2, y0 + Y_MID)
            c.licon_diff(*found[name])
    return found


def half(c, x0, y0):
    """The left finger of a pair alone, gates tied to the resistor gate (replica branch 7)."""
    g = PAIR
    end = g["mid"] + 0.145
    c.rect(DIFF, x0, y0, x0 + end, y0 + W_FINGER)
    a, b = g["sw_l"]
    c.rect(POLY, x0 + a, y0 - 0.13, x0 + b, y0 + W_FINGER + 0.28)
    c.rect(POLY, x0 + g["res_l"][0], y0 + W_FINGER + 0.13, x0 + b, y0 + W_FINGER + 0.28)
    found = {"outer_l": (x0 + g["outer_l"], y0 + Y_MID), "mid": (x0 + g["mid"], y0 + Y_MID)}
    for name in ("outer_l", "mid"):
        c.licon_diff(*found[name])
    return found


def column(c, x0, y0, rows, tracks):
    """A column of finger strips, row 0 at the bottom.

    rows: dicts with gates, mid (net of the shared contact), outer ("vss", or a pair of
    replica nodes), pad and pad_down (gate nets), dummy, half. tracks: the nets of the left
    and right vertical met2 tracks. Returns the gate pads that need a wire, by net."""
    g = PAIR
    top = y0 + (len(rows) - 1) * ROW_PITCH
    wires = []

    # resistor gates, vdd, contacted below the column
    for a, b in (g["res_l"], g["res_r"]):
        c.rect(POLY, x0 + a, y0 - 0.9, x0 + b, top + W_FINGER + 0.5)
        c.licon_poly(x0 + (a + b) / 2, y0 - 0.75)
        c.mcon(x0 + (a + b) / 2, y0 - 0.75)
        c.via1(x0 + (a + b) / 2, y0 - 0.75)
    c.rect(NSDM, x0 - 0.125, y0 - 0.125, x0 + g["length"] + 0.125, top + W_FINGER + 0.125)

    # vertical met2 tracks
    for x in (X_TRACK_L, X_TRACK_R):
        c.rect(MET2, x0 + x - 0.13, y0 - 0.3, x0 + x + 0.13, top + W_FINGER + 1.2)

    rails = tracks[1] != "vss"
    if rails:
        c.rect(MET1, x0, y0 - 0.3, x0 + 0.29, top + W_FINGER + 0.3)
        c.rect(MET1, x0 + g["length"] - 0.29, y0 - 0.3, x0 + g["length"], top + W_FINGER + 0.3)

    for k, row in enumerate(rows):
        y = y0 + k * ROW_PITCH
        if row.get("half"):
            found = half(c, x0, y)
        else:
            found = pair(c, x0, y, row["gates"], dummy=row.get("dummy", False))
        ym = y + Y_MID

        if row.get("dummy"):
            # every contact on vss, and the bar reaches the taps beside a column with no rails
            reach = 0 if rails else 0.3
            c.rect(MET1, x0 - reach, ym - 0.115, x0 + g["length"] + reach, ym + 0.115)
            for name in ("outer_l", "int_l", "mid", "int_r", "outer_r"):
                c.square(MCON, *found[name], 0.17)
            if not rails:
                c.via1(x0 + X_TRACK_R, ym)
        else:
            # shared contact to its track
            xm = found["mid"][0]
            xt = x0 + (X_TRACK_L if row["mid"] == tracks[0] else X_TRACK_R)
            c.mcon(xm, ym)
            c.rect(MET1, min(xm, xt), ym - 0.115, max(xm, xt), ym + 0.115)
            c.via1(xt, ym)
            # outer contacts on the rails, or replica nodes joined on li to the row above
            if row["outer"] == "vss":
                for name in ("outer_l", "outer_r"):
                    c.mcon(*found[name])
            elif row.get("join_up"):
                for name in ("outer_l", "outer_r"):
                    if name in found:
                        x, _ = found[name]
                        c.rect(LI, x - 0.085, ym, x + 0.085, ym + ROW_PITCH)

        # gate pads
        for name in ("pad", "pad_down"):
            if name not in found:
                continue
            net = row[name]
            x, yp = found[name]
            c.mcon(x, yp)
            if net == "vss" and rails:
                edge = x0 + (0.145 if name == "pad" else g["length"] - 0.145)
                c.rect(MET1, min(x, edge), yp - 0.115, max(x, edge), yp + 0.115)
            elif net == "vss":
                c.rect(MET1, x, yp - 0.115, x0 + X_TRACK_R, yp + 0.115)
                c.via1(x0 + X_TRACK_R, yp)
            else:
                xv = x0 + g["mid"]
                c.rect(MET1, min(x, xv), yp - 0.115, max(x, xv), yp + 0.115)
                c.via1(xv, yp)
                c.via2(xv, yp)
                wires.append((net, xv, yp))
    return wires


def finger_rows():
    """Rows of the three columns: match and reference pairs in a checkerboard on both
    sides of the replica, a dummy at each end of every column."""
    dummy = {"gates": "u", "pad": "vss", "dummy": True}
    outer = []
    for side in (0, 1):
        rows = [dummy]
        word = side
        for k in range(1, 17):
            if k % 2 != side:
                rows.append({"gates": "u", "mid": "mml", "outer": "vss", "pad": f"match{word}"})
                word += 2
            elif side == 1 and k == 7:
                rows.append({"gates": "u", "mid": "rmml", "outer": "vss", "pad": "ref_en"})
            elif side == 1 and k == 9:
                rows.append({"gates": "split", "mid": "rmml", "outer": "vss", "pad": "ref_en", "pad_down": "vss"})
            else:
                rows.append({"gates": "u", "mid": "rmml", "outer": "vss", "pad": "vss"})
        rows.append(dummy)
        outer.append(rows)
    replica = [dummy]
    for k in range(3):
        replica.append({"gates": "vdd", "mid": "vss", "outer": "rp", "join_up": True})
        replica.append({"gates": "vdd", "mid": "repl", "outer": "rp"})
    replica.append({"half": True, "mid": "vss", "outer": "rp", "join_up": True})
    replica.append({"half": True, "mid": "repl", "outer": "rp"})
    replica.append(dummy)
    replica = [dummy] * 4 + replica + [dummy] * 4
    return outer[0], replica, outer[1]


def tap_strip(c, x, y0, y1):
    """Vertical p-tap strip, 0.41 wide from x, on vss met1."""
    c.rect(TAP, x, y0, x + 0.41, y1)
    c.rect(PSDM, x - 0.125, y0 - 0.125, x + 0.535, y1 + 0.125)
    c.rect(LI, x + 0.12, y0, x + 0.29, y1)
    y = y0 + 0.25
    while y < y1 - 0.25:
        c.square(LICON, x + 0.205, y, 0.17)
        c.square(MCON, x + 0.205, y, 0.17)
        y += 0.51
    c.rect(MET1, x + 0.025, y0, x + 0.385, y1)


def array(c):
    """The finger array, its taps and its supply straps; returns the gate wires."""
    left, replica, right = finger_rows()
    top = (len(left) - 1) * ROW_PITCH + W_FINGER
    wires = column(c, 0, 0, left, ("mml", "rmml"))
    wires += column(c, COL_PITCH, 0, replica, ("repl", "vss"))
    wires += column(c, 2 * COL_PITCH, 0, right, ("mml", "rmml"))
    length = PAIR["length"]
    taps = [-0.68] + [k * COL_PITCH + length + 0.27 for k in range(3)]
    for x in taps:
        tap_strip(c, x, -0.3, top + 0.3)
    # rails joined to the taps beside them
    c.rect(MET1, taps[0] + 0.025, -0.3, 0.29, top + 0.3)
    c.rect(MET1, length - 0.29, -0.3, taps[1] + 0.385, top + 0.3)
    c.rect(MET1, taps[2] + 0.025, -0.3, 2 * COL_PITCH + 0.29, top + 0.3)
    c.rect(MET1, 2 * COL_PITCH + length - 0.29, -0.3, taps[3] + 0.385, top + 0.3)
    # vdd on met2 along the resistor gate contacts, vss on met1 below it
    c.rect(MET2, taps[0], -0.91, taps[3] + 0.41, -0.59)
    c.rect(MET1, taps[0], -1.6, taps[3] + 0.41, -1.2)
    for x in taps:
        c.rect(MET1, x + 0.025, -1.6, x + 0.385, -0.3)
    return wires




def contact_column(c, x, y, w):
    return c.contact_column(x, y, w)


def mos(c, x, y, w, parts, mid=MID):
    """Horizontal strip with vertical gates: parts alternate contacted nodes and gate
    lengths (node, l, node, l, node). Returns the x of each node and each gate's span."""
    nodes, gates = [], []
    pos = x
    for k, part in enumerate(parts):
        if k % 2 == 0:
            end = k in (0, len(parts) - 1)
            width = END if end else mid
            centre = pos + (0.145 if k == 0 else width - 0.145 if end else width / 2)
            nodes.append(centre)
            contact_column(c, centre, y, w)
            pos += width
        else:
            gates.append((pos, pos + part))
            c.rect(POLY, pos, y - 0.13, pos + part, y + w + 0.13)
            pos += part
    c.rect(DIFF, x, y, pos, y + w)
    return nodes, gates, pos


def via_stack(c, x, y, top=3):
    """met1 up to met3 (or met4) at one point."""
    c.via1(x, y)
    c.via2(x, y)
    if top == 4:
        c.square(VIA3, x, y, 0.2)
        c.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        c.rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def drop(c, x, y_from, y_to, top=3):
    """A met1 strip from a contact to a met3 bus, with the vias at the bus."""
    c.rect(MET1, x - 0.145, min(y_from, y_to) - 0.13, x + 0.145, max(y_from, y_to) + 0.13)
    via_stack(c, x, y_to, top)


def bus(c, y, x0, x1):
    c.rect(MET3, min(x0, x1) - 0.165, y - 0.15, max(x0, x1) + 0.165, y + 0.15)


# analog rows above the array
X_AXIS = COL_PITCH + PAIR["mid"]
Y_TOP = 17 * ROW_PITCH + W_FINGER      # top of the finger array's 18 rows
Y_BUS_A = {"repl": Y_TOP + 1.28, "mml": Y_TOP + 1.93, "rmml": Y_TOP + 2.58}
Y_QUAD = (Y_TOP + 3.68, Y_TOP + 6.88)
W_PASS, L_PASS = 2.0, 0.5
Y_EXIT = {"mmsp": Y_TOP + 6.28, "rmmsp": Y_TOP + 5.855}
Y_JOG = Y_TOP + 6.68
Y_RESET, W_RESET = Y_TOP + 4.43, 0.84
Y_INV, W_INV_N, W_INV_P = Y_TOP + 7.08, 1.68, 0.42
Y_PFET, W_CASCODE = Y_TOP + 9.68, 4.0
Y_PBIAS = Y_TOP + 7.88
Y_OUT = Y_TOP + 9.22
Y_VDD_C = Y_PFET + W_CASCODE + 1.2
Y_BUS_C = {"csm": Y_VDD_C + 0.55, "csr": Y_VDD_C + 1.2, "rc": Y_VDD_C + 1.85}
Y_SRC = Y_VDD_C + 2.7
W_SRC, L_SRC = 12.8, 0.5
SRC_PITCH = 1.84
SRC_ROWS = (["dummy", "csm", "csr", "rc", "csr", "rc", "csm", "rc", "csm", "csr", "dummy"],
            ["dummy", "rc", "csm", "rc", "csr", "csr", "csm", "csr", "csm", "dummy"])
Y_BUS_D = {"csm": Y_SRC + 2 * W_SRC + 2.2, "csr": Y_SRC + 2 * W_SRC + 2.85, "rc": Y_SRC + 2 * W_SRC + 3.5}
X_LEFT, Y_BOTTOM = -7.0, -2.0
X_PBIAS, X_VDD = -6.5, -5.8


def jog_up(c, x, dx, y_bus):
    """From the top of a cascode's source contact, sideways clear of its gate pad, then up
    to a bus."""
    y = Y_PFET + W_CASCODE + 0.05
    c.rect(MET1, x - 0.145, Y_PFET + W_CASCODE - 0.6, x + 0.145, y + 0.15)
    c.rect(MET1, min(x, x + dx) - 0.145, y - 0.15, max(x, x + dx) + 0.145, y + 0.15)
    drop(c, x + dx, y, y_bus)


def mirror(x, side):
    return x if side == "m" else 2 * X_AXIS - x


def quad(c):
    """Pass transistors at V_RES as a cross-coupled quad: the match side's two units on one
    diagonal, the reference side's on the other, the replica's pair outside them, every
    drain facing the centre. Returns the points where each net leaves."""
    xc = X_AXIS
    ya, yb = Y_QUAD
    units = [(ya, xc - 2.59, ["pbias", L_PASS, "repl"]), (ya, xc - 1.22, ["mml", L_PASS, "mmsp"]),
             (ya, xc + 0.15, ["rmmsp", L_PASS, "rmml"]),
             (yb, xc - 1.22, ["rmml", L_PASS, "rmmsp"]), (yb, xc + 0.15, ["mmsp", L_PASS, "mml"]),
             (yb, xc + 1.52, ["pbias", L_PASS, "repl"])]
    at = {}
    gates = {ya: [], yb: []}
    for y, x, parts in units:
        nodes, (gate,), _ = mos(c, x, y, W_PASS, parts)
        gates[y].append(gate)
        for net, xn in zip(parts[::2], nodes):
            at.setdefault(net, []).append((xn, y))
    for y in (ya, yb):
        c.rect(NSDM, xc - 2.59 - 0.125, y - 0.125, xc + 2.59 + 0.125, y + W_PASS + 0.125)
        # dummy gates one pitch beyond each end of the row
        first, last = gates[y][0], gates[y][-1]
        for a in (first[0] - 1.37, last[0] + 1.37):
            c.rect(POLY, a, y - 0.13, a + L_PASS, y + W_PASS + 0.13)

    # V_RES: a bar under row a and one over row b, each with its pad on the axis
    c.rect(POLY, gates[ya][0][0], ya - 0.5, gates[ya][-1][1], ya - 0.2)
    for g in gates[ya]:
        c.rect(POLY, g[0], ya - 0.5, g[1], ya)
    c.rect(POLY, gates[yb][0][0], yb + W_PASS + 0.13, gates[yb][-1][1], yb + W_PASS + 0.43)
    vres = [(xc, ya - 0.35), (xc, yb + W_PASS + 0.35)]
    for x, y in vres:
        c.licon_poly(x, y)
        c.mcon(x, y)
        via_stack(c, x, y, top=4)

    # match side: met1 across the centre; reference side: met2 across the centre
    c.rect(MET1, xc - 0.44, Y_EXIT["mmsp"] - 0.15, xc + 0.44, Y_EXIT["mmsp"] + 0.15)
    c.rect(MET1, xc - 0.44, ya + 1.0, xc - 0.15, Y_EXIT["mmsp"] + 0.15)
    c.rect(MET1, xc + 0.15, Y_EXIT["mmsp"] - 0.15, xc + 0.44, yb + 1.0)
    c.via1(xc + 0.295, ya + W_PASS - 0.3)
    c.via1(xc - 0.295, yb + 0.3)
    c.rect(MET2, xc + 0.165, ya + W_PASS - 0.46, xc + 0.425, Y_JOG)
    c.rect(MET2, xc - 0.425, Y_JOG - 0.13, xc + 0.425, Y_JOG + 0.13)
    c.rect(MET2, xc - 0.425, Y_JOG - 0.13, xc - 0.165, yb + 0.46)
    c.rect(MET1, xc + 0.15, ya + 1.0, xc + 0.44, Y_EXIT["rmmsp"] + 0.125)

    # sources down to the line buses: row a on met1, row b on met2
    drops = []
    for net in ("repl", "mml", "rmml"):
        for x, y in at[net]:
            if y == ya:
                drop(c, x, ya + 0.3, Y_BUS_A[net])
                drops.append((net, x))
    for net, x, xd in (("rmml", xc - 1.075, xc - 1.075), ("mml", xc + 1.075, xc + 1.55), ("repl", xc + 2.445, xc + 2.1)):
        c.via1(x, yb + 0.3)
        y_jog = Y_JOG if net != "repl" else Y_TOP + 2.98
        c.rect(MET2, x - 0.13, y_jog - 0.13, x + 0.13, yb + 0.46)
        c.rect(MET2, min(x, xd) - 0.13, y_jog - 0.13, max(x, xd) + 0.13, y_jog + 0.13)
        c.rect(MET2, xd - 0.13, Y_BUS_A[net] - 0.16, xd + 0.13, y_jog + 0.13)
        c.via2(xd, Y_BUS_A[net])
        drops.append((net, xd))

    # replica pass drains up to the pbias line
    x, y = [p for p in at["pbias"] if p[1] == ya][0]
    c.via1(x, ya + W_PASS - 0.3)
    c.rect(MET2, x - 0.13, ya + W_PASS - 0.46, x + 0.13, Y_PBIAS + 0.16)
    c.via2(x, Y_PBIAS, upright=True)
    x, y = [p for p in at["pbias"] if p[1] == yb][0]
    via_stack(c, x, Y_PBIAS)
    return drops, vres, [at["pbias"][0][0], at["pbias"][1][0]]


def cluster(c, side):
    """Reset, sensing inverter and cascode of one sensing point, mirrored about the axis.
    Returns the points other nets leave from."""
    xc = X_AXIS
    point, line, out, source = (("mmsp", "mml", "mm_b", "csm") if side == "m" else ("rmmsp", "rmml", "rm_b", "csr"))
    flip = side == "r"
    y_exit = Y_EXIT[point]
    found = {}

    def place(x_left, y, w, parts, mid=MID):
        length = sum(p if k % 2 else (END if k in (0, len(parts) - 1) else mid) for k, p in enumerate(parts))
        if flip:
            x_left = 2 * xc - x_left - length
            parts = parts[::-1]
        nodes, gates, end = mos(c, x_left, y, w, parts, mid)
        named = {}
        for net, xn in zip(parts[::2], nodes):
            named.setdefault(net, []).append(xn)
        return named, gates, x_left, end

    # local p-tap, tied down to the array's outer rail
    xt = mirror(xc - 5.96, side) - (0.41 if flip else 0)
    tap_strip(c, xt, Y_RESET - 0.3, Y_INV + W_INV_N)
    c.rect(MET1, xt + 0.025, Y_TOP - 0.02, xt + 0.385, Y_RESET)
    rail = -0.6 if not flip else 2 * COL_PITCH + PAIR["length"] + 0.3
    c.rect(MET1, min(xt + 0.025, rail), Y_TOP - 0.02, max(xt + 0.385, rail), Y_TOP + 0.28)
    x_tap = xt + 0.205

    # line and sensing point resets on one strip with a shared vss contact
    named, gates, x0, x1 = place(xc - 5.28, Y_RESET, W_RESET, [line, L_SWITCH, "vss", L_SWITCH, point], mid=0.36)
    c.rect(NSDM, x0 - 0.125, Y_RESET - 0.125, x1 + 0.125, Y_RESET + W_RESET + 0.125)
    drop(c, named[line][0], Y_RESET + 0.3, Y_BUS_A[line])
    found["line"] = named[line][0]
    xp = named[point][0]
    c.rect(MET1, xp - 0.145, Y_RESET + 0.3, xp + 0.145, y_exit + 0.15)
    xv = named["vss"][0]
    yv = Y_RESET + W_RESET / 2
    c.via1(xv, yv)
    c.rect(MET2, min(xv, x_tap) - 0.13, yv - 0.13, max(xv, x_tap) + 0.13, yv + 0.13)
    c.via1(x_tap, yv)
    for g in gates:
        c.rect(POLY, g[0], Y_RESET - 0.45, g[1], Y_RESET)
    c.rect(POLY, gates[0][0], Y_RESET - 0.45, gates[1][1], Y_RESET - 0.15)
    c.licon_poly(xv, Y_RESET - 0.35)
    c.mcon(xv, Y_RESET - 0.35)
    via_stack(c, xv, Y_RESET - 0.35)
    found["race_rst"] = (xv, Y_RESET - 0.35)

    # sensing inverter, gate pad on the exit
    named, (gate,), x0, x1 = place(xc - 4.6, Y_INV, W_INV_N, ["vss", L_SWITCH, out])
    c.rect(NSDM, x0 - 0.125, Y_INV - 0.125, x1 + 0.125, Y_INV + W_INV_N + 0.125)
    p_named, _, px0, px1 = place(xc - 4.6, Y_PFET, W_INV_P, ["vdd", L_SWITCH, out])
    c.rect(POLY, gate[0], y_exit, gate[1], Y_PFET)
    xg = (gate[0] + gate[1]) / 2
    c.licon_poly(xg, y_exit, upright=True)
    c.mcon(xg, y_exit)
    found["gate"] = xg
    xv = named["vss"][0]
    c.rect(MET1, min(xv, x_tap) - 0.145, Y_INV + 0.15, max(xv, x_tap) + 0.145, Y_INV + 0.45)
    xo = named[out][0]
    c.rect(MET1, xo - 0.145, Y_INV + 1.0, xo + 0.145, Y_PFET + 0.3)
    via_stack(c, xo, Y_OUT)
    found["out"] = xo
    xd = p_named["vdd"][0]
    c.rect(MET1, xd - 0.145, Y_PFET + 0.2, xd + 0.145, Y_VDD_C)
    c.via1(xd, Y_VDD_C)

    # cascode, drain down onto the exit on met2
    named, (gate,), x0, x1 = place(xc - 3.47, Y_PFET, W_CASCODE, [source, L_SWITCH, point])
    c.rect(PSDM, min(x0, px0) - 0.125, Y_PFET - 0.125, max(x1, px1) + 0.125, Y_PFET + W_CASCODE + 0.125)
    jog_up(c, named[source][0], 0.5 if flip else -0.5, Y_BUS_C[source])
    xp = named[point][0]
    c.via1(xp, Y_PFET + 0.5, lean=-1 if flip else 1)
    c.rect(MET2, xp - 0.13, y_exit - 0.16, xp + 0.13, Y_PFET + 0.66)
    c.via1(xp, y_exit)
    found["source"] = named[source][0] + (0.5 if flip else -0.5)
    xg = (gate[0] + gate[1]) / 2
    top = Y_PFET + W_CASCODE
    c.rect(POLY, gate[0], top, gate[1], top + 0.45)
    c.licon_poly(xg, top + 0.55)
    c.mcon(xg, top + 0.55)
    c.via1(xg, top + 0.55)
    c.rect(MET2, min(xg, x_tap) - 0.13, top + 0.42, max(xg, x_tap) + 0.13, top + 0.68)
    c.rect(MET2, x_tap - 0.13, Y_INV + W_INV_N - 0.3, x_tap + 0.13, top + 0.68)
    c.via1(x_tap, Y_INV + W_INV_N - 0.15)
    found["vss_m2"] = (x_tap, top + 0.55)

    # n-tap beside the pfets
    n_tap(c, xt, Y_PFET, xt + 0.41, Y_PFET + W_CASCODE)
    c.rect(MET1, xt + 0.06, Y_PFET, xt + 0.35, Y_VDD_C + 0.13)
    c.via1(x_tap, Y_VDD_C)
    return found


def n_tap(c, x0, y0, x1, y1):
    """n-tap in the n-well, licons along its length, on met1."""
    c.rect(TAP, x0, y0, x1, y1)
    c.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    vertical = y1 - y0 > x1 - x0
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    if vertical:
        c.rect(LI, xm - 0.085, y0, xm + 0.085, y1)
        y = y0 + 0.25
        while y < y1 - 0.25:
            c.square(LICON, xm, y, 0.17)
            c.square(MCON, xm, y, 0.17)
            y += 0.51
        c.rect(MET1, xm - 0.145, y0, xm + 0.145, y1)
    else:
        c.rect(LI, x0, ym - 0.085, x1, ym + 0.085)
        x = x0 + 0.25
        while x < x1 - 0.25:
            c.square(LICON, x, ym, 0.17)
            c.square(MCON, x, ym, 0.17)
            x += 0.51
        c.rect(MET1, x0, ym - 0.145, x1, ym + 0.145)


def sources(c, rise):
    """Diode and race sources as unit pfets in two rows about the axis, D facing out and
    the gates and sources meeting between the rows."""
    reach = {"C": {n: list(v) for n, v in rise.items()}, "D": {n: [] for n in Y_BUS_D}}
    y_rows = (Y_SRC, Y_SRC + W_SRC + 1.5)
    rail = Y_SRC + W_SRC + 0.75
    dummy_gates, real_gates, x_ends = [], [], []
    for row, y in zip(SRC_ROWS, y_rows):
        start = X_AXIS - len(row) * SRC_PITCH / 2 + 0.135
        flipped = y != Y_SRC
        for k, net in enumerate(row):
            x = start + k * SRC_PITCH
            nodes, (gate,), end = mos(c, x, y, W_SRC, [net, L_SRC, "vdd"])
            xd, xs = nodes
            if net == "dummy":
                # gate, drain and source on vdd
                dummy_gates.append(gate)
                gy = y - 0.55 if not flipped else y + W_SRC + 0.55
                c.rect(POLY, gate[0], min(y, gy), gate[1], max(y + W_SRC, gy))
                c.licon_poly((gate[0] + gate[1]) / 2, gy, upright=True)
                c.mcon((gate[0] + gate[1]) / 2, gy)
                c.rect(MET1, xd - 0.145, gy - 0.145, xs + 0.145, gy + 0.145)
                for xc in (xd, xs):
                    c.rect(MET1, xc - 0.145, min(gy, y + W_SRC / 2), xc + 0.145, max(gy, y + W_SRC / 2))
            else:
                real_gates.append(gate)
                if not flipped:
                    drop(c, xd, y + 0.3, Y_BUS_C[net])
                    reach["C"][net].append(xd)
                else:
                    drop(c, xd, y + W_SRC - 0.8, Y_BUS_D[net])
                    reach["D"][net].append(xd)
            # source to the vdd rail between the rows
            c.rect(MET1, xs - 0.145, min(rail, y + W_SRC / 2), xs + 0.145, max(rail, y + W_SRC / 2))
        x_ends.append((start, start + len(row) * SRC_PITCH - 0.27))
        c.rect(PSDM, start - 0.125, y - 0.125, x_ends[-1][1] + 0.125, y + W_SRC + 0.125)

    # pbias on every real gate through a plate between the rows, clear of the dummies,
    # and a neck out to the left past them
    left = max(g[1] for g in dummy_gates if g[1] < X_AXIS) + 0.21
    right = min(g[0] for g in dummy_gates if g[0] > X_AXIS) - 0.21
    c.rect(POLY, left, Y_SRC + W_SRC + 0.13, right, y_rows[1] - 0.13)
    c.rect(POLY, X_PBIAS - 0.2, rail - 0.2, left + 0.1, rail + 0.2)
    c.licon_poly(X_PBIAS, rail, upright=True)
    c.mcon(X_PBIAS, rail)
    c.via1(X_PBIAS, rail)

    # vdd rail between the rows, n-taps at both ends of each row
    x0 = min(a for a, _ in x_ends)
    x1 = max(b for _, b in x_ends)
    c.rect(MET1, x0 - 0.8, rail - 0.15, x1 + 0.8, rail + 0.15)
    for y in y_rows:
        for xt in (x0 - 0.8, x1 + 0.39):
            n_tap(c, xt, y, xt + 0.41, y + W_SRC)
            c.rect(MET1, xt + 0.06, min(y, rail), xt + 0.35, max(y + W_SRC, rail))
    for xt in (x0 - 0.8, x1 + 0.39):
        c.rect(MET1, xt + 0.06, Y_VDD_C - 0.145, xt + 0.35, Y_SRC + 0.5)
        c.via1(xt + 0.205, Y_VDD_C)
    c.rect(NWELL, x0 - 1.0, Y_PFET - 0.18, x1 + 1.0, y_rows[1] + W_SRC + 0.3)
    return reach, (x0 - 0.8, x1 + 0.8)


def capacitor(c, x0, y0, side):
    """V_RES decoupling: met3 bottom plate on vss, capm top plate up to met4."""
    c.rect(MET3, x0 - 0.14, y0 - 0.14, x0 + side + 0.14, y0 + side + 0.14)
    c.rect(CAPM, x0, y0, x0 + side, y0 + side)
    c.rect(MET4, x0, y0, x0 + side, y0 + side)
    step = 2.0
    y = y0 + 1.0
    while y < y0 + side - 0.9:
        x = x0 + 1.0
        while x < x0 + side - 0.9:
            c.square(VIA3, x, y, 0.2)
            x += step
        y += step


def replica_bias(c):
    """The replica diode's cascode and the pbias pull-up, right of the reference side."""
    xc = X_AXIS
    x = xc + 6.4
    nodes, (gate,), end = mos(c, x, Y_PFET, W_CASCODE, ["rc", L_SWITCH, "pbias"])
    rise = nodes[0] + 0.75
    jog_up(c, nodes[0], 0.75, Y_BUS_C["rc"])
    drop(c, nodes[1], Y_PFET + 0.3, Y_PBIAS)
    top = Y_PFET + W_CASCODE
    xg = (gate[0] + gate[1]) / 2
    c.rect(POLY, gate[0], top, gate[1], top + 0.45)
    c.licon_poly(xg, top + 0.55)
    c.mcon(xg, top + 0.55)
    c.via1(xg, top + 0.55)
    vss_to = xg

    x2 = end + 0.4
    nodes, (gate,), end2 = mos(c, x2, Y_PFET, W_INV_P, ["pbias", L_SWITCH, "vdd"])
    c.rect(PSDM, x - 0.125, Y_PFET - 0.125, end2 + 0.125, Y_PFET + W_CASCODE + 0.125)
    drop(c, nodes[0], Y_PFET + 0.2, Y_PBIAS)
    # source out to the right first, clear of the gate pad above
    x_up = nodes[1] + 0.52
    c.rect(MET1, nodes[1] - 0.145, Y_PFET + 0.065, x_up + 0.145, Y_PFET + 0.355)
    c.rect(MET1, x_up - 0.145, Y_PFET + 0.065, x_up + 0.145, Y_VDD_C)
    c.via1(x_up, Y_VDD_C)
    xg2 = (gate[0] + gate[1]) / 2
    c.rect(POLY, gate[0], Y_PFET + W_INV_P, gate[1], Y_PFET + W_INV_P + 0.5)
    c.licon_poly(xg2, Y_PFET + W_INV_P + 0.55)
    c.mcon(xg2, Y_PFET + W_INV_P + 0.55)
    via_stack(c, xg2, Y_PFET + W_INV_P + 0.55)
    return rise, vss_to, (xg2, Y_PFET + W_INV_P + 0.55), max(x_up, end2), [nodes[0], end - 0.145]


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = Cell("mmd_core")
    xc = X_AXIS
    wires = array(c)
    drops, vres, pbias_at = quad(c)
    sides = {side: cluster(c, side) for side in ("m", "r")}
    rc_at, vss_to, bias_en, x_right, pbias_more = replica_bias(c)

    # line buses under the quad, reached by the array's tracks
    reach = {net: [] for net in Y_BUS_A}
    tracks = {"mml": [X_TRACK_L, 2 * COL_PITCH + X_TRACK_L], "rmml": [X_TRACK_R, 2 * COL_PITCH + X_TRACK_R],
              "repl": [COL_PITCH + X_TRACK_L]}
    for net, xs in tracks.items():
        for x in xs:
            c.rect(MET2, x - 0.13, Y_TOP + 0.68, x + 0.13, Y_BUS_A[net] + 0.16)
            c.via2(x, Y_BUS_A[net])
            reach[net].append(x)
    for net, x in drops:
        reach[net].append(x)
    reach["mml"].append(sides["m"]["line"])
    reach["rmml"].append(sides["r"]["line"])
    for net, xs in reach.items():
        bus(c, Y_BUS_A[net], min(xs), max(xs))

    # sensing point exits: match side above the reference side's
    c.rect(MET1, sides["m"]["gate"] - 0.145, Y_EXIT["mmsp"] - 0.15, xc + 0.44, Y_EXIT["mmsp"] + 0.15)
    c.rect(MET1, xc + 0.15, Y_EXIT["rmmsp"] - 0.125, sides["r"]["gate"] + 0.145, Y_EXIT["rmmsp"] + 0.125)

    # race_rst on met3 across both resets, pbias on met3 over the quad
    y_rst = sides["m"]["race_rst"][1]
    bus(c, y_rst, X_LEFT, sides["r"]["race_rst"][0])
    c.label("race_rst", MET3, X_LEFT + 0.2, y_rst)
    c.rect(MET2, sides["r"]["vss_m2"][0] - 0.13, sides["r"]["vss_m2"][1] - 0.13, vss_to + 0.13, sides["r"]["vss_m2"][1] + 0.13)

    # sources in two rows above, their gates on pbias
    rise = {"csm": [sides["m"]["source"]], "csr": [sides["r"]["source"]], "rc": [rc_at]}
    src_reach, (x_src0, x_src1) = sources(c, rise)
    c.rect(MET2, X_PBIAS - 0.13, Y_PBIAS - 0.16, X_PBIAS + 0.13, Y_SRC + W_SRC + 0.75)
    c.via2(X_PBIAS, Y_PBIAS)
    bus(c, Y_PBIAS, X_PBIAS, max(pbias_more))
    x_join = x_src1 + 0.9
    for k, net in enumerate(Y_BUS_C):
        xj = x_join + 0.65 * k
        for level, buses in (("C", Y_BUS_C), ("D", Y_BUS_D)):
            src_reach[level][net].append(xj)
            c.via2(xj, buses[net])
        c.rect(MET2, xj - 0.13, Y_BUS_C[net], xj + 0.13, Y_BUS_D[net])
    for level, buses in (("C", Y_BUS_C), ("D", Y_BUS_D)):
        for net, xs in src_reach[level].items():
            bus(c, buses[net], min(xs), max(xs))

    # vdd: the rail over the pfets, down the left side to the strap under the array
    c.rect(MET2, X_VDD - 0.15, Y_VDD_C - 0.15, x_src1, Y_VDD_C + 0.15)
    c.rect(MET2, X_VDD - 0.15, -0.91, X_VDD + 0.15, Y_VDD_C + 0.15)
    c.rect(MET2, X_LEFT, -0.91, -0.59, -0.59)
    c.rect(MET1, X_LEFT, -1.6, -0.59, -1.2)

    # decoupling capacitor beside the array, vss from the tap of the third column, vres
    # from the quad's two gate pads on met4
    side = 31.5
    x_cap = x_src1 + 3.5
    capacitor(c, x_cap, 0.3, side)
    tap = 2 * COL_PITCH + PAIR["length"] + 0.27 + 0.205
    via_stack(c, tap, 25.0)
    c.rect(MET3, tap, 24.85, x_cap, 25.15)
    (xa, ya), (xb, yb) = vres
    c.rect(MET4, xa - 0.25, ya - 0.25, xb + 0.25, yb + 0.25)
    c.rect(MET4, xa - 0.25, ya - 0.25, x_cap + 2.0, ya + 0.25)
    c.rect(MET4, x_cap + 1.0, 0.3 + side - 1.0, x_cap + 2.0, ya + 0.25)

    # ports at the edges
    x_edge = x_cap + side + 0.14
    for net, x, y in wires:
        if net == "ref_en":
            c.rect(MET3, x, y - 0.15, 3 * COL_PITCH + 0.2, y + 0.15)
        else:
            c.rect(MET3, X_LEFT, y - 0.15, x, y + 0.15)
            c.label(net, MET3, X_LEFT + 0.2, y)
    ref = [y for net, _, y in wires if net == "ref_en"]
    c.rect(MET3, 3 * COL_PITCH - 0.1, Y_BOTTOM, 3 * COL_PITCH + 0.2, max(ref) + 0.15)
    c.label("ref_en", MET3, 3 * COL_PITCH + 0.05, Y_BOTTOM + 0.2)
    c.rect(MET3, X_LEFT, Y_OUT - 0.15, sides["m"]["out"], Y_OUT + 0.15)
    c.label("mm_b", MET3, X_LEFT + 0.2, Y_OUT)
    c.rect(MET3, sides["r"]["out"], Y_OUT - 0.15, x_edge, Y_OUT + 0.15)
    c.label("rm_b", MET3, x_edge - 0.2, Y_OUT)
    c.rect(MET3, bias_en[0], bias_en[1] - 0.15, x_edge, bias_en[1] + 0.15)
    c.label("bias_en", MET3, x_edge - 0.2, bias_en[1])
    c.label("vres", MET4, x_edge - 1.0, 15.0)
    c.label("vdd", MET2, X_LEFT + 0.2, -0.75)
    c.label("vss", MET1, X_LEFT + 0.2, -1.4)

    lib.add(c.cell)
    lib.write_gds(argv[1])


if __name__ == "__main__":
    main(sys.argv)
