"""Sizes of the V_RES block (divider, bias and Miller buffer) from the gm/ID tables.

python3 sizing/size_vres.py [corner] prints every size that spice/vres_*.spice uses.
"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devtables import Tables  # noqa: E402

VREF = 1.2
VRES = 1.10
DIVIDER_UA = 6.0
BIAS_UA = 12.0
LOAD_PF = 2.09          # decoupling capacitor, pass gates and wire
MILLER_PF = 0.65
SLEW_V_PER_US = 46.0    # on the Miller capacitor, from power-down
PAIR_W, PAIR_L = 8.0, 2.0   # a side, for matching
R_SOURCE, R_SOURCE_W = 1.5e3, 2.85
LOAD_W, LOAD_L = 24.0, 0.5  # a side
R_LOAD, R_LOAD_W = 4.0e3, 1.41
P3_FINGER_W = 4.3
DIVIDER_UNITS = 12
P2_OVER_UGF = 3.5       # second pole over unity-gain frequency, for 60 degrees with margin
DIODE_FINGERS = 4       # unit fingers of the bias row in the diode; the tail and sink are whole multiples
BIAS_SEGMENTS = 3
PAIR_FINGERS = 2        # a side, on the diagonals of the quad
MIM_F_PER_UM2 = 2e-15
MIM_GROW_UM = 0.15


def high_po_length(ohms, w=0.35):
    """Drawn length of one res_high_po with the kit's head and body terms."""
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0)
    head = 345.8 / (weff + 0.1558)
    return (ohms - head) * weff / 325.0 - 0.247


def mim_side(farads):
    return math.sqrt(farads / MIM_F_PER_UM2) - MIM_GROW_UM


