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
MILLER_PF = 0.5
SLEW_V_PER_US = 57.6
R_SOURCE = 7.0e3        # about 1/gm of one side, so the pair keeps half its gm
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

    # first stage: tail from the slew target, pair at gm/ID 10 with source resistors,
    # so the slew rate rises without moving the unity-gain frequency
    tail_ua = SLEW_V_PER_US * MILLER_PF
    tail_ratio = math.ceil(tail_ua / BIAS_UA * DIODE_FINGERS) / DIODE_FINGERS
    tail_ua = tail_ratio * BIAS_UA
    pair = t.at_gmid("nfet", 1.0, 10)
    w_pair = tail_ua / 2 * 1e-6 / pair["id_a_per_um"]
    gm_pair = 10 * tail_ua / 2 * 1e-6
    r_source = R_SOURCE
    gm1 = gm_pair / (1 + gm_pair * r_source)
    ugf = gm1 / (2 * math.pi * MILLER_PF * 1e-12)
    load = t.at_gmid("pfet", 0.5, 10)
    w_load = tail_ua / 2 * 1e-6 / load["id_a_per_um"]
    print(f"tail: {tail_ua:.1f} uA, w={w_diode * tail_ratio:.2f} l=1 ({tail_ratio * DIODE_FINGERS:.0f} fingers); "
          f"slew {tail_ua / MILLER_PF:.0f} V/us")
    print(f"pair: w={w_pair:.2f} l=1 ({PAIR_FINGERS} x {w_pair / PAIR_FINGERS:.2f}), source resistors {r_source / 1e3:.1f} kohm "
          f"(res_high_po w=0.35 l={high_po_length(r_source):.2f}), gm1 {gm1 * 1e6:.0f} uS, "
          f"UGF {ugf / 1e6:.1f} MHz (tail node {VRES - pair['vgs_v'] - r_source * tail_ua / 2 * 1e-6:.2f} V)")
    print(f"mirror load: w={w_load:.2f} l=0.5 ({PAIR_FINGERS} x {w_load / PAIR_FINGERS:.2f}), Vsg {load['vgs_v']:.3f} V")

    # second stage: 4.5 times the bias current at gm/ID 10; the nulling resistor
    # puts the zero on the output pole of the full load
    sink_ratio = 4.5
    stage2_ua = sink_ratio * BIAS_UA
    gm2 = 10 * stage2_ua * 1e-6
    print(f"output pole at {gm2 / (2 * math.pi * LOAD_PF * 1e-12) / ugf:.1f} times the UGF")
    w_out = w_load * stage2_ua / (tail_ua / 2)
    print(f"output: {stage2_ua:.1f} uA, gm2 {gm2 * 1e3:.2f} mS; pfet w={w_out:.2f} l=0.5 "
          f"at the load's density ({w_out / (w_load / PAIR_FINGERS):.1f} load fingers), "
          f"sink w={w_diode * sink_ratio:.2f} l=1 ({sink_ratio * DIODE_FINGERS:.0f} fingers)")

    # Miller capacitor and nulling resistor, zero on the output pole
    rz = (1 + LOAD_PF / MILLER_PF) / gm2
    print(f"Miller: cap_mim_m3_1 w=l={mim_side(MILLER_PF * 1e-12):.2f}, "
          f"Rz {rz / 1e3:.2f} kohm, res_high_po w=0.35 l={high_po_length(rz):.2f}")
    print(f"decoupling: cap_mim_m3_1 w=l={mim_side(2e-12):.2f} for 2 pF (size_mmd.py)")
    print(f"supply: {tail_ua + stage2_ua:.0f} uA from vdd, {DIVIDER_UA + BIAS_UA:.0f} uA from vref")


if __name__ == "__main__":
    main()
