#!/usr/bin/env python3
"""Sizes of the priority encoder, from the device and inverter delay tables.

Run python3 sizing/devtables.py tt slow fs fast first.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devtables import Tables  # noqa: E402

WIRE_FF_PER_UM = 0.2
PITCH_UM = 4.0                 # one word a row
JUNCTION_FF_PER_UM = 0.6       # drain junction and overlap, estimate for ad = 0.29 w
WIDTHS = [0.42, 0.84, 1.68, 3.36]
LINE_PS = 50                   # address line to half swing at slow
CLAMP_PS = 600                 # line restore, inside the 0.8 ns precharge window
REPLICA_SCALE = 0.5            # replica pull-down against a real one
VOL_FRACTION = 0.1             # low level of a pulled address line at fs
PULLUP = (0.42, 1.0)           # w, l of the ratioed pull-up
OUT_PFET = (4.2, 0.18)         # result and address inverters, off in sleep

slow, fs, tt, fast = (Tables(c) for c in ("slow", "fs", "tt", "fast"))


def gate_ff(t, wn, wp):
    return (wn * t.at_vgs("nfet", 0.15, t.vdd)["cgg_f_per_um"]
            + wp * t.at_vgs("pfet", 0.15, t.vdd)["cgg_f_per_um"]) * 1e15


def on_current(t, dev, w, length=0.15):
    return w * t.at_vgs(dev, length, t.vdd)["id_a_per_um"]


def show(label, size, note):
    print(f"{label:30s} {size:12s} {note}")


# address line: wire along 16 rows, eight pull-down drains, clamp, pull-up, output inverter
line_wire = 16 * PITCH_UM * WIRE_FF_PER_UM
for w_down in WIDTHS:
    line_ff = (line_wire + JUNCTION_FF_PER_UM * (8 * w_down + 1.68 + PULLUP[0])
               + gate_ff(slow, 0.42, OUT_PFET[0]))
    fall_ps = line_ff * 1e-15 * slow.vdd / 2 / on_current(slow, "nfet", w_down) * 1e12
    if fall_ps <= LINE_PS:
        break
show("encoder pull-down", f"{w_down}", f"line {line_ff:.1f} fF, {fall_ps:.0f} ps to half swing at slow")

for w_clamp in WIDTHS:
    rise_ps = line_ff * 1e-15 * 0.9 * slow.vdd / (0.5 * on_current(slow, "pfet", w_clamp)) * 1e12
    if rise_ps <= CLAMP_PS:
        break
show("encoder clamp", f"{w_clamp}", f"{rise_ps:.0f} ps to 90% at slow")

# ratio at fs, where the nfet is slow and the pfet fast
w_replica = round(REPLICA_SCALE * w_down, 2)
i_up = on_current(fs, "pfet", *PULLUP)
i_down = on_current(fs, "nfet", w_replica) * VOL_FRACTION / 0.5
i_leak = 8 * w_down * fast.at_vgs("nfet", 0.15, 0.0)["id_a_per_um"]
show("encoder pull-up", f"{PULLUP[0]}/{PULLUP[1]}",
     f"{i_up * 1e6:.1f} uA at fs, {i_down / i_up:.1f} x less than the replica pull-down at "
     f"{VOL_FRACTION} vdd, {i_up / i_leak:.0f} x the off leakage at fast")
show("replica pull-down", f"{w_replica}",
     f"{fall_ps * (1 / REPLICA_SCALE - 1):.0f} ps behind a real line at slow")

# token chains: three links each, Elmore delay from the head
for name, wire, w_pass, tin_load in (("level one link", PITCH_UM, 1.26, gate_ff(slow, 0.42, 2.52)),
                                     ("level two link", 4 * PITCH_UM, 2.52, 0.0)):
    node_ff = wire * WIRE_FF_PER_UM + JUNCTION_FF_PER_UM * (2 * w_pass + 0.42) + tin_load
    r_link = slow.vdd / 2 / on_current(slow, "nfet", w_pass)
    chain_ps = 0.69 * r_link * node_ff * 1e-15 * (3 + 2 + 1) * 1e12
    show(name, f"{w_pass}", f"node {node_ff:.1f} fF, three links in {chain_ps:.0f} ps at slow")

# result inverter into four pull-down gates
r_load = 4 * gate_ff(slow, w_down, 0) + 2 * PITCH_UM * WIRE_FF_PER_UM
r_ps = r_load * 1e-15 * slow.vdd / 2 / on_current(slow, "pfet", *OUT_PFET) * 1e12
show("result inverter pfet", f"{OUT_PFET[0]}/{OUT_PFET[1]}", f"{r_load:.1f} fF, {r_ps:.0f} ps rising at slow")

# sleep leakage of pfets that are off in power-down (gate high, drain low)
for length in (0.15, 0.18):
    leak = fast.at_vgs("pfet", length, 0.0)["id_a_per_um"]
    show("off pfet leakage at fast", f"l={length}", f"{leak * 1e9:.3f} nA/um at half supply")
drive = on_current(slow, "pfet", 1, 0.18) / on_current(slow, "pfet", 1)
show("l=0.18 drive at slow", f"{drive:.2f}", "of l=0.15, so those pfets are 25% wider")

# Gates on the path to the chain heads, from the inverter table at slow. Each is the
# width past which the pe bench at slow gained under 5 ps; a width past the table reads
# as 3.36 into a proportionally smaller load.
LA_NFET, LA_INV, HEAD_ONE, HEAD_TWO, FOUND_PFET = 3.36, (1.68, 4.2), 3.36, 5.04, 3.36


def gate_ps(t, wn, load_ff):
    return t.delay(3.36, load_ff * 3.36 / wn) if wn > 3.36 else t.delay(wn, load_ff)


la_b_ff = (4 * PITCH_UM * WIRE_FF_PER_UM * 2 + JUNCTION_FF_PER_UM * (4 * LA_NFET + 0.84)
           + gate_ff(slow, LA_INV[0], LA_INV[1]) + gate_ff(slow, 0.84 + 2.52, FOUND_PFET))
head_two_ff = 26.0 + JUNCTION_FF_PER_UM * HEAD_TWO
head_one_ff = 16.0 + JUNCTION_FF_PER_UM * HEAD_ONE
for label, wn, load_ff in (("lookahead NOR4 nfet", LA_NFET, la_b_ff),
                           ("chain head NAND2, level two", HEAD_TWO, head_two_ff),
                           ("chain head NAND2, level one", HEAD_ONE, head_one_ff)):
    note = " (series pair counted as one inverter)" if "NAND" in label else ""
    show(label, f"{wn}", f"{load_ff:.0f} fF, {gate_ps(slow, wn, load_ff) * 1e12:.0f} ps at slow{note}")
leak = 4 * (LA_INV[1] + FOUND_PFET) * fast.at_vgs("pfet", 0.15, 0.0)["id_a_per_um"]
show("la and found pfets at l=0.15", f"{LA_INV[1]}, {FOUND_PFET}", f"{leak * 1e6:.2f} uA off at fast in power-down")
