"""Sizes of the MMD core: finger length, race current and source ratio, from small ngspice runs.

python3 sizing/size_mmd.py prints every size that spice/mmd_core.spice uses.
"""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
VRES = 1.10
PASS_UNIT, PASS_UNITS, PASS_L = 2.0, 2, 0.5      # 4.0/0.5, W x L of 2 um2
SOURCE_UNIT, SOURCE_L = 6.4, 0.5                 # one unit of the diode and sources
DIODE_UNITS, SOURCE_UNITS = 10, 12               # ratio 1.2
CASCODE_W = 4.0
FINGER_W = 0.84                                  # twice the 0.42 minimum, for matching and race current
FINGER_LENGTHS = [0.3, 0.4, 0.5, 0.8]
FINGER_LENGTH = 0.4
RATIOS = [0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4, 1.5]
DECAP_PF = 2.0
DIP_FC = 10.0                                    # charge a race couples onto V_RES, 16 matches
CORNERS = ["tt", "slow", "fast", "sf", "fs"]
MIM_F_PER_UM2 = 2e-15
MIM_GROW_UM = 0.15


def fet(name, d, g, s, b, model, w, l):
    return f"{name} {d} {g} {s} {b} {model} w={w} l={l} ad={0.29 * w:.3g} as={0.29 * w:.3g} " \
           f"pd={2 * (w + 0.29):.3g} ps={2 * (w + 0.29):.3g}"


def fingers(tag, line, count, length, series=False):
    out = []
    for k in range(count):
        bottom = f"m{tag}{k}" if series else "0"
        out.append(fet(f"XS{tag}{k}", line, "vdd", f"f{tag}{k}", "0", NFET, FINGER_W, 0.15))
        out.append(fet(f"XR{tag}{k}", f"f{tag}{k}", "vdd", bottom, "0", NFET, FINGER_W, length))
        if series:
            out.append(fet(f"XT{tag}{k}", bottom, "vdd", f"g{tag}{k}", "0", NFET, FINGER_W, 0.15))
            out.append(fet(f"XU{tag}{k}", f"g{tag}{k}", "vdd", "0", "0", NFET, FINGER_W, length))
    return out


def replica(length):
    return [fet("XPB", "rc", "pbias", "vddm", "vdd", PFET, SOURCE_UNIT * DIODE_UNITS, SOURCE_L),
            fet("XPC", "pbias", "0", "rc", "vdd", PFET, CASCODE_W, 0.15),
            fet("XNP", "pbias", "vres", "repl", "0", NFET, PASS_UNIT * PASS_UNITS, PASS_L)] + \
        fingers("p", "repl", 7, length, series=True)


def run(corner, body, control, tag):
    vdd = kit.corner(corner)["vdd"]
    deck = [f"* MMD sizing, {tag}", kit.header(corner), f"Vdd vdd 0 {vdd}", f"Vres vres 0 {VRES}",
            "Vm vdd vddm 0"] + body + [".control"] + control + [".endc", ".end"]
    return kit.run("\n".join(deck) + "\n", kit.BUILD / "sim" / "size_mmd" / tag)


def values(log, key):
    found = re.findall(rf"^{key} (\S+) (.*)$", log, re.M)
    if not found:
        raise RuntimeError(f"no '{key}' lines in the run log")
    return [(float(a), dict(kv.split("=") for kv in b.split())) for a, b in found]


def crossing_ratios(corner, length):
    """Smallest source ratio at which a line of 3, 4 and 5 fingers crosses, from static runs."""
    diode_w = SOURCE_UNIT * DIODE_UNITS
    body = [".param ratio=1"] + replica(length)
    for n in (3, 4, 5):
        body.append(f"XS{n} c{n} pbias vdd vdd {PFET} w={{{diode_w}*ratio}} l={SOURCE_L} "
                    f"ad={{0.29*{diode_w}*ratio}} as={{0.29*{diode_w}*ratio}} "
                    f"pd={{2*{diode_w}*ratio+0.58}} ps={{2*{diode_w}*ratio+0.58}}")
        body.append(fet(f"XK{n}", f"sp{n}", "0", f"c{n}", "vdd", PFET, CASCODE_W, 0.15))
        body.append(fet(f"XQ{n}", f"sp{n}", "vres", f"ln{n}", "0", NFET, PASS_UNIT * PASS_UNITS, PASS_L))
        body += fingers(f"l{n}", f"ln{n}", n, length)
    control = [f"foreach r {' '.join(str(r) for r in RATIOS)}", "alterparam ratio=$r", "reset", "op",
               'echo "ratio $r sp3=$&v(sp3) sp4=$&v(sp4) sp5=$&v(sp5)"', "end"]
    rows = values(run(corner, body, control, f"window_{corner}"), "ratio")
    half = kit.corner(corner)["vdd"] / 2
    return {n: next((r for r, v in rows if float(v[f"sp{n}"]) > half), math.inf) for n in (3, 4, 5)}


def replica_current(corner, length):
    log = run(corner, replica(length), ["op", 'echo "replica 0 i=$&i(Vm) repl=$&v(repl)"'],
              f"replica_{corner}_{length}")
    (_, v), = values(log, "replica")
    return float(v["i"]), float(v["repl"])


def mim_side(farads):
    return math.sqrt(farads / MIM_F_PER_UM2) - MIM_GROW_UM


def main():
    ratio = SOURCE_UNITS / DIODE_UNITS

    # replica current against finger length
    for length in FINGER_LENGTHS:
        i, v = replica_current("tt", length)
        print(f"finger {FINGER_W}/{length}: replica {i * 1e6:.1f} uA at tt, line at {v * 1e3:.0f} mV")

    # where the sources sit between 3 and 4 fingers at each corner
    print(f"finger {FINGER_W}/{FINGER_LENGTH}, source ratio {ratio:.2f}:")
    for c in CORNERS:
        first = crossing_ratios(c, FINGER_LENGTH)
        i, _ = replica_current(c, FINGER_LENGTH)
        watts = (1 + 2 * ratio) * i * kit.corner(c)["vdd"]
        print(f"  {c}: lines of 3, 4 and 5 fingers cross from ratio {first[3]}, {first[4]}, {first[5]}; "
              f"replica {i * 1e6:.1f} uA, race current {watts * 1e3:.2f} mW")

    # devices
    print(f"sources: {SOURCE_UNITS} units of {SOURCE_UNIT}/{SOURCE_L} each, "
          f"w={SOURCE_UNIT * SOURCE_UNITS:.1f} l={SOURCE_L}")
    print(f"replica diode: {DIODE_UNITS} units, w={SOURCE_UNIT * DIODE_UNITS:.1f} l={SOURCE_L}")
    print(f"pass: {PASS_UNITS} units of {PASS_UNIT}/{PASS_L} each, w={PASS_UNIT * PASS_UNITS:.1f} "
          f"l={PASS_L}, W x L {PASS_UNIT * PASS_UNITS * PASS_L:.1f} um2")
    print(f"decoupling: cap_mim_m3_1 w=l={mim_side(DECAP_PF * 1e-12):.1f} for {DECAP_PF} pF, "
          f"{DIP_FC:.0f} fC a race gives {DIP_FC / DECAP_PF:.0f} mV")


if __name__ == "__main__":
    main()
