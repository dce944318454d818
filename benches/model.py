"""The real-number model: compiled once a run, then driven by an event record.

python3 benches/model.py   (run by signoff as the model command bench)

As a bench it runs the block decks at its corner and then the model on a long record of
seeded random keys against the stored table, with no transistor run of the whole macro.
"""
import os
import pathlib
import random
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

ROOT = blocks.ROOT
SOURCES = [ROOT / "model" / "tcam16x8.sv", ROOT / "benches" / "model_tb.sv"]
RECORD_KEYS = 10000
RECORD_SEED = 2026


def period_ns():
    value = os.environ.get("SIGNOFF_PERIOD_NS")
    if not value:
        raise RuntimeError("SIGNOFF_PERIOD_NS is unset")
    return float(value)


def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"the model does not compile:\n{done.stdout}{done.stderr}")
    return binary


def simulate(folder, params, events):
    """Runs the model on an event record and returns its waveform table."""
    folder = pathlib.Path(folder)
    binary = build(folder)
    (folder / "events.txt").write_text(events)
    args = ["vvp", "-n", str(binary), f"+events={folder / 'events.txt'}",
            f"+table={folder / 'model.txt'}"] + blocks.plusargs(params)
    (folder / "params.txt").write_text("\n".join(args[4:]) + "\n")
    done = subprocess.run(args, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise RuntimeError(f"the model run failed (exit {done.returncode}):\n{log[-2000:]}")
    return waves.read_table(folder / "model.txt")


def search_events(period):
    words, wake, keys = pattern.read(measure_search.ROOT_PATTERN)
    return stimulus.search_events(words, wake, [k[0] for k in keys], stimulus.wake_cycles(), period)


def record_keys(count=RECORD_KEYS, seed=RECORD_SEED):
    rng = random.Random(seed)
    return [rng.randrange(256) for _ in range(count)]


def record_figures(table, words, keys, vdd, first_key):
    """Errors against the stored table, and the spread of the latency, over a record."""
    results = measure_search.key_results(table, vdd, first_key, len(keys))
    errors = 0
    for key, (got, ready, _) in zip(keys, results):
        if not ready or got != pattern.result(words, key)[:3]:
            errors += 1
    latency = [r[2] * 1e9 for r in results]
    return {"errors": errors, "searches": len(keys), "latency_max_ns": max(latency),
            "latency_min_ns": min(latency), "latency_spread_ns": max(latency) - min(latency)}


def main():
    env = blocks.environment()
    run = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    words, wake, _ = pattern.read(measure_search.ROOT_PATTERN)
    keys = record_keys()
    cycles = stimulus.wake_cycles()
    logs = blocks.run_decks(env, run / "blocks")
    params = blocks.parameters(logs, vdd, cycles)
    table = simulate(run / "model", params, stimulus.search_events(words, wake, keys, cycles, period_ns()))
    for name, value in record_figures(table, words, keys, vdd, stimulus.first_key_edge(cycles)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
