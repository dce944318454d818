"""Search bench: the whole macro as transistors, then the model on the same stimulus.

python3 benches/search.py   (run by signoff as the search command bench)

The transistor deck is benches/search.sp with benches/measure_search.py, as before. The
block decks then give the model's parameters at the same corner, the model runs the same
schedule, and the two are compared key by key. The comparison runs at the clock period
that the model rows are judged at, the specification's 5 ns; at another period (the
stretch row's 250 MHz) no row reads it, and the bench prints the transistors' figures
alone, which keeps the sign-off's cost down. Where the cell array is its drawn layout's
extraction, the bench renames its probes for the flat netlist and prints the transistors'
figures alone, because the block decks probe the schematic array's hierarchy.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import model  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

# a probe of a sense inverter's output inside the schematic array
SENSE_PROBE = re.compile(r"xarray\.xsense(\d+)\.miss", re.I)
# the period of the model rows, model_results and model_latency
MODEL_PERIOD_NS = 5.0


def drawn_array(netlist):
    """True where the cells' netlist holds the cell array itself, its drawn layout's flat
    extraction, rather than the leaves that the schematic array places."""
    cells = {name.lower() for name in blocks.SUBCKT.findall(netlist)}
    return "tcam_array" in cells


def flat_probes(deck):
    """The deck's probes of the sense outputs, named as in the flat extracted array: the
    schematic's xsense3.miss is the extraction's xsense3_miss. A deck without them fails."""
    flat, count = SENSE_PROBE.subn(r"xarray.xsense\1_miss", deck)
    if count == 0:
        raise ValueError("the search deck probes no sense output of the array")
    return flat


def compare(transistors, modelled):
    """Keys whose address or flags differ, and the model's worst latency against the
    transistors' worst, in percent."""
    if len(transistors) != len(modelled) or not transistors:
        raise ValueError(f"{len(transistors)} transistor results against {len(modelled)} modelled")
    mismatches = sum(a[0] != b[0] for a, b in zip(transistors, modelled))
    worst = max(r[2] for r in transistors)
    worst_model = max(r[2] for r in modelled)
    return {"model_mismatches": mismatches,
            "model_latency_ns": worst_model * 1e9,
            "model_latency_error_pct": 100 * abs(worst_model - worst) / worst}


def main():
    env = blocks.environment()
    run = pathlib.Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    _, _, keys = pattern.read(measure_search.ROOT_PATTERN)
    first_key = stimulus.first_key_edge(stimulus.wake_cycles())

    # transistors
    deck = blocks.assemble(blocks.ROOT / "benches" / "search.sp", env["SIGNOFF_HEADER"],
                           env["SIGNOFF_NETLIST"])
    drawn = drawn_array(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    if drawn:
        deck = flat_probes(deck)
    blocks.simulate(deck, run, "transistors")
    table = waves.read_table(run / "transistors" / "search.txt")
    figures = measure_search.figures(table, vdd, pattern_path=measure_search.ROOT_PATTERN)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    transistors = measure_search.key_results(table, vdd, first_key, len(keys))

    # model
    if drawn:
        print("no model comparison on the drawn array; the model's block decks probe its schematic")
        return
    if model.period_ns() != MODEL_PERIOD_NS:
        print(f"no model comparison at {model.period_ns():g} ns; its rows are judged at {MODEL_PERIOD_NS:g} ns")
        return
    logs = blocks.run_decks(env, run / "blocks")
    params = blocks.parameters(logs, vdd, stimulus.wake_cycles())
    modelled_table = model.simulate(run / "model", params, model.search_events(model.period_ns()),
                                    "the 64-key pattern of tests/cases/pattern.txt")
    modelled = measure_search.key_results(modelled_table, vdd, first_key, len(keys))
    for name, value in compare(transistors, modelled).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
