"""Layout of the cell array tcam_array, written as GDS with gdstk.

python3 layout/tcam_array.py build/layout/tcam_array.gds
"""
import sys

import gdstk

import gds_cell
from gds_cell import (NWELL, DIFF, TAP, POLY, LICON, NPC, LI, MCON, MET1, VIA1, MET2, VIA2,
                      MET3, NSDM, PSDM)

WORDS, BITS = 16, 8

# cell pitch and the rows inside it
CELL_W, CELL_H = 8.4, 6.0
HALF_W = CELL_W / 2
Y_COMPARE, W_COMPARE = 0.6, 1.0
Y_ML = 1.1
Y_VSS = 2.45
Y_WL = 2.94
Y_N, W_N = 3.45, 0.42
Y_PAD_X, Y_PAD_XB = 4.2, 4.7
Y_BIT = 4.45
Y_P, W_P = 5.05, 0.42
Y_VDD = Y_P + W_P / 2
Y_WELL = (4.5, 5.9)
X_TAP = 0.19
X_STRIP = 1.0
END = 0.285
MID = 0.36
MID_WIDE = 0.5


class Cell(gds_cell.Cell):
    def place(self, other, x, y, mirror=False):
        if mirror:
            self.cell.add(gdstk.Reference(other.cell, (x, y), rotation=3.141592653589793, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(other.cell, (x, y)))

    # contacts with their landing pads
    def licon_diff(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def licon_poly(self, x, y, upright=False, npc=True):
        self.square(LICON, x, y, 0.17)
        if upright:
            self.rect(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        else:
            self.rect(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        if npc:
            self.rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.rect(MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.rect(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.rect(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def column(self, x, y, w, metal=False):
        """Licons down a diffusion edge at x over height w, on li; with metal, mcons and a
        met1 strip too. Returns the li's extent."""
        first, last = self.contact_column(x, y, w, metal=metal)
        return first - 0.165, last + 0.165


def strip(c, x, y, w, parts, metal=(), ends=(END, END)):
    """Horizontal diffusion strip with vertical gates. parts alternate contacted nodes and
    gates, (node, (l, mid_after)), ...: a gate is (l, width of the contact after it).
    Returns the x of each node and the span of each gate."""
    nodes, gates = [], []
    pos = x
    count = len(parts)
    for k, part in enumerate(parts):
        if k % 2 == 0:
            if k == 0:
                centre, pos = pos + 0.145, pos + ends[0]
            elif k == count - 1:
                centre, pos = pos + ends[1] - 0.145, pos + ends[1]
            else:
                width = parts[k - 1][1]
                centre, pos = pos + width / 2, pos + width
            nodes.append(centre)
            c.column(centre, y, w, metal=part in metal)
        else:
            gates.append((pos, pos + part[0]))
            c.rect(POLY, pos, y - 0.13, pos + part[0], y + w + 0.13)
            pos += part[0]
    c.rect(DIFF, x, y, pos, y + w)
    return nodes, gates, pos


# the 16T cell, drawn as its x half and the y half mirrored about the cell's axis

def half_cell():
    c = Cell("tcam_half")

    # 6T half: blx | AX1 wl | x | NX1 xb | vss | NX2 x | xb | AX2 wl | blx_b
    nodes, gates, x_end = strip(c, X_STRIP, Y_N, W_N, ["blx", (0.15, MID_WIDE), "x", (0.15, MID), "vss",
                                                         (0.15, MID_WIDE), "xb", (0.15, 0), "blx_b"])
    c_bit, c_x, c_vss, c_xb, c_bit_b = nodes
    g_ax1, g_xb, g_x, g_ax2 = gates
    c.rect(NSDM, X_STRIP - 0.125, Y_N - 0.125, x_end + 0.125, Y_N + W_N + 0.125)

    # pull-ups: x | PX1 xb | vss | PX2 x | xb, same gate centres at l=0.18
    p0 = c_x - 0.145
    p1 = c_xb + 0.145
    c.rect(DIFF, p0, Y_P, p1, Y_P + W_P)
    for x in (c_x, c_vss, c_xb):
        c.column(x, Y_P, W_P)
    for a, b in (g_xb, g_x):
        c.rect(POLY, a, Y_N - 0.13, b, Y_P)
        c.rect(POLY, a - 0.015, Y_N + W_N + 0.08, b + 0.015, Y_P + W_P + 0.13)
    c.rect(PSDM, p0 - 0.125, Y_P - 0.125, p1 + 0.125, Y_P + W_P + 0.125)
    c.mcon(c_vss, Y_VDD)

    # word line: a poly bar under the access gates, contacted at the bit line's column
    y_bar = (Y_WL - 0.14, Y_WL + 0.14)
    c.rect(POLY, c_bit - 0.165, y_bar[0], g_ax2[1], y_bar[1])
    for a, b in (g_ax1, g_ax2):
        c.rect(POLY, a, y_bar[0], b, Y_N)
    c.licon_poly(c_bit, Y_WL, npc=False)
    c.rect(NPC, c_bit - 0.185, Y_WL - 0.185, c_bit + 0.185, Y_WL + 0.185)
    c.mcon(c_bit, Y_WL)

    # cross-coupling: each pad sits on its gate, pushed away from the node that reaches it
    pad_x = g_xb[1] + 0.39
    pad_xb = g_x[0] - 0.39
    c.licon_poly(pad_x, Y_PAD_X, npc=False)
    c.licon_poly(pad_xb, Y_PAD_XB, npc=False)
    c.rect(NPC, pad_xb - 0.2, Y_PAD_X - 0.185, pad_x + 0.2, Y_PAD_XB + 0.185)
    c.rect(LI, c_x - 0.085, Y_PAD_X - 0.085, pad_x, Y_PAD_X + 0.085)
    c.rect(LI, pad_xb, Y_PAD_XB - 0.085, c_xb + 0.085, Y_PAD_XB + 0.085)
    c.rect(LI, c_x - 0.085, Y_N, c_x + 0.085, Y_P + W_P)
    c.rect(LI, c_xb - 0.085, Y_N, c_xb + 0.085, Y_P + W_P)

    # bit lines up into the gap, onto their met2 tracks
    for x in (c_bit, c_bit_b):
        c.rect(LI, x - 0.085, Y_N, x + 0.085, Y_BIT + 0.165)
        c.mcon(x, Y_BIT)
        c.via1(x, Y_BIT)
    x_search = c_bit_b + 0.5

    # compare stack: ml | CX x | mx | CSB sl_b | vss, CX under the x node
    x0 = c_x - 0.075 - END
    nodes, gates, x1 = strip(c, x0, Y_COMPARE, W_COMPARE, ["ml", (0.15, MID), "mx", (0.15, 0), "vss"])
    c_ml, c_mx, c_cvss = nodes
    g_cx, g_csb = gates
    c.rect(NSDM, x0 - 0.125, Y_COMPARE - 0.125, x1 + 0.125, Y_COMPARE + W_COMPARE + 0.125)
    c.mcon(c_ml, Y_ML)
    y_cx = Y_COMPARE + W_COMPARE + 0.4
    c.rect(POLY, g_cx[0], Y_COMPARE + W_COMPARE, g_cx[1], y_cx)
    c.licon_poly(c_x, y_cx, upright=True)
    c.rect(LI, c_x - 0.085, y_cx, c_x + 0.085, Y_N)
    y_csb = 0.2
    x_csb = (g_csb[0] + g_csb[1]) / 2
    c.rect(POLY, g_csb[0], y_csb, g_csb[1], Y_COMPARE)
    c.licon_poly(x_csb, y_csb, upright=True)
    c.mcon(x_csb, y_csb)
    c.rect(MET1, x_csb, y_csb - 0.115, x_search, y_csb + 0.115)
    c.via1(x_search, y_csb)

    # vss: compare end and the 6T's middle contact joined on li, down onto the rail
    c.rect(LI, c_cvss - 0.085, Y_COMPARE, c_cvss + 0.085, Y_VSS + 0.165)
    c.rect(LI, c_vss - 0.085, Y_VSS - 0.165, c_vss + 0.085, Y_N + W_N / 2)
    c.rect(LI, c_vss - 0.085, Y_VSS - 0.165, c_cvss + 0.085, Y_VSS + 0.165)
    c.mcon(c_vss, Y_VSS)

    # taps at the cell's edge
    c.rect(TAP, X_TAP, 0.4, X_TAP + 0.41, Y_VSS + 0.2)
    c.rect(PSDM, 0, 0.275, X_TAP + 0.535, Y_VSS + 0.325)
    c.column(X_TAP + 0.205, 0.4, Y_VSS + 0.2 - 0.4)
    c.mcon(X_TAP + 0.205, Y_VSS)
    c.rect(TAP, X_TAP, Y_P - 0.15, X_TAP + 0.41, Y_P + W_P + 0.15)
    c.rect(NSDM, 0, Y_P - 0.275, X_TAP + 0.535, Y_P + W_P + 0.275)
    c.column(X_TAP + 0.205, Y_P - 0.15, W_P + 0.3)
    c.mcon(X_TAP + 0.205, Y_VDD)

    # met2 tracks and met1 rails across the half
    for x in (c_bit, c_bit_b, x_search):
        c.rect(MET2, x - 0.1, 0, x + 0.1, CELL_H)
    for y, h in ((Y_ML, 0.15), (Y_VSS, 0.15), (Y_WL, 0.15), (Y_VDD, 0.15)):
        c.rect(MET1, 0, y - h, HALF_W, y + h)
    c.rect(NWELL, 0, Y_WELL[0], HALF_W, Y_WELL[1])
    return c, {"bit": c_bit, "bit_b": c_bit_b, "search": x_search}


def tcam_cell(half):
    c = Cell("tcam_cell")
    c.place(half, 0, 0)
    c.place(half, CELL_W, 0, mirror=True)
    return c


def via_stack(c, x, y):
    """met1 up to met3 at one point."""
    c.via1(x, y)
    c.via2(x, y)


def gate_bar(c, gates, y0, pad_x, y_diff):
    """Gates joined by a poly bar from y0 (0.27 tall) to a contacted pad at pad_x; each
    gate reaches the bar from its diffusion edge at y_diff."""
    y1 = y0 + 0.27
    a = min(min(g[0] for g in gates), pad_x - 0.165)
    b = max(max(g[1] for g in gates), pad_x + 0.165)
    c.rect(POLY, a, y0, b, y1)
    for g0, g1 in gates:
        c.rect(POLY, g0, min(y0, y_diff), g1, max(y1, y_diff))
    y = (y0 + y1) / 2
    c.licon_poly(pad_x, y)
    c.mcon(pad_x, y)
    return y


def gate_pad(c, gate, y):
    """An upright pad on one gate, extended to it, with its mcon."""
    x = (gate[0] + gate[1]) / 2
    c.rect(POLY, gate[0], min(y, Y_N), gate[1], max(y, Y_N))
    c.licon_poly(x, y, upright=True, npc=False)
    c.mcon(x, y)
    return x


def metal1(c, x0, y0, x1, y1, w=0.29):
    """A met1 wire from (x0, y0) to (x1, y1), one leg horizontal or vertical."""
    h = w / 2
    c.rect(MET1, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def metal2(c, x0, y0, x1, y1, w=0.2):
    h = w / 2
    c.rect(MET2, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def metal3(c, x0, y0, x1, y1, w=0.3):
    h = w / 2
    c.rect(MET3, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def drops(c, cols, nets, net, y_strip, depth, via=False):
    """Met1 from every contact of net on a strip down to depth below it; with via, a via1 at
    each foot. Returns the contacts' x."""
    xs = [x for x, name in zip(cols, nets) if name == net]
    for x in xs:
        metal1(c, x, y_strip - depth, x, y_strip + 0.3)
        if via:
            c.via1(x, y_strip - depth)
    return xs



# the matchline sense, one a row right of the replica column

S_VSS, S_VDD = 0.2, 5.68
S_N = 0.7
S_P = 3.5
S_WELL = (2.4, 5.45)
S_PRE, S_ENB = 1.55, 3.3
S_MATCH = 1.12
SENSE_W = 11.4
X_REPLICA = BITS * CELL_W
X_SENSE = X_REPLICA + 2.4


def sense_cell(replica=False):
    """The precharge, the skewed sense inverter and the match gate of one word; for the
    replica the gate is the copy with its enable tied on, and miss is brought out."""
    c = Cell("ml_replica_sense" if replica else "ml_sense")

    # sense inverter nfet and the match gate's two pull-downs; the replica's nfet is the
    # stronger 0.84/0.15 of its schematic
    w_ns, l_ns = (0.84, 0.15) if replica else (0.42, 0.35)
    (n_vss, n_miss), (g_ns,), end = strip(c, 1.9, S_N, w_ns, ["vss", (l_ns, 0), "miss"])
    (n_vss1, n_match, n_vss2), (g_n2, g_n1), end = strip(c, 3.3, S_N, 0.84, ["vss", (0.15, MID), "match", (0.15, 0), "vss"])
    c.rect(NSDM, 1.9 - 0.125, S_N - 0.125, end + 0.125, S_N + 0.84 + 0.125)
    for x in (n_vss, n_vss1, n_vss2):
        c.rect(LI, x - 0.085, S_VSS - 0.165, x + 0.085, S_N + 0.2)
        c.mcon(x, S_VSS)
    # a short gate brings the contact columns beside it within li spacing of its pad, so
    # that pad sits higher
    y_ns = S_N + w_ns + (0.295 if l_ns > 0.3 else 0.36)
    x_ns = (g_ns[0] + g_ns[1]) / 2
    c.rect(POLY, g_ns[0], S_N, g_ns[1], y_ns)
    c.licon_poly(x_ns, y_ns, upright=True)
    c.mcon(x_ns, y_ns)
    y_n12 = S_N + 0.84 + 0.295
    pads = []
    for g in (g_n2, g_n1):
        x = (g[0] + g[1]) / 2
        c.rect(POLY, g[0], S_N, g[1], y_n12)
        c.licon_poly(x, y_n12, upright=True, npc=False)
        c.mcon(x, y_n12)
        pads.append(x)
    c.rect(NPC, pads[0] - 0.2, y_n12 - 0.185, pads[1] + 0.2, y_n12 + 0.185)
    x_n2, x_n1 = pads

    # pfets, each strip with its gates below and its sources up on the vdd rail
    w = 1.68
    (q_ml1, q_vdd, q_ml2), q_gates, q_end = strip(c, 1.9, S_P, w, ["ml", (0.15, MID), "vdd", (0.15, 0), "ml"], metal={"ml", "vdd"})
    y_r = S_VDD - 0.5 - 1.26
    (r_vdd1, r_miss, r_vdd2), r_gates, r_end = strip(c, 3.6, y_r, 1.26, ["vdd", (0.18, MID), "miss", (0.18, 0), "vdd"], metal={"miss", "vdd"})
    if replica:
        nets, first = ["mp", "vdd", "mp", "match", "mp"], 2
    else:
        nets, first = ["mp", "vdd", "mp", "vdd", "mp", "vdd", "mp", "match", "mp", "match"], 6
    parts = [nets[0]]
    for net in nets[1:]:
        parts += [(0.18, MID), net]
    parts[-2] = (0.18, 0)
    p_cols, p_gates, p_end = strip(c, 5.4, S_P, w, parts, metal=set(nets))
    c.rect(PSDM, 1.9 - 0.125, S_P - 0.125, p_end + 0.125, S_P + w + 0.125)
    c.rect(NWELL, 0.37, S_WELL[0], p_end + 0.6, S_WELL[1])
    for x in [q_vdd, r_vdd1, r_vdd2] + [x for x, net in zip(p_cols, nets) if net == "vdd"]:
        metal1(c, x, S_P + w / 2, x, S_VDD)

    # gates of the pfets on bars below them
    y_bar = S_P - 0.47
    y_pre = gate_bar(c, q_gates, y_bar, 1.55, S_P)
    y_ps = gate_bar(c, r_gates, y_r - 0.47, 3.45, y_r)
    gate_bar(c, p_gates[:first], y_bar, 5.05, S_P)
    y_p2 = gate_bar(c, p_gates[first:], y_bar, p_end + 0.35, S_P)

    # n-tap in the well, p-tap by the pull-downs
    c.rect(TAP, 0.55, S_P + 0.1, 0.96, S_P + w - 0.1)
    c.rect(NSDM, 0.425, S_P - 0.025, 1.085, S_P + w + 0.025)
    c.column(0.755, S_P + 0.1, w - 0.2)
    c.rect(LI, 0.67, S_P + 1.0, 0.84, S_VDD + 0.165)
    c.mcon(0.755, S_VDD)
    c.rect(TAP, 0.95, 0.5, 1.36, 1.5)
    c.rect(PSDM, 0.825, 0.375, 1.485, 1.625)
    c.column(1.155, 0.5, 1.0)
    c.rect(LI, 1.07, S_VSS - 0.165, 1.24, 0.8)
    c.mcon(1.155, S_VSS)

    # ml: the precharge drains on a bar, up to the sense gates
    y_ml = S_P - 0.9
    for x in (q_ml1, q_ml2):
        metal1(c, x, y_ml, x, S_P + 0.3)
    metal1(c, 0.75, y_ml, 3.45, y_ml)
    metal1(c, 3.45, y_ml, 3.45, y_ps)
    metal1(c, x_ns, y_ns, x_ns, y_ml)
    c.via1(0.75, y_ml)
    c.via1(0.75, Y_ML)
    metal2(c, 0.75, Y_ML, 0.75, y_ml)

    # miss: the inverter's drains to both match gate inputs
    y_miss = y_r - 0.9
    metal1(c, r_miss, y_miss, r_miss, y_r + 0.3)
    metal1(c, r_miss, y_miss, 5.05, y_miss)
    c.via1(4.6, y_miss)
    y_jog = 2.3
    metal2(c, 4.6, y_miss, 4.6, y_jog)
    metal2(c, n_miss, y_jog, 4.6, y_jog)
    metal2(c, n_miss, y_jog, n_miss, S_N + 0.21)
    c.mcon(n_miss, S_N + 0.21)
    c.via1(n_miss, S_N + 0.21)
    metal2(c, x_n1, y_n12, x_n1, y_jog)
    c.via1(x_n1, y_n12)

    # mp: the series node on a bar below the strip
    y_mp = S_P - 1.05
    mp = drops(c, p_cols, nets, "mp", S_P, 1.05)
    metal1(c, mp[0], y_mp, mp[-1], y_mp)

    # match: the pull-up drains on met2, down to the pull-downs' drain on met3
    y_up = S_P - 0.55
    ups = drops(c, p_cols, nets, "match", S_P, 0.55, via=True)
    x_down = ups[0] + 0.4
    metal2(c, ups[0], y_up, max(ups[-1], x_down), y_up)
    metal2(c, x_down, y_up, x_down, S_MATCH)
    c.via2(x_down, S_MATCH)
    c.mcon(n_match, S_MATCH)
    via_stack(c, n_match, S_MATCH)
    metal3(c, n_match, S_MATCH, SENSE_W, S_MATCH)

    # pre_n and en_b on met3 the whole height of the column
    via_stack(c, 1.55, y_pre)
    metal3(c, S_PRE, 0, S_PRE, CELL_H)
    c.via1(x_n2, y_n12)
    c.rect(MET2, S_ENB - 0.14, y_n12 - 0.185, x_n2 + 0.13, y_n12 + 0.185)
    c.via2(S_ENB, y_n12)
    via_stack(c, p_end + 0.35, y_p2)
    metal3(c, S_ENB, y_p2, p_end + 0.35, y_p2)
    if replica:
        # the copy's enable side is held on: both its gates on vss
        metal3(c, S_ENB, y_n12, S_ENB, y_p2)
        metal2(c, p_end + 0.35, S_VSS, p_end + 0.35, y_p2)
        c.via1(p_end + 0.35, S_VSS)
        c.via2(4.6, y_jog)
        metal3(c, 4.6, y_jog, SENSE_W, y_jog)
    else:
        metal3(c, S_ENB, 0, S_ENB, CELL_H)

    # rails, joined to the array's at the left edge
    for y in (S_VSS, S_VDD):
        c.rect(MET1, 0, y - 0.14, SENSE_W, y + 0.14)
    c.rect(MET1, 0, Y_VSS - 0.15, 0.3, Y_VSS + 0.15)
    c.via1(0.15, Y_VSS)
    c.via1(0.15, S_VSS)
    metal2(c, 0.15, S_VSS, 0.15, Y_VSS)
    c.rect(MET1, 0, Y_VDD - 0.15, 0.44, S_VDD + 0.14)
    c.rect(MET1, 0, Y_ML - 0.15, 0.9, Y_ML + 0.15)
    return c


# the replica word: its sense chain's own end, the slots of its row and the SL loads

# the inverter from miss to high, as in the replica's schematic
W_PH, W_NH = 2.1, 0.55


def replica_tail():
    """ml_done = NOT miss AND NOT rmatch, and the loads of one match wire, right of the
    replica's sense chain."""
    c = Cell("ml_replica_tail")

    # pull-downs
    (t_vss1, t_high), (g_nh,), _ = strip(c, 0.6, S_N, W_NH, ["vss", (0.15, 0), "high"])
    (t_vss2, t_dl), (g_nd,), _ = strip(c, 1.8, S_N, 0.42, ["vss", (0.15, 0), "dl"])
    f_cols, f_gates, _ = strip(c, 3.0, S_N, 0.42, ["vss", (0.15, MID), "vss", (0.15, 0), "vss"])
    b2_cols, b2_gates, b2_end = strip(c, 5.0, S_N, 1.05, ["vss", (0.15, MID), "md", (0.15, MID), "vss", (0.15, MID),
                                                          "md", (0.15, 0), "vss"], metal={"md"})
    (b1_md, b1_vss), (g_b1,), b1_end = strip(c, 7.8, S_N, 1.26, ["md", (0.15, 0), "vss"], metal={"md"})
    c.rect(NSDM, 0.475, S_N - 0.125, b1_end + 0.125, S_N + 1.26 + 0.125)
    for x in [t_vss1, t_vss2, b1_vss] + f_cols + [b2_cols[0], b2_cols[2], b2_cols[4]]:
        c.rect(LI, x - 0.085, S_VSS - 0.165, x + 0.085, S_N + 0.2)
        c.mcon(x, S_VSS)

    # pull-ups, gates below, sources on the vdd rail
    y_small = S_VDD - 0.5 - 0.84
    y_ph = S_VDD - 0.5 - W_PH
    (p_vdd1, p_high), (g_ph,), _ = strip(c, 0.6, y_ph, W_PH, ["vdd", (0.15, 0), "high"], metal={"vdd"})
    (p_vdd2, p_dl), (g_pd,), _ = strip(c, 1.785, y_small, 0.84, ["vdd", (0.18, 0), "dl"], metal={"vdd"})
    y_big = S_VDD - 0.5 - 1.26
    nets = ["dp", "vdd"] * 4 + ["dp"] + ["md", "dp"] * 4
    parts = [nets[0]]
    for net in nets[1:]:
        parts += [(0.15, MID), net]
    parts[-2] = (0.15, 0)
    b_cols, b_gates, b_end = strip(c, 4.5, y_big, 1.26, parts, metal=set(nets))
    c.rect(PSDM, 0.475, y_ph - 0.125, 2.66, S_VDD - 0.5 + 0.125)
    c.rect(PSDM, 4.375, y_big - 0.125, b_end + 0.125, S_VDD - 0.5 + 0.125)
    c.rect(NWELL, 0.3, S_WELL[0], b_end + 1.0, S_WELL[1])
    for x in [p_vdd1, p_vdd2] + [x for x, net in zip(b_cols, nets) if net == "vdd"]:
        metal1(c, x, S_VDD - 0.9, x, S_VDD)

    # inverter and load inverter: gates straight through, drains joined on li
    for (n0, n1), w_n, y_p in ((g_nh, W_NH, y_ph), (g_nd, 0.42, y_small)):
        c.rect(POLY, n0, S_N + w_n, n1, y_p - 0.13)
    for x_n, x_p, y_p in ((t_high, p_high, y_ph), (t_dl, p_dl, y_small)):
        c.rect(LI, min(x_n, x_p) - 0.085, S_N + 0.2, max(x_n, x_p) + 0.085, y_p + 0.6)
    y_pad = S_N + 0.42 + 0.295
    pads = {}
    for name, g in (("f0", f_gates[0]), ("f1", f_gates[1])):
        x = (g[0] + g[1]) / 2
        c.rect(POLY, g[0], S_N + 0.42, g[1], y_pad)
        c.licon_poly(x, y_pad, upright=True, npc=False)
        c.mcon(x, y_pad)
        pads[name] = x
    c.rect(NPC, pads["f0"] - 0.185, y_pad - 0.185, pads["f1"] + 0.185, y_pad + 0.185)

    # the two inverters' gates reach their pads on arms to the left, clear of the drains
    y_arm = 2.0
    for name, g in (("miss", g_nh), ("rmatch", g_nd)):
        x = g[0] - 0.435
        c.rect(POLY, x, y_arm - 0.135, g[1], y_arm + 0.135)
        c.licon_poly(x, y_arm)
        c.mcon(x, y_arm)
        pads[name] = x

    # miss in on met3, down to the inverter
    y_miss = 2.3
    metal3(c, 0, y_miss, pads["miss"], y_miss)
    c.via2(pads["miss"], y_miss)
    c.via1(pads["miss"], y_arm)

    # rmatch in on met3 to every gate it loads
    c.rect(MET3, 0, S_MATCH - 0.15, b_end + 0.8, S_MATCH + 0.48)
    for name in ("f0", "f1"):
        via_stack(c, pads[name], y_pad)
    via_stack(c, pads["rmatch"], y_arm)
    metal3(c, pads["rmatch"], S_MATCH, pads["rmatch"], y_arm, w=0.34)
    y_b1 = S_N + 1.26 + 0.2
    x_b1 = b1_end + 0.35
    gate_bar(c, [g_b1], y_b1, x_b1, S_N + 1.26)
    via_stack(c, x_b1, y_b1 + 0.135)
    metal3(c, x_b1, S_MATCH, x_b1, y_b1 + 0.135, w=0.34)
    y_gate = y_big - 0.47
    x_b2 = b_end + 0.35
    y_pb2 = gate_bar(c, b_gates[8:], y_gate, x_b2, y_big)
    via_stack(c, x_b2, y_pb2)
    metal3(c, x_b2, S_MATCH, x_b2, y_pb2, w=0.34)

    # high to both gates of its own pair
    y_high = 2.7
    c.mcon(t_high, y_high)
    c.via1(t_high, y_high)
    c.rect(LI, t_high - 0.085, S_N + 0.2, t_high + 0.085, y_ph + 0.4)
    y_nb2 = S_N + 1.05 + 0.2
    x_nb2 = 5.0 - 0.35
    y_pad_b2 = gate_bar(c, b2_gates, y_nb2, x_nb2, S_N + 1.05)
    c.via1(x_nb2, y_pad_b2)
    y_pb1 = gate_bar(c, b_gates[:8], y_gate, 4.15, y_big)
    c.via1(4.15, y_pb1)
    metal2(c, t_high, y_high, x_nb2, y_high)
    metal2(c, x_nb2, y_pad_b2, x_nb2, y_high)
    metal2(c, 4.15, y_high, 4.15, y_pb1)

    # dp on a met1 bar below the pull-ups
    y_dp = y_big - 1.05
    dps = drops(c, b_cols, nets, "dp", y_big, 1.05)
    metal1(c, dps[0], y_dp, dps[-1], y_dp)

    # ml_done: pull-ups on a met2 bar, pull-downs on another, up to the top edge
    y_up = y_big - 0.55
    ups = drops(c, b_cols, nets, "md", y_big, 0.55, via=True)
    x_edge = ups[-1] + 0.4
    metal2(c, 8.4, y_up, x_edge, y_up)
    y_md = 2.35
    downs = [b2_cols[1], b2_cols[3], b1_md]
    for x in downs:
        metal1(c, x, S_N + 0.5, x, y_md)
        c.via1(x, y_md)
    metal2(c, downs[0], y_md, 8.4, y_md)
    metal2(c, 8.4, y_md, 8.4, y_up)
    metal2(c, x_edge, y_up, x_edge, CELL_H)

    # taps
    c.rect(TAP, 3.1, S_P + 0.1, 3.51, y_big + 1.1)
    c.rect(NSDM, 2.975, S_P - 0.025, 3.635, y_big + 1.225)
    c.column(3.305, S_P + 0.1, y_big + 1.0 - S_P)
    c.rect(LI, 3.22, S_P + 0.5, 3.39, S_VDD + 0.165)
    c.mcon(3.305, S_VDD)
    x_ptap = x_b1 + 0.5
    c.rect(TAP, x_ptap, 0.5, x_ptap + 0.41, 1.5)
    c.rect(PSDM, x_ptap - 0.125, 0.375, x_ptap + 0.535, 1.625)
    c.column(x_ptap + 0.205, 0.5, 1.0)
    c.rect(LI, x_ptap + 0.12, S_VSS - 0.165, x_ptap + 0.29, 0.8)
    c.mcon(x_ptap + 0.205, S_VSS)

    for y in (S_VSS, S_VDD):
        c.rect(MET1, 0, y - 0.14, x_b2 + 0.8, y + 0.14)
    return c, x_edge


R_STRIP = 1.0


def replica_slot(miss_stack):
    """One bit slot of the replica row: a matching bit's stack and an off stack on rml, or,
    in the last slot, the miss stack and the off stack."""
    c = Cell("ml_replica_slot_miss" if miss_stack else "ml_replica_slot")
    y_pad = Y_COMPARE + W_COMPARE + 0.4
    if not miss_stack:
        cols, gates, end = strip(c, R_STRIP, Y_COMPARE, W_COMPARE, ["vss", (0.15, MID), "lm", (0.15, MID), "rml",
                                                                     (0.15, 0), "vss"], ends=(0.6, 0.6))
        c.rect(NSDM, R_STRIP - 0.125, Y_COMPARE - 0.125, end + 0.125, Y_COMPARE + W_COMPARE + 0.125)
        pads = []
        for g in gates:
            x = (g[0] + g[1]) / 2
            c.rect(POLY, g[0], Y_COMPARE + W_COMPARE, g[1], y_pad)
            c.licon_poly(x, y_pad, upright=True, npc=False)
            c.mcon(x, y_pad)
            pads.append(x)
        c.rect(NPC, pads[0] - 0.2, y_pad - 0.185, pads[-1] + 0.2, y_pad + 0.185)
        for x in (pads[0], pads[2]):
            metal1(c, x, y_pad, x, Y_VSS)
        c.via1(pads[1], y_pad)
        metal2(c, pads[1], y_pad, pads[1], Y_VDD)
        c.via1(pads[1], Y_VDD)
        for x in (cols[0], cols[3]):
            c.rect(LI, x - 0.085, Y_COMPARE, x + 0.085, Y_VSS + 0.165)
            c.mcon(x, Y_VSS)
        c.mcon(cols[2], Y_ML)
    else:
        w = 1.6
        cols, gates, end = strip(c, R_STRIP, Y_COMPARE, w, ["vss", (0.15, MID), "rm", (0.15, 0), "rml"], ends=(0.6, END))
        c.rect(NSDM, R_STRIP - 0.125, Y_COMPARE - 0.125, end + 0.125, Y_COMPARE + w + 0.125)
        y_low = 0.2
        pads = []
        for g in gates:
            x = (g[0] + g[1]) / 2
            c.rect(POLY, g[0], y_low, g[1], Y_COMPARE)
            c.licon_poly(x, y_low, upright=True, npc=False)
            c.mcon(x, y_low)
            pads.append(x)
        c.rect(NPC, pads[0] - 0.2, y_low - 0.185, pads[-1] + 0.2, y_low + 0.185)
        via_stack(c, pads[0], y_low)
        metal3(c, pads[0], y_low, CELL_W, y_low)
        c.via1(pads[1], y_low)
        metal2(c, pads[1], y_low, pads[1], Y_VDD)
        c.via1(pads[1], Y_VDD)
        c.rect(LI, cols[0] - 0.085, Y_COMPARE, cols[0] + 0.085, Y_VSS + 0.165)
        c.mcon(cols[0], Y_VSS)
        c.mcon(cols[2], Y_ML)

        # the eighth off stack in the other half
        x0 = HALF_W + 0.67
        cols, (g,), end = strip(c, x0, Y_COMPARE, W_COMPARE, ["rml", (0.15, 0), "vss"], ends=(END, 0.6))
        c.rect(NSDM, x0 - 0.125, Y_COMPARE - 0.125, end + 0.125, Y_COMPARE + W_COMPARE + 0.125)
        x = (g[0] + g[1]) / 2
        c.rect(POLY, g[0], Y_COMPARE + W_COMPARE, g[1], y_pad)
        c.licon_poly(x, y_pad, upright=True)
        c.mcon(x, y_pad)
        metal1(c, x, y_pad, x, Y_VSS)
        c.rect(LI, cols[1] - 0.085, Y_COMPARE, cols[1] + 0.085, Y_VSS + 0.165)
        c.mcon(cols[1], Y_VSS)
        c.mcon(cols[0], Y_ML)

    # p-tap, rails and the bit line tracks that pass through to the top edge
    c.rect(TAP, X_TAP, 0.4, X_TAP + 0.41, Y_VSS + 0.2)
    c.rect(PSDM, 0, 0.275, X_TAP + 0.535, Y_VSS + 0.325)
    c.column(X_TAP + 0.205, 0.4, Y_VSS + 0.2 - 0.4)
    c.mcon(X_TAP + 0.205, Y_VSS)
    for y in (Y_ML, Y_VSS, Y_VDD):
        c.rect(MET1, 0, y - 0.15, CELL_W, y + 0.15)
    return c


X_RSL = X_REPLICA + 1.275


def replica_load():
    """One of the 15 gates that load the replica's search line, in the replica column."""
    c = Cell("rsl_load")
    x0 = 0.6
    cols, (g,), end = strip(c, x0, Y_COMPARE, W_COMPARE, ["vss", (0.15, 0), "vss"], ends=(0.6, 0.6))
    c.rect(NSDM, x0 - 0.125, Y_COMPARE - 0.125, end + 0.125, Y_COMPARE + W_COMPARE + 0.125)
    y_pad = Y_COMPARE + W_COMPARE + 0.4
    x = (g[0] + g[1]) / 2
    c.rect(POLY, g[0], Y_COMPARE + W_COMPARE, g[1], y_pad)
    c.licon_poly(x, y_pad, upright=True)
    c.mcon(x, y_pad)
    c.via1(x, y_pad)
    for xc in cols:
        c.rect(LI, xc - 0.085, Y_COMPARE, xc + 0.085, Y_VSS + 0.165)
        c.mcon(xc, Y_VSS)
    return c


# the search-line drivers, one a column under the array

D_X0 = 1.2
D_VSS_TOP, D_VDD, D_VSS = -0.45, -4.58, -9.03
D_A, D_D, D_C, D_B = -1.8, -4.13, -6.14, -8.58
D_PAD_AD, D_PAD_CB = -2.015, -6.5
D_WELL = (-6.35, -2.2)
D_NT = 0.85
D_OUT = -2.2
D_LANE = 3.95
D_KEY_N, D_KEY_P = -9.9, -11.44
D_KEY_PAD, D_KEY_VDD = -11.8, -12.25
D_BOTTOM = -12.6


def driver_half(x_out):
    """One side of a driver: a NAND of sl_en and its input, and the output inverter onto
    the search line track at x_out."""
    c = Cell("sl_driver_half")
    x0 = D_X0

    # output inverter, the nfet over the pfet with their gates joined in the gap
    a_cols, a_gates, a_end = strip(c, x0, D_A, 1.05, ["vss", (0.15, MID), "out", (0.15, MID), "vss", (0.15, MID),
                                                      "out", (0.15, MID), "vss"], metal={"vss", "out"})
    d_cols, d_gates, d_end = strip(c, x0 - 0.015, D_D, 1.68, ["vdd", (0.18, 0.33), "out", (0.18, 0.33), "vdd",
                                                               (0.18, 0.33), "out", (0.18, 0), "vdd"],
                                   metal={"vdd", "out"})
    c.rect(NSDM, x0 - 0.125, D_A - 0.125, a_end + 0.125, D_A + 1.05 + 0.125)
    c.rect(PSDM, x0 - 0.14, D_D - 0.125, d_end + 0.125, D_D + 1.68 + 0.125)
    y_bar = D_PAD_AD - 0.135
    c.rect(POLY, D_NT - 0.165, y_bar, a_gates[-1][1], y_bar + 0.27)
    for (a0, a1), (d0, d1) in zip(a_gates, d_gates):
        c.rect(POLY, a0, y_bar, a1, D_A)
        c.rect(POLY, d0, D_D + 1.68, d1, y_bar + 0.27)
    c.licon_poly(D_NT, D_PAD_AD)
    c.mcon(D_NT, D_PAD_AD)
    c.via1(D_NT, D_PAD_AD)
    for k in (1, 3):
        metal1(c, a_cols[k], D_A + 0.3, a_cols[k], D_D + 1.68 - 0.3)
    metal1(c, a_cols[1], D_OUT, x_out, D_OUT)
    c.via1(x_out, D_OUT)
    metal2(c, x_out, D_OUT, x_out, 0)
    for k in (0, 2, 4):
        metal1(c, a_cols[k], D_A + 0.5, a_cols[k], D_VSS_TOP)
        metal1(c, d_cols[k], D_D + 1.0, d_cols[k], D_VDD)

    # NAND, its pfets over its nfets with the gates running through
    c_cols, c_gates, c_end = strip(c, x0, D_C, 1.26, ["nt", (0.15, MID), "vdd", (0.15, 0), "nt"], metal={"nt", "vdd"})
    b_cols, b_gates, b_end = strip(c, x0, D_B, 1.68, ["nt", (0.15, MID), "st", (0.15, 0), "vss"], metal={"nt", "vss"})
    c.rect(PSDM, x0 - 0.14, D_C - 0.125, c_end + 0.125, D_C + 1.26 + 0.125)
    c.rect(NSDM, x0 - 0.125, D_B - 0.125, b_end + 0.125, D_B + 1.68 + 0.125)
    pads = []
    for (c0, c1), (b0, b1) in zip(c_gates, b_gates):
        c.rect(POLY, b0, D_B + 1.68, b1, D_C)
        x = (b0 + b1) / 2
        c.licon_poly(x, D_PAD_CB, upright=True, npc=False)
        c.mcon(x, D_PAD_CB)
        pads.append(x)
    c.rect(NPC, pads[0] - 0.2, D_PAD_CB - 0.185, pads[1] + 0.2, D_PAD_CB + 0.185)
    x_en, x_in = pads
    via_stack(c, x_en, D_PAD_CB)
    c.via1(x_in, D_PAD_CB)
    metal2(c, x_in, D_PAD_CB, D_LANE, D_PAD_CB)
    metal1(c, c_cols[1], D_C + 0.5, c_cols[1], D_VDD)
    metal1(c, b_cols[2], D_B + 0.5, b_cols[2], D_VSS)
    y_c = D_C + 0.63
    y_b = D_B + 0.84
    for x, y in ((c_cols[0], y_c), (c_cols[2], y_c), (b_cols[0], y_b)):
        c.via1(x, y)
    metal2(c, D_NT, y_c, c_cols[2], y_c)
    metal2(c, D_NT, y_b, b_cols[0], y_b)
    metal2(c, D_NT, y_b, D_NT, D_PAD_AD)

    # taps at the outer edge, where they join the neighbour's; their implants reach 0.125
    # past it, so that the first and last drivers' taps are enclosed at the array's ends too
    c.rect(TAP, 0, D_A, 0.41, D_A + 1.05)
    c.rect(TAP, 0, D_B, 0.41, D_B + 1.68)
    for y, h in ((D_A, 1.05), (D_B, 1.68)):
        c.rect(PSDM, -0.125, y - 0.125, 0.535, y + h + 0.125)
        c.column(0.205, y, h)
    c.rect(LI, 0.12, D_A + 0.5, 0.29, D_VSS_TOP + 0.165)
    c.mcon(0.205, D_VSS_TOP)
    c.rect(LI, 0.12, D_VSS - 0.165, 0.29, D_B + 0.5)
    c.mcon(0.205, D_VSS)
    c.rect(TAP, 0, -6.0, 0.41, -2.6)
    c.rect(NSDM, -0.125, -6.125, 0.535, -2.475)
    c.column(0.205, -6.0, 3.4)
    c.mcon(0.205, D_VDD)
    c.rect(NWELL, -0.18, D_WELL[0], HALF_W, D_WELL[1])

    # rails
    for y in (D_VSS_TOP, D_VDD, D_VSS):
        c.rect(MET1, 0, y - 0.14, HALF_W, y + 0.14)
    c.rect(MET3, 0, D_PAD_CB - 0.15, HALF_W, D_PAD_CB + 0.15)
    return c


def sl_driver(half, x_out):
    """Both sides and the key inverter between them; the complement side on the left."""
    c = Cell("sl_driver")
    c.place(half, 0, 0)
    c.place(half, CELL_W, 0, mirror=True)
    x_key = CELL_W - D_LANE

    # key inverter, the nfet over the pfet
    (n_out, n_vss), (g_n,), n_end = strip(c, 3.805, D_KEY_N, 0.42, ["key_b", (0.15, 0), "vss"], metal={"key_b", "vss"})
    (p_out, p_vdd), (g_p,), p_end = strip(c, 3.79, D_KEY_P, 0.84, ["key_b", (0.18, 0), "vdd"], metal={"key_b", "vdd"})
    c.rect(NSDM, 3.805 - 0.125, D_KEY_N - 0.125, n_end + 0.125, D_KEY_N + 0.42 + 0.125)
    c.rect(PSDM, 3.79 - 0.125, D_KEY_P - 0.125, p_end + 0.125, D_KEY_P + 0.84 + 0.125)
    c.rect(POLY, g_n[0], D_KEY_P + 0.84, g_n[1], D_KEY_N)
    x_g = (g_p[0] + g_p[1]) / 2
    c.rect(POLY, g_p[0], D_KEY_PAD, g_p[1], D_KEY_P)
    c.licon_poly(x_g, D_KEY_PAD, upright=True)
    c.mcon(x_g, D_KEY_PAD)
    c.via1(x_g, D_KEY_PAD)
    c.rect(MET1, min(n_out, p_out) - 0.145, D_KEY_P + 0.2, max(n_out, p_out) + 0.145, D_KEY_N + 0.2)
    metal1(c, n_vss, D_KEY_N + 0.2, n_vss, D_VSS)
    c.rect(LI, p_vdd, D_KEY_P + 0.335, 5.055, D_KEY_P + 0.505)
    c.rect(TAP, 4.85, D_KEY_P, 5.26, D_KEY_P + 0.84)
    c.rect(NSDM, p_end + 0.125, D_KEY_P - 0.125, 5.385, D_KEY_P + 0.965)
    c.column(5.055, D_KEY_P, 0.84)
    c.rect(LI, 4.97, D_KEY_VDD - 0.165, 5.14, D_KEY_P + 0.4)
    c.mcon(5.055, D_KEY_VDD)
    c.rect(NWELL, 3.4, D_KEY_P - 0.18, 5.44, D_KEY_P + 1.02)
    c.rect(MET1, 0, D_KEY_VDD - 0.14, CELL_W, D_KEY_VDD + 0.14)

    # key_b down its lane to the inverter, key down its lane to the gate and the edge
    y_b = D_KEY_P + 0.34
    metal2(c, D_LANE, D_PAD_CB, D_LANE, y_b)
    c.via1(D_LANE, y_b)
    metal2(c, x_key, D_PAD_CB, x_key, D_BOTTOM)
    c.rect(MET2, x_g - 0.13, D_KEY_PAD - 0.16, x_key, D_KEY_PAD + 0.16)
    return c


def en_inverter():
    """en_b = NOT match_en for the 16 match gates, right of the replica's driver."""
    c = Cell("en_inverter")
    x0 = D_X0
    # twelve 0.84 pull-down fingers: en_b falls, and the race's fingers turn on, sooner
    parts = ["vss"]
    for k in range(12):
        parts += [(0.15, MID), "out" if k % 2 == 0 else "vss"]
    a_cols, a_gates, a_end = strip(c, x0, D_A, 0.84, parts, metal={"vss", "out"})
    d_cols, d_gates, d_end = strip(c, x0, D_D, 1.68, ["vdd", (0.15, MID), "out", (0.15, MID), "vdd",
                                                       (0.15, MID), "out", (0.15, MID), "vdd"], metal={"vdd", "out"})
    c.rect(NSDM, x0 - 0.125, D_A - 0.125, a_end + 0.125, D_A + 0.84 + 0.125)
    c.rect(PSDM, x0 - 0.125, D_D - 0.125, d_end + 0.125, D_D + 1.68 + 0.125)
    y_bar = D_PAD_AD - 0.135
    c.rect(POLY, D_NT - 0.165, y_bar, a_gates[-1][1], y_bar + 0.27)
    for a0, a1 in a_gates:
        c.rect(POLY, a0, y_bar, a1, D_A)
    for d0, d1 in d_gates:
        c.rect(POLY, d0, D_D + 1.68, d1, y_bar + 0.27)
    c.licon_poly(D_NT, D_PAD_AD)
    c.mcon(D_NT, D_PAD_AD)
    c.via1(D_NT, D_PAD_AD)
    metal2(c, D_NT, D_PAD_AD, D_NT, D_BOTTOM)
    for k in (1, 3):
        metal1(c, a_cols[k], D_A + 0.3, a_cols[k], D_D + 1.68 - 0.3)
    for k in range(5, len(a_cols), 2):
        metal1(c, a_cols[k], D_A + 0.3, a_cols[k], D_OUT)
    x_out = a_end + 0.5
    metal1(c, a_cols[1], D_OUT, x_out, D_OUT)
    via_stack(c, x_out, D_OUT)
    metal3(c, x_out, D_OUT, x_out, D_BOTTOM)
    for k in range(0, len(a_cols), 2):
        metal1(c, a_cols[k], D_A + 0.4, a_cols[k], D_VSS_TOP)
    for k in (0, 2, 4):
        metal1(c, d_cols[k], D_D + 1.0, d_cols[k], D_VDD)
    c.rect(TAP, 0, D_A, 0.41, D_A + 0.84)
    c.rect(PSDM, 0, D_A - 0.125, 0.535, D_A + 0.965)
    c.column(0.205, D_A, 0.84)
    c.rect(LI, 0.12, D_A + 0.5, 0.29, D_VSS_TOP + 0.165)
    c.mcon(0.205, D_VSS_TOP)
    c.rect(TAP, 0, -6.0, 0.41, -2.6)
    c.rect(NSDM, 0, -6.125, 0.535, -2.475)
    c.column(0.205, -6.0, 3.4)
    c.mcon(0.205, D_VDD)
    c.rect(NWELL, -0.18, D_WELL[0], d_end + 0.3, D_WELL[1])
    for y in (D_VSS_TOP, D_VDD):
        c.rect(MET1, 0, y - 0.14, x_out + 0.4, y + 0.14)
    return c, x_out


def via3(c, x, y):
    c.square((70, 44), x, y, 0.2)
    c.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    c.rect((71, 20), x - 0.25, y - 0.25, x + 0.25, y + 0.25)


Y_PORTS = 47.5

# Tracks 1.6 um apart and serpentine legs 1.2 um apart: at 0.8 and 0.6 the wires that climb
# far took up to 1.6 times the capacitance of those that fold, for the same length.
LEG_PITCH, TRACK_PITCH = 1.2, 1.6


def match_wires(c, x_start):
    """Each word's match wire from the sense column's edge to its port on the right edge,
    all of one length. Ports sit on met4 at the detector's 1.7 um pitch about the middle of
    the rows; each word climbs a met2 track of its own, and the words that climb less take
    the difference in a met2 serpentine in their own row, so that the extra length sits on the
    same metal as the climb it stands for."""
    ports = [Y_PORTS + (i - (WORDS - 1) / 2) * 1.7 for i in range(WORDS)]
    rows = [i * CELL_H + S_MATCH for i in range(WORDS)]
    climb = [abs(p - y) for p, y in zip(ports, rows)]
    longest = max(climb)

    # A row's met3 runs left of its track and a port's met3 landing sits on its track, so a
    # track whose landing would meet another row's met3 goes right of that row's track.
    order = list(range(WORDS))
    for _ in range(WORDS):
        for i in range(WORDS):
            for j in range(WORDS):
                if i != j and abs(ports[i] - rows[j]) < 0.75 and order.index(j) > order.index(i):
                    order.remove(j)
                    order.insert(order.index(i), j)
    x_zone = x_start + 0.5
    x_channel = x_zone + 10 * LEG_PITCH + 1.0
    x_track = {word: x_channel + k * TRACK_PITCH for k, word in enumerate(order)}
    x_edge = x_channel + WORDS * TRACK_PITCH + 0.5
    lengths = []
    for i in range(WORDS):
        y, x_t, extra = rows[i], x_track[i], longest - climb[i]
        metal3(c, x_start, y, x_zone, y, w=0.34)
        c.via2(x_zone, y)
        x = x_zone
        periods = int(extra / 8.0) + (1 if extra > 1e-6 else 0)
        if periods:
            h = round(extra / (2 * periods) / 0.005) * 0.005
            for _ in range(periods):
                metal2(c, x, y, x, y + h, w=0.3)
                metal2(c, x, y + h, x + LEG_PITCH, y + h, w=0.3)
                metal2(c, x + LEG_PITCH, y + h, x + LEG_PITCH, y, w=0.3)
                metal2(c, x + LEG_PITCH, y, x + 2 * LEG_PITCH, y, w=0.3)
                x += 2 * LEG_PITCH
        x_back = x_zone + 10 * LEG_PITCH + 0.5
        metal2(c, x, y, x_back, y, w=0.3)
        c.via2(x_back, y)
        x = x_back
        metal3(c, x, y, x_t, y, w=0.34)
        c.via2(x_t, y)
        metal2(c, x_t, y, x_t, ports[i])
        c.via2(x_t, ports[i])
        via3(c, x_t, ports[i])
        c.rect((71, 20), x_t - 0.25, ports[i] - 0.15, x_edge, ports[i] + 0.15)
        c.label(f"match{i}", (71, 20), x_edge - 0.1, ports[i])
        lengths.append(x_edge - x_start + climb[i] + (2 * periods * h if periods else 0))
    return x_edge, lengths


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    half, tracks = half_cell()
    cell = tcam_cell(half)
    sense = sense_cell()
    replica_sense = sense_cell(replica=True)
    tail, x_done = replica_tail()
    dhalf = driver_half(tracks["search"])
    driver = sl_driver(dhalf, tracks["search"])
    inverter, x_en_b = en_inverter()
    slot = replica_slot(False)
    slot_miss = replica_slot(True)
    load = replica_load()
    top = Cell("tcam_array")
    y_replica = WORDS * CELL_H
    y_top = y_replica + CELL_H

    # drivers, the replica's beside them, and en_b's inverter
    for j in range(BITS + 1):
        top.place(driver, j * CELL_W, 0)
    x_inv = X_REPLICA + CELL_W
    top.place(inverter, x_inv, 0)

    # words, their sense chains and the loads on the replica's search line
    for i in range(WORDS):
        y = i * CELL_H
        for j in range(BITS):
            top.place(cell, j * CELL_W, y)
        top.place(sense, X_SENSE, y)
        if i < WORDS - 1:
            top.place(load, X_REPLICA, y)

    # replica row
    for j in range(BITS):
        top.place(slot_miss if j == BITS - 1 else slot, j * CELL_W, y_replica)
    top.place(replica_sense, X_SENSE, y_replica)
    top.place(tail, X_SENSE + SENSE_W, y_replica)
    for j in range(BITS):
        for x in (tracks["bit"], tracks["bit_b"], tracks["search"]):
            for xm in (x, CELL_W - x):
                metal2(top, j * CELL_W + xm, y_replica, j * CELL_W + xm, y_top)

    # Rails cross the replica column, the word lines too, and the replica's search line has
    # grounded tracks at a real search line's spacing on both sides, so that it carries a
    # real line's wiring load.
    for i in range(WORDS + 1):
        for y in (Y_ML, Y_VSS, Y_VDD):
            top.rect(MET1, X_REPLICA, i * CELL_H + y - 0.15, X_SENSE, i * CELL_H + y + 0.15)
        if i < WORDS:
            y = i * CELL_H + Y_WL
            top.rect(MET1, X_REPLICA, y - 0.15, X_SENSE - 0.2, y + 0.15)
    for x in (X_RSL - 0.5, X_RSL + 0.63):
        metal2(top, x, 0, x, y_replica - 0.3)
        for i in range(WORDS):
            top.via1(x, i * CELL_H + Y_VSS)

    # the replica's search line: driver output over to its column, up to the miss stack
    x_sl = X_REPLICA + CELL_W - tracks["search"]
    y_jog = -0.6
    top.via2(x_sl, y_jog)
    top.via2(X_RSL, y_jog)
    metal3(top, X_RSL, y_jog, x_sl, y_jog)
    y_miss_gate = y_replica + 0.2
    metal2(top, X_RSL, y_jog, X_RSL, y_miss_gate)
    top.via2(X_RSL, y_miss_gate)
    metal3(top, (BITS - 1) * CELL_W + CELL_W - 0.2, y_miss_gate, X_RSL, y_miss_gate)
    x_key = X_REPLICA + CELL_W - D_LANE
    top.via1(x_key, D_KEY_VDD - 0.2)

    # en_b from its inverter up into the sense column
    x_enb = X_SENSE + S_ENB
    metal3(top, x_enb, D_OUT, x_enb, 0)
    metal3(top, x_enb, D_OUT, x_inv + x_en_b, D_OUT)

    # match wires to the right edge
    match_wires(top, X_SENSE + SENSE_W)

    # supply straps down the left edge
    x_left = -1.6
    x_vss, x_vdd = -0.6, -1.2
    vss_rails = [D_VSS_TOP, D_VSS] + [i * CELL_H + Y_VSS for i in range(WORDS + 1)]
    vdd_rails = [D_VDD, D_KEY_VDD] + [i * CELL_H + Y_VDD for i in range(WORDS + 1)]
    for x, rails in ((x_vss, vss_rails), (x_vdd, vdd_rails)):
        c_h = 0.15
        top.rect(MET2, x - c_h, D_BOTTOM - 0.15, x + c_h, y_top)
        for y in rails:
            top.rect(MET1, x - 0.2, y - 0.14, 0.1, y + 0.14)
            top.via1(x, y)
    top.label("vss", MET2, x_vss, D_BOTTOM - 0.05)
    top.label("vdd", MET2, x_vdd, D_BOTTOM - 0.05)

    # ports
    for i in range(WORDS):
        y = i * CELL_H + Y_WL
        top.rect(MET1, x_left, y - 0.15, 0.1, y + 0.15)
        top.label(f"wl{i}", MET1, x_left + 0.1, y)
    for j in range(BITS):
        x0 = j * CELL_W
        for name, x in ((f"blx{j}", tracks["bit"]), (f"blx_b{j}", tracks["bit_b"]),
                        (f"bly{j}", CELL_W - tracks["bit"]), (f"bly_b{j}", CELL_W - tracks["bit_b"])):
            top.label(name, MET2, x0 + x, y_top - 0.1)
        top.label(f"key_q{j}", MET2, x0 + CELL_W - D_LANE, D_BOTTOM + 0.1)
    top.rect(MET3, x_left, D_PAD_CB - 0.15, 0.1, D_PAD_CB + 0.15)
    top.label("sl_en", MET3, x_left + 0.1, D_PAD_CB)
    top.label("pre_n", MET3, X_SENSE + S_PRE, y_top - 0.1)
    top.label("ml_done", MET2, X_SENSE + SENSE_W + x_done, y_top - 0.1)
    top.label("match_en", MET2, x_inv + D_NT, D_BOTTOM + 0.1)
    top.label("en_b", MET3, x_inv + x_en_b, D_BOTTOM + 0.1)

    for c in (half, cell, sense, replica_sense, tail, dhalf, driver, inverter, slot, slot_miss, load, top):
        lib.add(c.cell)
    lib.write_gds(argv[1])


if __name__ == "__main__":
    main(sys.argv)