def at_density(tables, dev, length, amps_per_um):
    """gm/ID and Vgs of a device carrying a given current per um of width."""
    import numpy as np
    c = tables._curve(dev, length)
    ok = c["id_a_per_um"] > 1e-12
    j = c["id_a_per_um"][ok]
    gmid = c["gm_s_per_um"][ok] / j
    return {"gmid": float(np.interp(amps_per_um, j, gmid)), "vgs_v": float(np.interp(amps_per_um, j, c["vgs_v"][ok]))}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    t = Tables(corner)

    # divider: equal units, tap one unit below vref
    unit = VREF / (DIVIDER_UA * 1e-6) / DIVIDER_UNITS
    print(f"divider: {DIVIDER_UNITS} x {unit / 1e3:.1f} kohm, res_high_po w=0.35 l={high_po_length(unit):.2f}, "
          f"tap {VREF * (DIVIDER_UNITS - 1) / DIVIDER_UNITS:.3f} V")

    # bias diode at L = 1 um in weak-moderate inversion
    diode = t.at_gmid("nfet", 1.0, 16)
    w_diode = BIAS_UA * 1e-6 / diode["id_a_per_um"]
    r_bias = (VREF - diode["vgs_v"]) / (BIAS_UA * 1e-6)
    print(f"bias: diode w={w_diode:.2f} l=1 (Vgs {diode['vgs_v']:.3f} V), "
          f"R {r_bias / 1e3:.1f} kohm, {BIAS_SEGMENTS} x res_high_po w=0.35 "
          f"l={high_po_length(r_bias / BIAS_SEGMENTS):.2f}")
    unit = w_diode / DIODE_FINGERS
    print(f"bias row: unit finger w={unit:.3f} l=1, diode {DIODE_FINGERS} fingers")

    # first stage: tail from the slew target
    tail_ua = SLEW_V_PER_US * MILLER_PF
    tail_ratio = math.ceil(tail_ua / BIAS_UA * DIODE_FINGERS) / DIODE_FINGERS
    tail_ua = tail_ratio * BIAS_UA
    side_a = tail_ua / 2 * 1e-6
    print(f"tail: {tail_ua:.1f} uA, w={w_diode * tail_ratio:.2f} l=1 ({tail_ratio * DIODE_FINGERS:.0f} fingers); "
          f"slew {tail_ua / MILLER_PF:.0f} V/us")

    # The offset of the mirror load reaches the input scaled by gm_load/gm1, so the pair
    # is long and wide and only lightly degenerated, and the Miller capacitor grows to
    # hold the unity-gain frequency.
    pair = at_density(t, "nfet", PAIR_L, side_a / PAIR_W)
    gm_pair = pair["gmid"] * side_a
    gm1 = gm_pair / (1 + gm_pair * R_SOURCE)
    ugf = gm1 / (2 * math.pi * MILLER_PF * 1e-12)
    print(f"pair: w={PAIR_W:.2f} l={PAIR_L:g} ({PAIR_FINGERS} x {PAIR_W / PAIR_FINGERS:.2f}) at gm/ID {pair['gmid']:.1f}, "
          f"source resistors {R_SOURCE / 1e3:.1f} kohm (res_high_po w={R_SOURCE_W} "
          f"l={high_po_length(R_SOURCE, R_SOURCE_W):.2f}), gm1 {gm1 * 1e6:.0f} uS, UGF {ugf / 1e6:.1f} MHz "
          f"(tail node {VRES - pair['vgs_v'] - R_SOURCE * side_a:.2f} V)")

    # The load's source resistors halve its gm, and so its share of the offset. Its
    # source-gate voltage and their drop together stay within that of an L = 0.5 load at
    # gm/ID 10, because at sf that already leaves the pair's drains at the edge of triode.
    limit = t.at_gmid("pfet", 0.5, 10)["vgs_v"]
    load = at_density(t, "pfet", LOAD_L, side_a / LOAD_W)
    drop = side_a * R_LOAD
    gm_load = load["gmid"] * side_a / (1 + load["gmid"] * side_a * R_LOAD)
    print(f"mirror load: w={LOAD_W:.2f} l={LOAD_L:g} ({PAIR_FINGERS} x {LOAD_W / PAIR_FINGERS:.2f}) at gm/ID "
          f"{load['gmid']:.1f}, Vsg {load['vgs_v']:.3f} V, source resistors {R_LOAD / 1e3:.1f} kohm "
          f"(res_high_po w={R_LOAD_W} l={high_po_length(R_LOAD, R_LOAD_W):.2f}), "
          f"{load['vgs_v'] + drop:.3f} V in all (limit {limit:.3f} V), gm_load/gm1 {gm_load / gm1:.2f}")

    # second stage: 4.5 times the bias current at gm/ID 10
    sink_ratio = 4.5
    stage2_ua = sink_ratio * BIAS_UA
    gm2 = 10 * stage2_ua * 1e-6
    print(f"output pole at {gm2 / (2 * math.pi * LOAD_PF * 1e-12) / ugf:.1f} times the UGF")
    # The output pfet should take the load's source-gate voltage and resistor drop, so that
    # out1 rests at d1. The tables' 2 um fingers put it near 40 um, but on the level bench
    # out1 sits at d1 at tt, slow and fast with 7 x 4.3, which is what is drawn.
    w_table = stage2_ua * 1e-6 / t.at_vgs("pfet", 0.5, load["vgs_v"] + drop)["id_a_per_um"]
    print(f"output: {stage2_ua:.1f} uA, gm2 {gm2 * 1e3:.2f} mS; pfet w={7 * P3_FINGER_W:.2f} l=0.5 "
          f"(7 x {P3_FINGER_W}, tables {w_table:.1f}), sink w={w_diode * sink_ratio:.2f} l=1 "
          f"({sink_ratio * DIODE_FINGERS:.0f} fingers)")

    # Miller capacitor and nulling resistor. The zero sits at 0.8 of the output pole, so
    # its lead makes up for the phase that the long load and pair take near the UGF.
    rz = 1.25 * (1 + LOAD_PF / MILLER_PF) / gm2
    print(f"Miller: cap_mim_m3_1 w=l={mim_side(MILLER_PF * 1e-12):.2f}, "
          f"Rz {rz / 1e3:.2f} kohm, res_high_po w=0.35 l={high_po_length(rz):.2f}")
    print(f"decoupling: cap_mim_m3_1 w=l={mim_side(2e-12):.2f} for 2 pF (size_mmd.py)")
    print(f"supply: {tail_ua + stage2_ua:.0f} uA from vdd, {DIVIDER_UA + BIAS_UA:.0f} uA from vref")


if __name__ == "__main__":
    main()
