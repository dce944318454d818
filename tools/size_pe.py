#!/usr/bin/env python3
"""Sizes of the priority encoder, from the device and inverter delay tables.

Run python3 tools/devtables.py tt slow fs fast first.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devtables import Tables  # noqa: E402

WIRE_FF_PER_UM = 0.2
PITCH_UM = 4.0                 # one word a row
JUNCTION_FF_PER_UM = 0.6       # drain junction and overlap, estimate for ad = 0.29 w
WIDTHS = [0.42, 0.84, 1.68, 3.36]
STAGE_PS = 60                  # per gate at slow, so the chain fits 0.8 ns with margin
REPLICA_SCALE = 0.7            # replica pull-down against a real one
VOL_FRACTION = 0.1             # low level of a pulled address line at fs
PULLUP = (0.42, 1.0)           # w, l of the ratioed pull-up

slow, fs, tt, fast = (Tables(c) for c in ("slow", "fs", "tt", "fast"))


def gate_ff(t, wn, wp):
    return (wn * t.at_vgs("nfet", 0.15, t.vdd)["cgg_f_per_um"]
            + wp * t.at_vgs("pfet", 0.15, t.vdd)["cgg_f_per_um"]) * 1e15


def on_current(t, dev, w, length=0.15):
    return w * t.at_vgs(dev, length, t.vdd)["id_a_per_um"]


def driver(load_ff, label):
    """Smallest inverter-equivalent nfet width that meets the stage target at slow."""
    for wn in WIDTHS:
        ps = slow.delay(wn, load_ff) * 1e12
        if ps <= STAGE_PS:
            break
    print(f"{label:34s} load {load_ff:5.1f} fF  wn {wn:4.2f}  {ps:4.0f} ps at slow")
    return wn


# address line: wire along 16 rows, eight pull-down drains, clamp, pull-up, output inverter
line_wire = 16 * PITCH_UM * WIRE_FF_PER_UM
print(f"address line wire {line_wire:.1f} fF")
for w_down in WIDTHS:
    line_ff = (line_wire + JUNCTION_FF_PER_UM * (8 * w_down + 0.84 + PULLUP[0])
               + gate_ff(slow, 0.42, 1.68))
    fall_ps = line_ff * 1e-15 * slow.vdd / 2 / on_current(slow, "nfet", w_down) * 1e12
    if fall_ps <= STAGE_PS:
        break
print(f"{'pull-down':34s} load {line_ff:5.1f} fF  w {w_down:4.2f}  {fall_ps:4.0f} ps to half swing at slow")

# ratio at fs: the replica pull-down against the pull-up at the low level
w_replica = round(REPLICA_SCALE * w_down, 2)
i_up_fs = on_current(fs, "pfet", PULLUP[0], PULLUP[1])
i_down_fs = on_current(fs, "nfet", w_replica) * VOL_FRACTION / 0.5
i_leak = 8 * w_down * fast.at_vgs("nfet", 0.15, 0.0)["id_a_per_um"]
print(f"{'pull-up w/l':34s} {PULLUP[0]}/{PULLUP[1]}  {i_up_fs * 1e6:.1f} uA at fs, "
      f"ratio {i_down_fs / i_up_fs:.1f} to the replica at VOL {VOL_FRACTION:.1f} vdd, "
      f"{i_up_fs / i_leak:.0f} x the off leakage at fast")
print(f"{'replica pull-down':34s} w {w_replica:4.2f}, "
      f"{fall_ps * (1 / REPLICA_SCALE - 1):.0f} ps later than a real line at slow")

# clamp restores a line in half the 0.8 ns precharge window at slow
for w_clamp in WIDTHS:
    rise_ps = line_ff * 1e-15 * 0.9 * slow.vdd / (0.5 * on_current(slow, "pfet", w_clamp)) * 1e12
    if rise_ps <= 400:
        break
print(f"{'clamp':34s} w {w_clamp:4.2f}  {rise_ps:4.0f} ps to 90% at slow")

# token chain: three links, Elmore delay from the head
w_pass = 0.84
nor3_tin = gate_ff(slow, 0.42, 1.68)
for name, wire in (("level one", PITCH_UM), ("level two", 4 * PITCH_UM)):
    node_ff = wire * WIRE_FF_PER_UM + JUNCTION_FF_PER_UM * (2 * w_pass + 0.42) + nor3_tin
    r_link = slow.vdd / 2 / on_current(slow, "nfet", w_pass)
    chain_ps = 0.69 * r_link * node_ff * 1e-15 * (3 + 2 + 1) * 1e12
    print(f"{name + ' links':34s} node {node_ff:5.1f} fF  w {w_pass:4.2f}  {chain_ps:4.0f} ps for three at slow")

# gates on the path
r_load = 4 * gate_ff(slow, w_down, 0) + 2 * PITCH_UM * WIRE_FF_PER_UM
print(f"{'result NOR3, per input':34s} load {r_load:5.1f} fF  wn 0.42  wp 3 x "
      f"{2 * 0.42 * 2:.2f} (series, like an inverter of wp 0.56)")
driver(4 * gate_ff(slow, 0.42, 1.68) + 4 * PITCH_UM * WIRE_FF_PER_UM, "block enable inverter")
la_load = gate_ff(slow, 0.84, 0.84) + gate_ff(slow, 0.42, 1.68) + gate_ff(slow, 0.42, 0.84) \
    + w_pass * gate_ff(slow, 1, 0) + 8 * PITCH_UM * WIRE_FF_PER_UM
driver(la_load, "lookahead NOR4 (la_b)")
head_load = 3 * (JUNCTION_FF_PER_UM * (2 * w_pass + 0.42) + nor3_tin) + 4 * PITCH_UM * WIRE_FF_PER_UM
wn_head = driver(head_load, "chain head NAND2, per series nfet")
driver(gate_ff(slow, 0.42, 1.68) + 2.0, "address output inverter")
driver(5 * gate_ff(slow, 0.42, 0.42) + 16 * PITCH_UM * WIRE_FF_PER_UM, "pull-up enable inverter")
