"""Sizes of the MMD core: finger length, race current and source ratio, from small ngspice runs.

python3 tools/size_mmd.py prints every size that spice/mmd_core.spice uses. The race current
is set by a replica of a line at the cut (the pass device over 3.5 fingers), so the source
ratio is found from static runs of 3-finger and 4-finger lines at all five corners.
"""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402
from devtables import Tables  # noqa: E402

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
VRES = 1.0
PASS_W, PASS_L = 4.0, 0.5        # W x L of 2 um2, the mismatch minimum
DIODE_W, SOURCE_L = 16.0, 0.5    # W x L of 8 um2
CASCODE_W = 2.0
FINGER_LENGTHS = [0.6, 0.8, 1.0, 1.2]
RATIOS = [0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3]
EXCESS = 1.25                    # source ratio over the worst corner's 3-finger cut
POWER_MW = 0.27                  # race and replica current at tt, of the 0.30 mW with resets
CORNERS = ["tt", "slow", "fast", "sf", "fs"]


def fet(name, d, g, s, b, model, w, l):
    return f"{name} {d} {g} {s} {b} {model} w={w} l={l} ad={0.29 * w:.3g} as={0.29 * w:.3g} " \
           f"pd={2 * (w + 0.29):.3g} ps={2 * (w + 0.29):.3g}"


def fingers(tag, line, count, length, series=False):
    out = []
    for k in range(count):
        bottom = f"m{tag}{k}" if series else "0"
        out.append(fet(f"XS{tag}{k}", line, "vdd", f"f{tag}{k}", "0", NFET, 0.42, 0.15))
        out.append(fet(f"XR{tag}{k}", f"f{tag}{k}", "vdd", bottom, "0", NFET, 0.42, length))
        if series:
            out.append(fet(f"XT{tag}{k}", bottom, "vdd", f"g{tag}{k}", "0", NFET, 0.42, 0.15))
            out.append(fet(f"XU{tag}{k}", f"g{tag}{k}", "vdd", "0", "0", NFET, 0.42, length))
    return out


def replica(length):
    return [fet("XPB", "rc", "pbias", "vdd", "vdd", PFET, DIODE_W, SOURCE_L),
            fet("XPC", "pbias", "0", "rc", "vdd", PFET, CASCODE_W, 0.15),
            fet("XNP", "pbias", "vres", "repl", "0", NFET, PASS_W, PASS_L)] + \
        fingers("p", "repl", 7, length, series=True)


def run(corner, body, control, tag):
    vdd = kit.corner(corner)["vdd"]
    deck = [f"* MMD sizing, {tag}", kit.header(corner), f"Vdd vdd 0 {vdd}", f"Vres vres 0 {VRES}",
            "Vm vdd vddm 0"] + body + [".control"] + control + [".endc", ".end"]
    return kit.run("\n".join(deck).replace("XPB rc pbias vdd vdd", "XPB rc pbias vddm vdd") + "\n",
                   kit.BUILD / "sim" / "size_mmd" / tag)


def values(log, key):
    found = re.findall(rf"^{key} (\S+) (.*)$", log, re.M)
    if not found:
        raise RuntimeError(f"no '{key}' lines in the run log")
    return [(float(a), dict(kv.split("=") for kv in b.split())) for a, b in found]


