"""Simulation cost of each phase of a whole-macro run.

python3 tools/phase_cost.py prepare RUN_SP OUT_DIR NAME=TIME ...
python3 tools/phase_cost.py summary LOG
python3 tools/phase_cost.py compare LIMITS BENCH BEFORE_LOG AFTER_LOG

prepare copies a deck that signoff wrote (with its cells.spice and .spiceinit) into
OUT_DIR and makes its transient stop at each named time, printing ngspice's resource
counters there. Run ngspice -b run.sp in OUT_DIR.
summary turns those counters into a table of the cost of each phase.
compare judges the figures that two runs of one bench printed against the rule for a
simulator option, and exits 1 if any figure moved too far.
"""
import pathlib
import re
import shutil
import sys
import tomllib

COUNTERS = {
    "Transient timepoints": "timepoints",
    "Transient iterations": "iterations",
    "Rejected timepoints": "rejected",
    "Total elapsed time (seconds)": "elapsed_s",
    "Transient analysis time": "analysis_s",
    "Matrix load time": "load_s",
    "Matrix factor time": "factor_s",
    "Matrix solve time": "solve_s",
}
SETUP = ["Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time"]


def parse_stops(specs):
    stops = []
    for spec in specs:
        name, _, when = spec.partition("=")
        if not name or not when:
            raise ValueError(f"stop {spec!r} is not NAME=TIME")
        stops.append((name, float(when)))
    times = [t for _, t in stops]
    if times != sorted(times) or len(set(times)) != len(times):
        raise ValueError("stop times must rise")
    return stops


def profiled(deck, stops):
    """The deck with its first 'run' replaced by stops and counters at each time."""
    lines = deck.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        run = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == "run")
    except StopIteration:
        raise ValueError("the deck has no .control block with a run command") from None
    block = []
    for n, (name, when) in enumerate(stops):
        block += ["delete all", f"stop when time > {when:.6g}",
                  "run" if n == 0 else "resume",
                  f"echo phase_end {name} {when:.6g}", "rusage all"]
    block += ["delete all", "resume", "echo phase_end end", "rusage all"]
    return "\n".join(lines[:run] + block + lines[run + 1:]) + "\n"


def spice_init(run_sp):
    """The .spiceinit that signoff wrote for the run. It sets the compatibility mode and
    skips the model checks, so a copy run without it simulates another circuit, slowly."""
    for folder in run_sp.resolve().parents:
        init = folder / "spice" / ".spiceinit"
        if init.exists():
            return init
    raise FileNotFoundError(f"no spice/.spiceinit above {run_sp}")


def run_cells(run_sp):
    """The cells.spice of the run: beside run.sp, or one folder up where a command bench
    keeps its transistor deck in a folder of its own."""
    for folder in (run_sp.parent, run_sp.parent.parent):
        if (folder / "cells.spice").exists():
            return folder / "cells.spice"
    raise FileNotFoundError(f"no cells.spice beside or above {run_sp}")


def prepare(run_sp, out, stops):
    run_sp, out = pathlib.Path(run_sp), pathlib.Path(out)
    init = spice_init(run_sp)
    cells = run_cells(run_sp)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(cells, out / "cells.spice")
    shutil.copy(init, out / ".spiceinit")
    (out / "run.sp").write_text(profiled(run_sp.read_text(), stops))


def read_counters(text):
    """[(phase, {counter: cumulative value})] in the order printed, and the setup times."""
    marks = list(re.finditer(r"^phase_end (\S+)", text, re.M))
    if not marks:
        raise ValueError("no phase_end lines in the log")
    phases = []
    for n, mark in enumerate(marks):
        block = text[mark.end():marks[n + 1].start() if n + 1 < len(marks) else len(text)]
        values = {}
        for label, key in COUNTERS.items():
            found = re.search(rf"^{re.escape(label)} = +([0-9.eE+-]+)", block, re.M)
            if found is None:
                raise ValueError(f"phase {mark.group(1)}: no '{label}'")
            values[key] = float(found.group(1))
        phases.append((mark.group(1), values))
    setup = {}
    for label in SETUP:
        found = re.search(rf"^{re.escape(label)} = ([0-9.eE+-]+)", text, re.M)
        if found:
            setup[label] = float(found.group(1))
    return phases, setup


