"""First-cut device sizes of the cell array, from the swept tables of the slow and fast corners.

python3 sizing/size_array.py prints each size with the estimate behind it. The tables come from
python3 sizing/devtables.py slow fast. The `array` bench checks the sizes in transient.
"""
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devtables import Tables  # noqa: E402

WORDS, BITS = 16, 8

# estimated wires at 0.2 fF/um
ML_WIRE_FF = 40 * 0.2
SL_WIRE_FF = 70 * 0.2
COLUMN_WIRE_FF = 64 * 0.2
MATCH_WIRE_FF = 60 * 0.2
DONE_WIRE_FF = 20.0

# Drain junction and overlap of a device with 0.29 um of contacted diffusion, per um of width.
# This is a hand estimate from the kit's nfet card at about 1 V of reverse bias.
DRAIN_FF_PER_UM = 0.45

# targets at the slow corner, in ps
SL_PS = 60           # SL driver output stage into its line; wider gains under 2 ps of ml_done
ML_PS = 290          # one-bit miss, SL at 50 % to the ML at the sense trip
PRECHARGE_PS = 350   # pre_n at 50 % to the ML at 90 %
MISS_PS = 120        # sense output into the match gate
EN_PS = 100          # en_b into 16 match gates
DONE_PS = 120        # ml_done buffer into its route

# Share of the table current that the hand model may count on. A one-bit miss starts while
# its SL is still rising, and the upper device's source rides up with the ML, so the stack
# gives about 0.55 of two devices in series (array bench at slow). The SLs are down before
# pre_n falls, so the precharge pfet fights nothing, but its current drops as the ML nears
# vdd and it averages about 0.45 of the table's value over the swing (array bench at slow).
STACK_DERATE = 0.55
PRECHARGE_DERATE = 0.45

# The replica is sensed ahead of the slowest real miss, and ml_done and match_en add four
# gates after it. At 1.6 the fastest corner (ff, 1.98 V, 0 C) keeps 0.2 ns from the slowest
# miss to match_en on the array bench, and slow comes to about 0.4 ns.
REPLICA_FACTOR = 1.6
CELL_LEAK_UA = 1.5   # 256 halves and stacks at the fast corner
CELL_PFET_SHARE = 0.3

GRID = [0.42, 0.5, 0.64, 0.7, 0.84, 1.0, 1.26, 1.68, 2.0, 2.52, 3.36, 4.2, 5.04, 6.72]
MATCH_GATE_MISS_UM = (3.36, 0.84)   # pfet and nfet widths on the gate's miss input
MATCH_GATE_EN_UM = (3.36, 0.84)     # and on its en_b input


def snap(width):
    """The next width up on the layout grid."""
    for grid in GRID:
        if grid >= width - 1e-9:
            return grid
    raise ValueError(f"width {width:.2f} um is off the grid")


def on_current(tables, dev, length, vgs=None):
    """Drain current per um at |vgs| (default vdd) and |vds| of half the supply."""
    return tables.at_vgs(dev, length, tables.vdd if vgs is None else vgs)["id_a_per_um"]


def gate_ff(tables, dev, length, width):
    return tables.at_vgs(dev, length, tables.vdd)["cgg_f_per_um"] * width * 1e15


def pullup_length(fast):
    """Shortest pull-up length whose off current keeps the 256 pull-ups in their share."""
    budget = CELL_LEAK_UA * CELL_PFET_SHARE * 1e-6
    for length in (0.15, 0.18, 0.25, 0.35):
        leak = 2 * WORDS * BITS * 0.42 * on_current(fast, "pfet", length, 0.0)
        if leak <= budget:
            return length, leak
    raise RuntimeError("no pull-up length meets the cell leakage share")


def trip_point(tables, wp, lp, wn, ln):
    """Input level at which the sense inverter's pfet and nfet currents are equal."""
    low, high = 0.0, tables.vdd
    for _ in range(40):
        vin = (low + high) / 2
        pull_up = wp * on_current(tables, "pfet", lp, tables.vdd - vin)
        pull_down = wn * on_current(tables, "nfet", ln, vin)
        low, high = (vin, high) if pull_up > pull_down else (low, vin)
    return vin


def ml_load_ff(slow, stack, precharge, sense_p, sense_n):
    """ML capacitance of the slowest word: every bit binary, so half the stacks ride on the ML."""
    drains = 2 * BITS * DRAIN_FF_PER_UM * stack
    middles = BITS * (DRAIN_FF_PER_UM * stack + gate_ff(slow, "nfet", 0.15, stack) / 2)
    sense = gate_ff(slow, "pfet", 0.18, sense_p) + gate_ff(slow, "nfet", 0.35, sense_n)
    return ML_WIRE_FF + drains + middles + DRAIN_FF_PER_UM * precharge + sense


