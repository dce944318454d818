"""Figures of the search bench from its waveform table.

python3 benches/measure_search.py [--table T] [--pattern P] [--vdd V]

Reads $SIGNOFF_DIR/search.txt by default. Every pattern search is judged at the next
rising clk edge, so a result that is late for its cycle counts as an error.
"""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import keys as pattern  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

OUTPUTS = ["addr0", "addr1", "addr2", "addr3", "hit", "multi"]
COLUMNS = (["clk", "pd", "rst_n", "ready", "vres", "sl_en", "pre_n", "match_en", "ml_done",
            "race_done", "pe_done", "sclk", "fin"] + OUTPUTS
           + [f"ml{i}" for i in range(16)] + [f"miss{i}" for i in range(16)]
           + [f"code{i}" for i in range(4)])
REQUIRED = ["precharge_ns", "ml_min_at_pre_v", "miss_margin_ns", "addr_margin_ns",
            "seg_close_pre_n_ns", "seg_close_ml_done_ns", "seg_close_fin_ns", "closure_ns",
            "reopen_margin_ns"]
CAPTURE = 0.1e-9
ROOT_PATTERN = pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases" / "pattern.txt"


def outputs_at(table, when, half):
    t = table["time"]
    bits = [waves.at(t, table[name], when) > half for name in OUTPUTS]
    addr = sum(int(b) << i for i, b in enumerate(bits[:4]))
    return addr, int(bits[4]), int(bits[5])


def clock_edges(table, half):
    t = table["time"]
    release = waves.first(t, table["pd"], half, False, 0.0)
    if release is None:
        raise ValueError("pd never falls")
    edges = waves.crossings(t, table["clk"], half, True, release)
    return release, edges


def search_figures(table, words, wake, keys, vdd, first_key):
    """Every figure of the bench. first_key is the clock edge, counted from the release of
    pd, of the first pattern search."""
    half = vdd / 2
    t = table["time"]
    release, edges = clock_edges(table, half)
    if len(edges) < first_key + len(keys):
        raise ValueError(f"{len(edges)} clock edges after release, {first_key + len(keys)} needed")
    fig = {}

    # wake-up: first time the outputs hold the wake key's result
    expected = tuple(wake[1:])
    wake_time = None
    for n in range(len(edges) - 1):
        if outputs_at(table, edges[n + 1] - 10e-12, half) == expected:
            start, stop = edges[n], edges[n + 1]
            moved = [waves.last_edge(t, table[name], half, start, stop) for name in OUTPUTS]
            moved = [m for m in moved if m is not None]
            wake_time = max(moved) if moved else stop
            break
    if wake_time is None:
        raise ValueError("the outputs never show the wake key's result")
    fig["wake_ns"] = (wake_time - release) * 1e9
    final = t >= t[-1] - 20e-9
    vres_final = float(np.mean(table["vres"][final]))
    fig["vres_error_mv"] = abs(waves.at(t, table["vres"], wake_time) - vres_final) * 1e3

    # outputs stay 0 from reset to the first accepted search, and no cycle runs before ready
    ready_at = waves.first(t, table["ready"], half, True, release)
    if ready_at is None:
        raise ValueError("ready never rises")
    reset_end = waves.first(t, table["rst_n"], half, True, 0.0) or 0.0
    first_search = edges[edges > ready_at][0]
    fig["reset_output_errors"] = sum(
        waves.at(t, table[name], first_search) > half or
        len(waves.crossings(t, table[name], half, True, reset_end, first_search)) > 0
        for name in OUTPUTS)
    fig["early_searches"] = len(waves.crossings(t, table["pre_n"], half, True, 0.0, ready_at))

    # the pattern
    errors = 0
    latency, segments = [], {}
    for n, (key, addr, hit, multi) in enumerate(keys):
        edge = first_key + n - 1
        start, stop = edges[edge], edges[edge + 1]
        ready = waves.at(t, table["ready"], start) > half
        got = outputs_at(table, stop - 10e-12, half)
        if not ready or got != (addr, hit, multi):
            errors += 1
        sclk = waves.first(t, table["sclk"], half, True, start, stop)
        if sclk is None:
            latency.append(stop - start)
            continue
        moved = [waves.last_edge(t, table[name], half, sclk, stop) for name in OUTPUTS]
        moved = [m for m in moved if m is not None]
        latency.append((max(moved) if moved else sclk) - start)
        steps = {"sl_en": ("clk", "sl_en"), "ml_done": ("sl_en", "ml_done"),
                 "match_en": ("ml_done", "match_en"), "race_done": ("match_en", "race_done"),
                 "pe_done": ("match_en", "pe_done"), "sclk": (None, "sclk")}
        times = {"clk": start}
        for name in ("sl_en", "ml_done", "match_en", "race_done", "pe_done", "sclk"):
            times[name] = waves.first(t, table[name], half, True, start, stop)
        for name, (before, after) in steps.items():
            if before is None:
                before = "race_done" if (times["race_done"] or 0) > (times["pe_done"] or 0) else "pe_done"
            if times.get(before) is not None and times.get(after) is not None:
                segments.setdefault(name, []).append(times[after] - times[before])
        if moved:
            segments.setdefault("outputs", []).append(max(moved) - sclk)
    fig["errors"] = errors
    fig["latency_ns"] = max(latency) * 1e9
    for name, values in segments.items():
        fig[f"seg_{name}_ns"] = max(values) * 1e9
    fig.update(sense_figures(table, words, keys, vdd, edges, first_key))
    fig.update(closure_figures(table, keys, vdd, edges, first_key))
    return fig


