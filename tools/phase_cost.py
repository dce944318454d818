"""Simulation cost of each phase of a whole-macro run.

python3 tools/phase_cost.py prepare RUN_SP OUT_DIR NAME=TIME ...
python3 tools/phase_cost.py summary LOG

prepare copies a deck that signoff wrote (with its cells.spice and .spiceinit) into
OUT_DIR and makes its transient stop at each named time, printing ngspice's resource
counters there. Run ngspice -b run.sp in OUT_DIR.
summary turns those counters into a table of the cost of each phase.
"""
import pathlib
import re
import shutil
import sys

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


def prepare(run_sp, out, stops):
    run_sp, out = pathlib.Path(run_sp), pathlib.Path(out)
    init = spice_init(run_sp)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_sp.parent / "cells.spice", out / "cells.spice")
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


def main(argv):
    if len(argv) >= 4 and argv[1] == "prepare":
        prepare(argv[2], argv[3], parse_stops(argv[4:]))
    elif len(argv) == 3 and argv[1] == "summary":
        summary(argv[2])
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv)