def per_phase(phases):
    """Differences of the cumulative counters, phase by phase."""
    rows, before = [], {key: 0.0 for key in COUNTERS.values()}
    for name, values in phases:
        rows.append((name, {k: values[k] - before[k] for k in values}))
        before = values
    return rows


def summary(log):
    phases, setup = read_counters(pathlib.Path(log).read_text())
    for label, value in setup.items():
        print(f"{label} = {value:.1f} s")
    keys = list(COUNTERS.values())
    print("phase " + " ".join(keys))
    for name, row in per_phase(phases):
        print(name, " ".join(f"{row[k]:.0f}" if k in ("timepoints", "iterations", "rejected")
                             else f"{row[k]:.1f}" for k in keys))


# A row figure may move by 1% of itself or 5% of its margin to the limit, whichever is
# larger, and any other figure in ns (a segment) by 10 ps.
ROW_SHARE = 0.01
MARGIN_SHARE = 0.05
SEGMENT_NS = 0.010
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:[eE][+-]?[0-9]+)?)\s*$", re.M)


def printed_figures(text):
    """{name: value} of the 'name = value' lines that a bench printed."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise ValueError("no 'name = value' figures in the log")
    return found


def row_limits(limits_text, bench):
    """{figure: (side, bound)} of the bench's rows at the specification's own conditions,
    the tightest where several rows judge one figure."""
    limits = {}
    for spec in tomllib.loads(limits_text).get("spec", []):
        bench_name, _, figure = spec.get("figure", "").partition(".")
        if bench_name != bench or "at" in spec:
            continue
        for side in ("max", "min"):
            if side not in spec:
                continue
            bound = float(spec[side])
            if figure in limits:
                if limits[figure][0] != side:
                    raise ValueError(f"{bench}.{figure} has both a max and a min")
                tighter = min if side == "max" else max
                bound = tighter(bound, limits[figure][1])
            limits[figure] = (side, bound)
    return limits


def allowed_change(name, before, limits):
    if name in limits:
        return max(ROW_SHARE * abs(before), MARGIN_SHARE * abs(limits[name][1] - before))
    if name.endswith("_ns"):
        return SEGMENT_NS
    return ROW_SHARE * abs(before)


def compare(before, after, limits):
    """[(name, before, after, change, allowed, passed)] for every figure of the run before."""
    missing = sorted(set(before) - set(after))
    if missing:
        raise ValueError(f"figures missing after the change: {', '.join(missing)}")
    rows = []
    for name, old in before.items():
        change = after[name] - old
        allowed = allowed_change(name, old, limits)
        rows.append((name, old, after[name], change, allowed, abs(change) <= allowed))
    return rows


def print_comparison(rows):
    print("| Figure | before | after | change | allowed | passes |")
    print("|---|---|---|---|---|---|")
    for name, old, new, change, allowed, passed in rows:
        print(f"| {name} | {old:.6g} | {new:.6g} | {change:+.3g} | {allowed:.3g} | {'yes' if passed else 'no'} |")
    failed = [row[0] for row in rows if not row[5]]
    print("every figure within the rule" if not failed else f"outside the rule: {', '.join(failed)}")
    return not failed


def main(argv):
    if len(argv) >= 4 and argv[1] == "prepare":
        prepare(argv[2], argv[3], parse_stops(argv[4:]))
    elif len(argv) == 3 and argv[1] == "summary":
        summary(argv[2])
    elif len(argv) == 6 and argv[1] == "compare":
        limits = row_limits(pathlib.Path(argv[2]).read_text(), argv[3])
        rows = compare(printed_figures(pathlib.Path(argv[4]).read_text()),
                       printed_figures(pathlib.Path(argv[5]).read_text()), limits)
        sys.exit(0 if print_comparison(rows) else 1)
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