def key_results(table, vdd, first_key, count):
    """(addr, hit, multi), ready and latency in s of pattern searches 0 .. count-1, judged as
    search_figures judges them. Each column is read once for all searches, so a record of
    thousands of searches reads in seconds."""
    half = vdd / 2
    t = table["time"]
    _, edges = clock_edges(table, half)
    if len(edges) < first_key + count:
        raise ValueError(f"{len(edges)} clock edges after release, {first_key + count} needed")
    starts = edges[first_key - 1:first_key - 1 + count]
    stops = edges[first_key:first_key + count]
    if stops[-1] - 10e-12 > t[-1]:
        raise ValueError("the table ends before the last search is judged")
    bits = [np.interp(stops - 10e-12, t, table[name]) > half for name in OUTPUTS]
    ready = np.interp(starts, t, table["ready"]) > half
    sclk = waves.crossings(t, table["sclk"], half, True)
    moves = np.sort(np.concatenate([waves.crossings(t, table[name], half, rising)
                                    for name in OUTPUTS for rising in (True, False)]))
    results = []
    for n, (start, stop) in enumerate(zip(starts, stops)):
        addr = sum(int(bits[i][n]) << i for i in range(4))
        got = (addr, int(bits[4][n]), int(bits[5][n]))
        first = np.searchsorted(sclk, start)
        if first == len(sclk) or sclk[first] >= stop:
            latency = stop - start
        else:
            opened = sclk[first]
            last = np.searchsorted(moves, stop) - 1
            latency = (moves[last] if last >= 0 and moves[last] >= opened else opened) - start
        results.append((got, bool(ready[n]), float(latency)))
    return results


def closure_figures(table, keys, vdd, edges, first_key):
    """Worst closure over the pattern searches (design review R17): sclk rising to pre_n
    low, pre_n low to ml_done low (the replica precharged), ml_done low to fin low (the
    key latches open again), and the whole closure of the worst search. The reopen margin
    is the least time from ml_done low to the next rising clk edge: fin can let the next
    search open only once ml_done is low while clk is low, so a margin near zero drops
    that search, and a negative one means the replica precharged after the edge."""
    half = vdd / 2
    t = table["time"]
    parts = {"close_pre_n": [], "close_ml_done": [], "close_fin": []}
    whole, reopen = [], []
    for n in range(len(keys)):
        start, stop = edges[first_key + n - 1], edges[first_key + n]
        opened = waves.first(t, table["pre_n"], half, True, start, stop)
        if opened is None:
            continue
        sclk = waves.first(t, table["sclk"], half, True, opened)
        pre_low = waves.first(t, table["pre_n"], half, False, sclk) if sclk is not None else None
        ml_low = waves.first(t, table["ml_done"], half, False, pre_low) if pre_low is not None else None
        fin_low = waves.first(t, table["fin"], half, False, ml_low) if ml_low is not None else None
        if fin_low is None:
            raise ValueError(f"pattern search {n} does not close by the end of the run")
        parts["close_pre_n"].append(pre_low - sclk)
        parts["close_ml_done"].append(ml_low - pre_low)
        parts["close_fin"].append(fin_low - ml_low)
        whole.append(fin_low - sclk)
        reopen.append(stop - ml_low)
    if not whole:
        return {}
    fig = {f"seg_{name}_ns": max(values) * 1e9 for name, values in parts.items()}
    fig["closure_ns"] = max(whole) * 1e9
    fig["reopen_margin_ns"] = min(reopen) * 1e9
    return fig