def size(slow, fast):
    vdd = slow.vdd
    sizes = {}
    pullup_l, pullup_leak = pullup_length(fast)
    sizes["cell pull-ups"] = (0.42, pullup_l, f"256 of them leak {pullup_leak * 1e9:.0f} nA at fast")

    # sense inverter: weak nfet, pfet for the miss edge into the match gate
    sense_n = 0.42
    miss_ff = sum(gate_ff(slow, dev, 0.15, w) for dev, w in zip(("pfet", "nfet"), MATCH_GATE_MISS_UM))
    sense_p = snap(miss_ff * 1e-15 * vdd / 2 / (MISS_PS * 1e-12 * on_current(slow, "pfet", 0.18, 0.7 * vdd)))

    # stack and precharge, iterated since each loads the ML that the other drives
    stack, precharge = 0.84, 1.0
    for _ in range(5):
        c_ml = ml_load_ff(slow, stack, precharge, sense_p, sense_n)
        trip = trip_point(slow, sense_p, 0.18, sense_n, 0.35)
        swing = vdd - trip
        stack_per_um = STACK_DERATE * on_current(slow, "nfet", 0.15) / 2
        # the stack's own drains grow with it, so solve for the width that meets the target
        grow = 2 * DRAIN_FF_PER_UM + DRAIN_FF_PER_UM + gate_ff(slow, "nfet", 0.15, 1.0) / 2
        fixed = c_ml - BITS * grow * stack
        stack = snap(fixed * 1e-15 * swing / (ML_PS * 1e-12 * stack_per_um - BITS * grow * 1e-15 * swing))
        c_ml = ml_load_ff(slow, stack, precharge, sense_p, sense_n)
        current = PRECHARGE_DERATE * on_current(slow, "pfet", 0.15)
        precharge = snap(c_ml * 1e-15 * 0.9 * vdd / (PRECHARGE_PS * 1e-12 * current))
    c_ml = ml_load_ff(slow, stack, precharge, sense_p, sense_n)
    trip_fast = trip_point(fast, sense_p, 0.18, sense_n, 0.35)
    sizes["compare stacks"] = (stack, 0.15, f"ML {c_ml:.0f} fF falls to the trip in {ML_PS} ps")
    sizes["precharge pfet"] = (precharge, 0.15, f"ML back to 90 % in {PRECHARGE_PS} ps")
    sizes["sense pfet"] = (sense_p, 0.18, f"trip {trip / vdd:.2f} vdd at slow, {trip_fast / fast.vdd:.2f} at fast")
    sizes["sense nfet"] = (sense_n, 0.35, "weak, holds the trip up")
    sizes["replica stack"] = (round(REPLICA_FACTOR * stack, 2), 0.15, f"{REPLICA_FACTOR} of a real stack")

    # SL driver: output stage from the inverter table at its 2:1 ratio. Its pfet is l=0.18, so
    # the rising SL is slower than the table by the pfet current ratio, which the target allows.
    c_sl = WORDS * gate_ff(slow, "nfet", 0.15, stack) + SL_WIRE_FF
    wn = next((w for w in (0.42, 0.84, 1.68, 3.36) if slow.delay(w, c_sl) <= SL_PS * 1e-12), 3.36)
    sizes["SL driver pfet"] = (2 * wn, 0.18, f"SL {c_sl:.0f} fF in {slow.delay(wn, c_sl) * 1e12:.0f} ps")
    sizes["SL driver nfet"] = (snap(1.25 * wn), 0.15, "fast fall, so the SLs are down before pre_n")

    # en_b inverter into 16 match gates and the column wire
    c_en = WORDS * sum(gate_ff(slow, dev, 0.15, w) for dev, w in zip(("pfet", "nfet"), MATCH_GATE_EN_UM))
    c_en += COLUMN_WIRE_FF
    wn = next((w for w in (0.42, 0.84, 1.68, 3.36) if slow.delay(w, c_en) <= EN_PS * 1e-12), 3.36)
    # The fall is three times the table's size, because it starts the match inputs and the
    # race is released only once they are up.
    sizes["en_b nfet"] = (3 * wn, 0.15, f"en_b {c_en:.0f} fF, {slow.delay(wn, c_en) * 1e12:.0f} ps at a third of it")
    sizes["en_b pfet"] = (2 * wn, 0.15, "on through power-down, so l=0.15")

    # ml_done gate, NOR of rmatch and the inverted sense output
    c_done = DONE_WIRE_FF + 15.0
    wn = next((w for w in (0.42, 0.84, 1.68, 3.36) if slow.delay(w, c_done) <= DONE_PS * 1e-12), 3.36)
    sizes["ml_done pfets"] = (6 * wn, 0.15, f"two in series, {c_done:.0f} fF in about "
                              f"{slow.delay(wn, c_done) * 1e12:.0f} ps")
    sizes["ml_done nfet A"] = (snap(0.75 * wn), 0.15, "on rmatch, falls in precharge")
    sizes["ml_done nfet B"] = (snap(2.5 * wn), 0.15, "on the inverted sense output, ends ml_done early")
    return sizes


def main():
    slow, fast = Tables("slow"), Tables("fast")
    for name, (width, length, why) in size(slow, fast).items():
        print(f"{name:16s} w={width:<5g} l={length:<5g} {why}")


if __name__ == "__main__":
    main()
