"""The real-number model: compiled once a run, then driven by an event record.

python3 benches/model.py   (run by signoff as the model command bench)

As a bench it runs the block decks at its corner and then the model on a long record of
seeded random keys against the stored table, with no transistor run of the whole macro.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import model_sim  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402


def period_ns():
    value = os.environ.get("SIGNOFF_PERIOD_NS")
    if not value:
        raise RuntimeError("SIGNOFF_PERIOD_NS is unset")
    return float(value)


def simulate(folder, params, found, comment):
    """Runs the model on the events found and returns its waveform table."""
    folder = pathlib.Path(folder)
    vvp = model_sim.build(folder)
    events = folder / "events.txt"
    events.write_text(stimulus.event_text(found, [comment]))
    values = {name: str(value) for name, value in params.items()}
    (folder / "params.txt").write_text("".join(f"{n} = {v}\n" for n, v in values.items()))
    log = model_sim.run(vvp, values, events, folder / "model.txt")
    (folder / "run.log").write_text(log)
    return waves.read_table(folder / "model.txt")


def search_events(period):
    """The search bench's schedule at period (ns), for the model."""
    words, wake, keys = pattern.read(measure_search.ROOT_PATTERN)
    return stimulus.search_events(words, wake, [k[0] for k in keys], stimulus.wake_cycles(),
                                  period * 1e-9)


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
    keys = stimulus.record_keys()
    cycles = stimulus.wake_cycles()
    logs = blocks.run_decks(env, run / "blocks")
    params = blocks.parameters(logs, vdd, cycles)
    found = stimulus.search_events(words, wake, keys, cycles, period_ns() * 1e-9)
    table = simulate(run / "model", params, found,
                     f"{len(keys)} random keys with seed {stimulus.RECORD_SEED}")
    for name, value in record_figures(table, words, keys, vdd, stimulus.first_key_edge(cycles)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