def sense_figures(table, words, keys, vdd, edges, first_key):
    """Precharge, miss and address margins over the pattern searches (design review R2, R6, R7).

    Uses the columns ml0..ml15, miss0..miss15 and code0..code3 where the table has them.
    An address line that moves within CAPTURE after sclk counts against the margin; later
    moves are the encoder's own reset at the end of the cycle."""
    half = vdd / 2
    t = table["time"]
    fig = {}
    mls = [f"ml{i}" for i in range(16)]
    misses = [f"miss{i}" for i in range(16)]
    codes = [f"code{i}" for i in range(4)]
    precharge, ml_at_pre, miss_margin, addr_margin = [], [], [], []
    for n, (key, _, hit, _) in enumerate(keys):
        edge = first_key + n - 1
        start, stop = edges[edge], edges[edge + 1]
        opened = waves.first(t, table["pre_n"], half, True, start, stop)
        match_en = waves.first(t, table["match_en"], half, True, start, stop)
        sclk = waves.first(t, table["sclk"], half, True, start, stop)
        if all(w in table for w in mls) and opened is not None:
            ml_at_pre.append(min(waves.at(t, table[w], opened) for w in mls))
            # The precharge of a search that closes after the next edge still counts.
            end = waves.first(t, table["pre_n"], half, False, opened)
            if end is not None:
                back = [waves.first(t, table[w], 0.9 * vdd, True, end) for w in mls
                        if waves.at(t, table[w], end) < 0.9 * vdd]
                precharge.append(max([b if b is not None else math.inf for b in back], default=end) - end)
        if all(m in table for m in misses) and match_en is not None:
            expected = set(pattern.result(words, key)[3])
            late = []
            for i, name in enumerate(misses):
                if i not in expected:
                    rise = waves.first(t, table[name], half, True, start, stop)
                    late.append(rise if rise is not None else math.inf)
            if late:
                miss_margin.append(match_en - max(late))
        if all(c in table for c in codes) and sclk is not None and hit:
            moved = [waves.last_edge(t, table[c], half, start, sclk + CAPTURE) for c in codes]
            moved = [m for m in moved if m is not None]
            if moved:
                addr_margin.append(sclk - max(moved))
    if precharge:
        fig["precharge_ns"] = max(precharge) * 1e9
    if ml_at_pre:
        fig["ml_min_at_pre_v"] = min(ml_at_pre)
    if miss_margin:
        fig["miss_margin_ns"] = min(miss_margin) * 1e9
    if addr_margin:
        fig["addr_margin_ns"] = min(addr_margin) * 1e9
    return fig


def arguments(doc, table, argv, extra=()):
    """Options shared by the measurement scripts; files default to the run's folder."""
    run = os.environ.get("SIGNOFF_DIR", ".")
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--table", default=os.path.join(run, table))
    for name, default in extra:
        ap.add_argument(name, default=os.path.join(run, default))
    ap.add_argument("--pattern", default=str(ROOT_PATTERN))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = ap.parse_args(argv)
    if math.isnan(args.vdd):
        sys.exit("no supply given: set --vdd or SIGNOFF_VDD")
    return args


def figures(table, vdd, pattern_path=ROOT_PATTERN):
    """Every figure of a transistor table, or ValueError naming what is missing."""
    words, wake, keys = pattern.read(pattern_path)
    missing = [n for n in COLUMNS if n not in table]
    if missing:
        raise ValueError(f"missing columns {', '.join(missing)}")
    first_key = stimulus.first_key_edge(stimulus.wake_cycles())
    fig = search_figures(table, words, wake, keys, vdd, first_key)
    absent = [name for name in REQUIRED if name not in fig]
    if absent:
        raise ValueError(f"no pattern search gave {', '.join(absent)}")
    return fig


def main(argv=None):
    args = arguments(__doc__, "search.txt", argv)
    table = waves.read_table(args.table)
    try:
        fig = figures(table, args.vdd, args.pattern)
    except ValueError as err:
        sys.exit(f"{args.table}: {err}")
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
