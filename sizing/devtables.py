"""gm/ID and gate delay tables of the kit's 1.8 V devices, swept in ngspice.

python3 sizing/devtables.py [corner ...] writes build/tables/CORNER/{nfet,pfet,inv}.csv.
The sizing scripts read them through Tables.
"""
import argparse
import csv
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kit  # noqa: E402

LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]
WIDTH = 2.0
INV_WN = [0.42, 0.84, 1.68, 3.36]
INV_LOADS_FF = [2, 5, 10, 20, 50, 100]
INV_RATIO = 2.0

DEVICE = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}


def table_dir(corner):
    return kit.BUILD / "tables" / corner


def sweep_deck(dev, corner):
    """One transistor a length, gate swept at half the supply on the drain."""
    vdd = kit.corner(corner)["vdd"]
    model = DEVICE[dev]
    lines = [f"* {dev} gm/ID sweep at {corner}", kit.header(corner)]
    for i, length in enumerate(LENGTHS):
        area = 0.29 * WIDTH
        perim = 2 * (WIDTH + 0.29)
        if dev == "nfet":
            lines.append(f"Vd{i} d{i} 0 {vdd / 2}")
            lines.append(f"XM{i} d{i} g 0 0 {model} w={WIDTH} l={length} "
                         f"ad={area:.3f} as={area:.3f} pd={perim:.3f} ps={perim:.3f}")
        else:
            lines.append(f"Vd{i} d{i} 0 {vdd / 2}")
            lines.append(f"XM{i} d{i} g vdd vdd {model} w={WIDTH} l={length} "
                         f"ad={area:.3f} as={area:.3f} pd={perim:.3f} ps={perim:.3f}")
    lines.append(f"Vdd vdd 0 {vdd}")
    lines.append("Vg g 0 0")
    saves = []
    for i in range(len(LENGTHS)):
        m = f"@m.xm{i}.m{model}"
        saves += [f"{m}[id]", f"{m}[gm]", f"{m}[gds]", f"{m}[cgg]", f"{m}[vth]"]
    lines.append(".save v(g) " + " ".join(saves))
    lines.append(f".dc Vg 0 {vdd} 0.01")
    lines.append(".control")
    lines.append("run")
    lines.append("wrdata sweep.txt " + " ".join(["v(g)"] + saves))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def inverter_deck(corner):
    vdd = kit.corner(corner)["vdd"]
    lines = [f"* inverter delay table at {corner}", kit.header(corner)]
    lines.append(f"Vdd vdd 0 {vdd}")
    lines.append(f"Vin src 0 pulse(0 {vdd} 0.2n 40p 40p 1.5n 3n)")
    lines.append("Rin src in 200")
    names = []
    for i, wn in enumerate(INV_WN):
        wp = round(INV_RATIO * wn, 2)
        for j, load in enumerate(INV_LOADS_FF):
            tag = f"{i}_{j}"
            # shaping stage gives the input a gate-like edge
            lines.append(f"XSP{tag} a{tag} in vdd vdd {DEVICE['pfet']} w={wp} l=0.15 "
                         f"ad={0.29*wp:.3f} as={0.29*wp:.3f} pd={2*wp+0.58:.3f} ps={2*wp+0.58:.3f}")
            lines.append(f"XSN{tag} a{tag} in 0 0 {DEVICE['nfet']} w={wn} l=0.15 "
                         f"ad={0.29*wn:.3f} as={0.29*wn:.3f} pd={2*wn+0.58:.3f} ps={2*wn+0.58:.3f}")
            lines.append(f"XP{tag} y{tag} a{tag} vdd vdd {DEVICE['pfet']} w={wp} l=0.15 "
                         f"ad={0.29*wp:.3f} as={0.29*wp:.3f} pd={2*wp+0.58:.3f} ps={2*wp+0.58:.3f}")
            lines.append(f"XN{tag} y{tag} a{tag} 0 0 {DEVICE['nfet']} w={wn} l=0.15 "
                         f"ad={0.29*wn:.3f} as={0.29*wn:.3f} pd={2*wn+0.58:.3f} ps={2*wn+0.58:.3f}")
            lines.append(f"CL{tag} y{tag} 0 {load}f")
            names.append((wn, wp, load, tag))
    lines.append(".tran 2p 3.2n")
    lines.append(".control")
    lines.append("run")
    half = vdd / 2
    for wn, wp, load, tag in names:
        lines.append(f"meas tran tf{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1")
        lines.append(f"meas tran tr{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1")
        lines.append(f"echo \"inv {wn} {wp} {load} $&tf{tag} $&tr{tag}\"")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def build(corner):
    out = table_dir(corner)
    out.mkdir(parents=True, exist_ok=True)
    for dev in DEVICE:
        folder = kit.BUILD / "sim" / "tables" / corner / dev
        kit.run(sweep_deck(dev, corner), folder)
        data = np.loadtxt(folder / "sweep.txt")
        with open(out / f"{dev}.csv", "w", newline="") as f:
            w = csv.writer(f)
            w.writerow(["l_um", "vgs_v", "id_a_per_um", "gm_s_per_um", "gds_s_per_um", "cgg_f_per_um", "vth_v"])
            for i, length in enumerate(LENGTHS):
                # wrdata gives each vector as a (sweep, value) pair of columns
                cols = data[:, 3 + 10 * i: 3 + 10 * (i + 1): 2]
                vg = data[:, 1]
                order = range(len(vg)) if dev == "nfet" else reversed(range(len(vg)))
                for k in order:
                    vgs = vg[k] if dev == "nfet" else kit.corner(corner)["vdd"] - vg[k]
                    idd, gm, gds, cgg, vth = cols[k]
                    w.writerow([length, f"{vgs:.4f}", f"{abs(idd) / WIDTH:.6e}", f"{abs(gm) / WIDTH:.6e}",
                                f"{abs(gds) / WIDTH:.6e}", f"{abs(cgg) / WIDTH:.6e}", f"{abs(vth):.4f}"])
    folder = kit.BUILD / "sim" / "tables" / corner / "inv"
    log = kit.run(inverter_deck(corner), folder)
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("inv ")]
    if len(rows) != len(INV_WN) * len(INV_LOADS_FF):
        raise RuntimeError(f"inverter table incomplete at {corner}: {len(rows)} rows")
    with open(out / "inv.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["wn_um", "wp_um", "load_ff", "tphl_s", "tplh_s"])
        w.writerows(rows)


class Tables:
    """Look-ups on the swept tables of one corner (per um of width, W = 2 um bin)."""

    def __init__(self, corner="tt"):
        folder = table_dir(corner)
        if not (folder / "inv.csv").exists():
            raise FileNotFoundError(f"no tables for {corner}; run python3 sizing/devtables.py {corner}")
        self.corner = corner
        self.vdd = kit.corner(corner)["vdd"]
        self.dev = {d: self._read(folder / f"{d}.csv") for d in DEVICE}
        self.inv = self._read(folder / "inv.csv")

    @staticmethod
    def _read(path):
        with open(path) as f:
            rows = list(csv.DictReader(f))
        return {k: np.array([float(r[k]) for r in rows]) for k in rows[0]}

    def _curve(self, dev, length):
        t = self.dev[dev]
        sel = np.isclose(t["l_um"], length)
        if not sel.any():
            raise KeyError(f"length {length} not swept; have {sorted(set(t['l_um']))}")
        return {k: v[sel] for k, v in t.items()}

    def at_gmid(self, dev, length, gmid):
        """Bias point of a device at a given gm/ID (1/V), on the strong-inversion side."""
        c = self._curve(dev, length)
        ok = c["id_a_per_um"] > 1e-12
        ratio = c["gm_s_per_um"][ok] / c["id_a_per_um"][ok]
        # gm/ID falls with vgs above threshold; interpolate on the falling part
        peak = int(np.argmax(ratio))
        r = ratio[peak:][::-1]
        out = {}
        for k in ("vgs_v", "id_a_per_um", "gm_s_per_um", "gds_s_per_um", "cgg_f_per_um"):
            out[k] = float(np.interp(gmid, r, c[k][ok][peak:][::-1]))
        out["gain"] = out["gm_s_per_um"] / out["gds_s_per_um"]
        out["ft_hz"] = out["gm_s_per_um"] / (2 * math.pi * out["cgg_f_per_um"])
        return out

    def at_vgs(self, dev, length, vgs):
        c = self._curve(dev, length)
        return {k: float(np.interp(vgs, c["vgs_v"], c[k])) for k in c if k not in ("l_um", "vgs_v")}

    def width_for(self, dev, length, gmid, current):
        """Width in um that carries a current (A) at a given gm/ID."""
        return current / self.at_gmid(dev, length, gmid)["id_a_per_um"]

    def delay(self, wn, load_ff):
        """Mean inverter delay (s) at the pfet ratio of the table, interpolated in load."""
        t = self.inv
        sel = np.isclose(t["wn_um"], wn)
        if not sel.any():
            raise KeyError(f"wn {wn} not in the delay table; have {sorted(set(t['wn_um']))}")
        tp = (t["tphl_s"][sel] + t["tplh_s"][sel]) / 2
        return float(np.interp(load_ff, t["load_ff"][sel], tp))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("corners", nargs="*", default=["tt"])
    args = ap.parse_args()
    for c in args.corners:
        build(c)
        print(f"tables for {c} in {table_dir(c)}")


if __name__ == "__main__":
    main()
