"""Compile the model of tcam16x8 with its testbench and run it on an event file.

python3 benches/model_sim.py --params P --events E --table T [--build DIR]

The parameter file holds one `name = value` line for each of the model's plusargs.
"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "tcam16x8.sv", ROOT / "benches" / "model_tb.sv"]
LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_parameters(path):
    """name -> value text of a parameter file; comments start with #."""
    found = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        name, value = match.groups()
        try:
            float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
        if name in found:
            raise ValueError(f"{path}:{number}: {name} given twice")
        found[name] = value
    return found


def build(folder):
    """Compiles the model and its testbench; returns the vvp file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(out)]
                          + [str(s) for s in SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return out


def run(vvp, parameters, events, table):
    """Runs the model; fails on any error of the simulation."""
    args = ["vvp", "-n", str(vvp), f"+events={events}", f"+table={table}"]
    args += [f"+{name}={value}" for name, value in parameters.items()]
    done = subprocess.run(args, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise RuntimeError(f"model run failed (exit {done.returncode}):\n{log}")
    return log


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--events", required=True)
    ap.add_argument("--table", required=True)
    ap.add_argument("--build", default=str(ROOT / "build" / "model"))
    args = ap.parse_args(argv)
    vvp = build(args.build)
    try:
        run(vvp, read_parameters(args.params), args.events, args.table)
    except (RuntimeError, ValueError) as err:
        sys.exit(str(err))
    print(f"{args.table}: written")


if __name__ == "__main__":
    main()