def cut_ratio(corner, length):
    """Smallest source ratio at which a 3-finger line crosses, and the same for 4 fingers."""
    body = [".param ratio=1"] + replica(length)
    for n in (3, 4):
        body.append(f"XS{n} c{n} pbias vdd vdd {PFET} w={{{DIODE_W}*ratio}} l={SOURCE_L} ad=5 as=5 pd=35 ps=35")
        body.append(fet(f"XK{n}", f"sp{n}", "0", f"c{n}", "vdd", PFET, CASCODE_W, 0.15))
        body.append(fet(f"XQ{n}", f"sp{n}", "vres", f"ln{n}", "0", NFET, PASS_W, PASS_L))
        body += fingers(f"l{n}", f"ln{n}", n, length)
    control = [f"foreach r {' '.join(str(r) for r in RATIOS)}", "alterparam ratio=$r", "reset", "op",
               'echo "ratio $r sp3=$&v(sp3) sp4=$&v(sp4)"', "end"]
    rows = values(run(corner, body, control, f"window_{corner}"), "ratio")
    half = kit.corner(corner)["vdd"] / 2
    first = {n: next((r for r, v in rows if float(v[f"sp{n}"]) > half), math.inf) for n in (3, 4)}
    return first[3], first[4]


def bias_at_density(t, dev, length, density):
    """gm/ID and Vgs at which a device of the tables carries a current density (A/um)."""
    best = min((abs(t.at_gmid(dev, length, g)["id_a_per_um"] - density), g) for g in range(4, 25))
    return best[1], t.at_gmid(dev, length, best[1])["vgs_v"]


def main():
    t = Tables("tt")
    vdd = kit.corner("tt")["vdd"]

    # replica current against finger length
    currents = {}
    for length in FINGER_LENGTHS:
        log = run("tt", replica(length), ["op", 'echo "replica 0 i=$&i(Vm) repl=$&v(repl)"'], f"replica_{length}")
        (_, v), = values(log, "replica")
        currents[length] = (float(v["i"]), float(v["repl"]))
        print(f"finger 0.42/{length}: replica {currents[length][0] * 1e6:.1f} uA, line at the cut "
              f"{currents[length][1] * 1e3:.0f} mV, finger {currents[length][1] / (currents[length][0] / 3.5) / 1e3:.1f} kohm")

    # source ratio from the 3-finger cut at every corner
    windows = {c: cut_ratio(c, 0.8) for c in CORNERS}
    for c, (r3, r4) in windows.items():
        print(f"{c}: 3 fingers cross from ratio {r3}, 4 fingers from {r4}")
    worst = max(r3 for r3, _ in windows.values())
    ratio = math.ceil(EXCESS * worst * 20) / 20
    print(f"source ratio {ratio} ({EXCESS} x worst 3-finger cut {worst}); "
          f"race sources w={DIODE_W * ratio:.1f} l={SOURCE_L}")

    # shortest finger (fastest race) inside the power budget
    fits = [l for l in FINGER_LENGTHS if (1 + 2 * ratio) * currents[l][0] * vdd * 1e3 <= POWER_MW]
    if not fits:
        raise RuntimeError("no finger length meets the power budget")
    length = min(fits)
    i_race = ratio * currents[length][0]
    print(f"finger 0.42/{length}: {i_race * 1e6:.0f} uA a line, "
          f"{(1 + 2 * ratio) * currents[length][0] * vdd * 1e3:.2f} mW with the replica")

    source = bias_at_density(t, "pfet", SOURCE_L, i_race / (DIODE_W * ratio))
    print(f"sources: gm/ID {source[0]:.1f}, Vsg {source[1]:.2f} V, pbias {vdd - source[1]:.2f} V at tt")
    passing = bias_at_density(t, "nfet", PASS_L, i_race / PASS_W)
    print(f"pass {PASS_W}/{PASS_L}: gm/ID {passing[0]:.1f} at the race current (no body effect)")
    # control gates from the inverter delay table (NOR2 pull-ups at twice the width)
    print(f"arbiter NOR2 (wn 0.42) into 8 fF: {t.delay(0.42, 8) * 1e12:.0f} ps; "
          f"race_done NOR2 (wn 0.84) into 20 fF: {t.delay(0.84, 20) * 1e12:.0f} ps")
    print(f"decoupling: cap_mim_m3_1 w=l={math.sqrt(1e-12 / 2e-15) - 0.15:.2f} for 1 pF, "
          f"10 fC a race gives {10e-15 / 1e-12 * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
