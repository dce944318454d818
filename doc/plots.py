"""Plots of the datasheet, from signoff's values.csv files, bench logs and run records.

python3 doc/plots.py --out doc [--run VALUES] [--supply VALUES...] [--temperature VALUES...]
                     [--vres FOLDER]
                     [--discrim FOLDER] [--standby CLK_RUNNING_RECORD]
"""
import argparse
import collections
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import waves  # noqa: E402

LIMITS = ROOT / "signoff" / "tcam16x8.limits.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "slow", "fast", "sf", "fs"]
WAKE_CORNERS = ["tt", "slow", "fast"]
NOMINAL = {"vdd": 1.8, "temp": 27.0}

# the discrim bench's match counts that the model reads
MATCHES = list(blocks.RACE_COUNTS)

# bias_en rises 20 ns into the vres bench
BIAS_ON = 20e-9

Value = collections.namedtuple("Value", "row corner conditions value unit netlist detail", defaults=("",))


# `where` is a corner, then name=level conditions, or a mismatch sample or the statistic of
# a row over its samples: "slow sample 3", "slow, sigma/mean of 30 samples"
DETAIL = re.compile(r"^(?:sample \d+|sigma/mean of \d+ samples)$")


def read_values(path):
    """Rows of a signoff values.csv, with `where` split into its corner, its conditions and
    the sample or statistic that it names, if any."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no values file {path}")
    values = []
    with open(path, newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != HEADER:
            raise ValueError(f"{path}: header {header}, expected {','.join(HEADER)}")
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
            row, where, value, unit, netlist = fields
            corner, _, rest = where.replace(",", " ", 1).partition(" ")
            words = rest.split()
            detail = " ".join(w for w in words if "=" not in w)
            try:
                if detail and not DETAIL.match(detail):
                    raise ValueError
                value = float(value)
                conditions = {name: float(level) for name, level in (w.split("=") for w in words if "=" in w)}
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot read {','.join(fields)!r}") from None
            if not corner:
                raise ValueError(f"{path}:{number}: no corner")
            values.append(Value(row, corner, conditions, value, unit, netlist, detail))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


# The rows of the sweep plot, by the bench that prints them: (row, printed figure, unit)
SWEEP_FIGURES = {"search": ("latency", "latency_ns", "ns"), "power": ("power", "avg_mw", "mW")}
LOGS = ("command.log", "run.log")


def read_run(folder):
    """The sweep row of one run folder of signoff sim (spec/BENCH/CORNER_NAME_LEVEL...), read
    from what the bench printed in its log, for a run whose sim wrote no values.csv."""
    folder = pathlib.Path(folder)
    if folder.parent.name not in SWEEP_FIGURES:
        raise ValueError(f"{folder}: not a run of {' or '.join(SWEEP_FIGURES)}")
    row, printed, unit = SWEEP_FIGURES[folder.parent.name]
    corner, _, rest = folder.name.partition("_")
    found = re.findall(r"([a-z][a-z_]*?)_(-?\d+(?:\.\d+)?)(?=_|$)", rest)
    if corner not in CORNERS or "_".join(f"{n}_{v}" for n, v in found) != rest:
        raise ValueError(f"{folder}: cannot read the corner and conditions of {folder.name!r}")
    logs = [folder / name for name in LOGS if (folder / name).exists()]
    if len(logs) != 1:
        raise ValueError(f"{folder}: {len(logs)} logs of {' and '.join(LOGS)}, one expected")
    lines = re.findall(rf"^{printed} = (\S+)$", logs[0].read_text(), re.M)
    if len(lines) != 1:
        raise ValueError(f"{logs[0]}: {len(lines)} lines '{printed} = N', one expected")
    try:
        value = float(lines[0])
    except ValueError:
        raise ValueError(f"{logs[0]}: {printed} = {lines[0]!r}") from None
    conditions = {name: float(level) for name, level in found}
    return Value(row, corner, conditions, value, unit, "run log")


def read_tables(paths):
    """The values of several values.csv files and run folders as one table, for a sweep run
    in parts."""
    values = []
    for path in map(pathlib.Path, paths):
        values += [read_run(path)] if path.is_dir() else read_values(path)
    return values


def pick(values, row, corner, **conditions):
    """The one value of a row at a corner and the given conditions."""
    found = [v for v in values if v.row == row and v.corner == corner and not v.detail
             and all(v.conditions.get(name) == level for name, level in conditions.items())]
    if len(found) != 1:
        raise ValueError(f"{len(found)} values of row {row} at {corner} {conditions or ''}, one expected")
    return found[0].value


def race_delays(log):
    """race_done after mmrst, in ns, for 0, 1, 2 and 16 matches, from a discrim run log."""
    try:
        params = blocks.races(pathlib.Path(log).read_text())
    except ValueError as error:
        raise ValueError(f"{log}: {error}") from error
    return [params[f"t_race_{m}"] for m in MATCHES]


def run_folder(folder, corner):
    """The one run folder of a corner in a signoff spec/BENCH folder."""
    folder = pathlib.Path(folder)
    found = [d for d in folder.iterdir() if d.is_dir() and (d.name == corner or d.name.startswith(corner + "_"))] \
        if folder.is_dir() else []
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} run folders of corner {corner}, one expected")
    return found[0]


def standby_clk_running(record):
    """(supply current in uA, read-back errors) of the sleep_clk run kept in its record."""
    found = re.findall(r"^sleep_clk fast\b[^:]*: (.*)$", pathlib.Path(record).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{record}: {len(found)} output lines of sleep_clk at fast, one expected")
    figures = dict(item.split("=", 1) for item in found[0].split(", ") if "=" in item)
    try:
        return float(figures["idd_ua"]), int(float(figures["readback_errors"]))
    except (KeyError, ValueError):
        raise ValueError(f"{record}: no idd_ua and readback_errors in {found[0]!r}") from None


def limit(row, bound="max", limits=LIMITS):
    rows = {r["name"]: r for r in tomllib.loads(pathlib.Path(limits).read_text()).get("spec", [])}
    if row not in rows or bound not in rows[row]:
        raise ValueError(f"{limits}: row {row} has no {bound}")
    return rows[row][bound]


# drawing

def figure(panels=1, rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    fig, axes = plt.subplots(rows, panels, figsize=(6.0, 2.8 * rows ** 0.8), dpi=100, squeeze=False)
    return fig, [ax for row in axes for ax in row]


def save(fig, out, name):
    fig.tight_layout()
    path = pathlib.Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def bound(ax, value, text):
    ax.axhline(value, color="firebrick", linestyle="--", linewidth=1)
    ax.annotate(text, (0.01, value), xycoords=("axes fraction", "data"), ha="left", va="bottom",
                color="firebrick", fontsize=8)


def plot_corners(values, out):
    fig, (left, right) = figure(2)
    latency = [pick(values, "latency", c) for c in CORNERS]
    left.plot(CORNERS, latency, "o-")
    bound(left, limit("latency"), "limit")
    left.set_ylabel("latency (ns)")
    powered = [c for c in CORNERS if any(v.row == "power" and v.corner == c for v in values)]
    right.bar(powered, [pick(values, "power", c) for c in powered], width=0.5)
    right.set_xlim(-0.6, len(CORNERS) - 0.4)
    bound(right, limit("power"), "limit")
    right.set_ylabel("power at 200 MHz (mW)")
    save(fig, out, "latency_power_corners.png")


SWEEPS = {"supply": ("vdd", "supply at 27 C (V)"), "temperature": ("temp", "temperature at 1.8 V (C)")}


def plot_sweep(sweeps, out, run=None):
    """Latency and power at tt against each swept condition given, {sweep: values}, in
    latency_power_<sweeps>.png."""
    fig, axes = figure(len(sweeps), 2)
    for column, (sweep, values) in enumerate(sweeps.items()):
        name, label = SWEEPS[sweep]
        latency_ax, power_ax = axes[column], axes[len(sweeps) + column]
        levels = sorted({v.conditions[name] for v in values if name in v.conditions})
        if len(levels) < 2:
            raise ValueError(f"the sweep of {name} has {len(levels)} levels")
        latency = [pick(values, "latency", "tt", **{name: x}) for x in levels]
        power = [pick(values, "power", "tt", **{name: x}) for x in levels]
        if run is not None:
            levels.append(NOMINAL[name])
            latency.append(pick(run, "latency", "tt"))
            power.append(pick(run, "power", "tt"))
            order = sorted(range(len(levels)), key=levels.__getitem__)
            levels, latency, power = ([seq[i] for i in order] for seq in (levels, latency, power))
        latency_ax.plot(levels, latency, "o-")
        bound(latency_ax, limit("latency"), "limit")
        latency_ax.set_ylim(0, 1.15 * limit("latency"))
        latency_ax.set_ylabel("latency (ns)")
        power_ax.plot(levels, power, "s-", color="tab:orange")
        bound(power_ax, limit("power"), "limit")
        power_ax.set_ylim(0, 1.15 * limit("power"))
        power_ax.set_ylabel("power (mW)")
        power_ax.set_xlabel(label)
    save(fig, out, "latency_power_" + "_".join(sweeps) + ".png")


def plot_vres(folder, out):
    fig, (whole, close) = figure(2)
    for corner in WAKE_CORNERS:
        table = waves.read_table(run_folder(folder, corner) / "vres_wake.txt")
        if "vres" not in table:
            raise ValueError(f"{folder}: the {corner} table has no vres")
        time = (table["time"] - BIAS_ON) * 1e9
        final = table["vres"][table["time"] >= table["time"][-1] - 20e-9].mean()
        whole.plot(time, table["vres"], label=corner, linewidth=1.2)
        close.plot(time, (table["vres"] - final) * 1e3, label=corner, linewidth=1.2)
    whole.set_xlim(-10, 250)
    whole.set_xlabel("time from bias_en (ns)")
    whole.set_ylabel("V_RES (V)")
    whole.legend(loc="lower right")
    close.axhspan(-10, 10, color="tab:green", alpha=0.1)
    close.set_xlim(40, 200)
    close.set_ylim(-30, 30)
    close.set_xlabel("time from bias_en (ns)")
    close.set_ylabel("V_RES from final (mV)")
    save(fig, out, "vres_wakeup.png")


def plot_decision(folder, out):
    fig, (ax,) = figure()
    for corner in CORNERS:
        ax.plot(range(len(MATCHES)), race_delays(run_folder(folder, corner) / "run.log"), "o-", label=corner)
    ax.set_xticks(range(len(MATCHES)), [str(m) for m in MATCHES])
    bound(ax, limit("decision_1ns"), "stretch limit")
    ax.set_xlabel("matching words")
    ax.set_ylabel("race_done after mmrst (ns)")
    ax.set_ylim(0, None)
    ax.legend(ncol=5, fontsize=8, loc="lower right")
    save(fig, out, "decision_matches.png")


def plot_standby(run, running_record, out):
    low = pick(run, "sleep_current", "fast")
    running, errors = standby_clk_running(running_record)
    fig, (ax,) = figure()
    bars = ax.bar(["clk low", "clk running, 200 MHz"], [low, running], width=0.5)
    ax.bar_label(bars, fmt="%.3g uA", fontsize=8)
    bound(ax, limit("sleep_current"), "limit")
    ax.set_ylabel("supply current in power-down (uA)")
    ax.set_title(f"fast corner (ff, 1.98 V, 85 C), read-back errors with clk running: {errors}", fontsize=9)
    save(fig, out, "standby_clk.png")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=pathlib.Path, required=True)
    ap.add_argument("--run", help="values.csv of a whole signoff run")
    ap.add_argument("--supply", nargs="+", metavar="VALUES",
                    help="values.csv files or run folders of the supply sweep, read as one table")
    ap.add_argument("--temperature", nargs="+", metavar="VALUES",
                    help="values.csv files or run folders of the temperature sweep, read as one table")
    ap.add_argument("--vres", help="spec/vres folder with runs at tt, slow and fast")
    ap.add_argument("--discrim", help="spec/discrim folder with runs at every corner")
    ap.add_argument("--standby", metavar="CLK_RUNNING",
                    help="record of the sleep_clk run; the clk-low figure is the --run's sleep_current")
    args = ap.parse_args(argv)
    if not (args.run or args.supply or args.temperature or args.vres or args.discrim or args.standby):
        ap.error("nothing to plot")
    run = read_values(args.run) if args.run else None
    if run:
        plot_corners(run, args.out)
    else:
        print("latency and power against corner: no --run given, not made")
    sweeps = {name: read_tables(paths) for name, paths in (("supply", args.supply),
                                                          ("temperature", args.temperature)) if paths}
    if sweeps:
        plot_sweep(sweeps, args.out, run)
    if args.vres:
        plot_vres(args.vres, args.out)
    if args.discrim:
        plot_decision(args.discrim, args.out)
    if args.standby:
        if run is None:
            ap.error("--standby needs --run for the sleep current with clk low")
        plot_standby(run, args.standby, args.out)


if __name__ == "__main__":
    main()
