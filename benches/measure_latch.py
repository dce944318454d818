"""Setup and hold of the key and search latches, from the latch bench's table.

python3 benches/measure_latch.py [--table T] [--vdd V]

Each edge of a sweep sees its input change about `step` later than the edge before, from
`lead` ahead of the edge onwards. Offsets are taken between the pins' own crossings of
half the supply, the input's against clk's. An edge took the new value when the right
search line (or sl_en, for search) rose no later than PUSH_OUT after its earliest rise in
the sweep and the wrong one stayed below GLITCH of the supply; it took the old value
likewise; anything else is a bad capture. Setup is the latest change before the edge
(negative: after it) below which every edge took the new value, hold the earliest change
after the edge above which every edge kept the old one. Key bit 0 is judged for rising
and falling data apart and the worse of the two is printed.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure_search  # noqa: E402
import waves  # noqa: E402

PUSH_OUT = 20e-12
GLITCH = 0.1
SCHEDULE = ("per_ns", "t1_ns", "n0", "count", "step_ps", "lead_ns", "search_step_ps",
            "search_lead_ns")
COLUMNS = SCHEDULE + ("clk", "key", "search", "sl_en", "sl0", "slb0")


def schedule(table, sweep="key"):
    """(period, first edge, first swept edge, edges a sweep, step, lead) of the key or the
    search sweep, in s and counts."""
    missing = [n for n in COLUMNS if n not in table]
    if missing:
        raise ValueError(f"missing columns {', '.join(missing)}")
    value = {n: float(table[n][0]) for n in SCHEDULE}
    prefix = "" if sweep == "key" else "search_"
    return (value["per_ns"] * 1e-9, value["t1_ns"] * 1e-9, int(round(value["n0"])),
            int(round(value["count"])), value[prefix + "step_ps"] * 1e-12,
            value[prefix + "lead_ns"] * 1e-9)


def swept_edges(table, vdd, sweep):
    """(clk crossing, offset of the input's crossing from it) for each edge of a sweep."""
    period, t1, n0, count, step, lead = schedule(table, sweep)
    first = n0 if sweep == "key" else n0 + count + 2
    t, clk, data = table["time"], table["clk"], table[sweep]
    half = vdd / 2
    result = []
    for m in range(count):
        nominal = t1 + (first - 1 + m) * period
        edge = waves.first(t, clk, half, True, nominal - 0.1 * period, nominal + 0.5 * period)
        change = nominal - lead + m * step
        moved = waves.last_edge(t, data, half, change - 0.2 * period, change + 0.2 * period)
        if edge is None or moved is None:
            raise ValueError(f"edge {m} of the {sweep} sweep has no clk edge or no {sweep} change")
        result.append((edge, moved - edge))
    return result


def rise(t, line, edge, stop, half):
    return waves.first(t, line, half, True, edge, stop)


def peak(t, line, edge, stop):
    inside = (t >= edge) & (t <= stop)
    return float(line[inside].max()) if inside.any() else 0.0


def capture(rises, quiet, base):
    """True when the line that should rise rose in time and the other stayed low."""
    return rises is not None and rises <= base + PUSH_OUT and quiet


def window(offsets, results):
    """(setup, hold) in s from each edge's offset and result ('new', 'old' or 'bad'),
    in order of offset."""
    if len(offsets) != len(results) or len(offsets) < 3:
        raise ValueError(f"{len(offsets)} offsets for {len(results)} results")
    if list(offsets) != sorted(offsets):
        raise ValueError("offsets are not in order")
    if results[0] != "new":
        raise ValueError(f"the sweep starts inside the latch's window ({offsets[0]:.3g} s)")
    if results[-1] != "old":
        raise ValueError(f"the sweep ends inside the latch's window ({offsets[-1]:.3g} s)")
    first_not_new = next(k for k, r in enumerate(results) if r != "new")
    last_not_old = max(k for k, r in enumerate(results) if r != "old")
    return -offsets[first_not_new - 1], offsets[last_not_old + 1]


def key_sweep(table, vdd):
    """{'rising': (offsets, results), 'falling': ...} for key bit 0."""
    period = schedule(table)[0]
    t, sl, slb = table["time"], table["sl0"], table["slb0"]
    half, low = vdd / 2, GLITCH * vdd
    edges, changes = zip(*swept_edges(table, vdd, "key"))
    seen = []
    for edge in edges:
        stop = edge + period / 2
        seen.append((rise(t, sl, edge, stop, half), peak(t, sl, edge, stop),
                     rise(t, slb, edge, stop, half), peak(t, slb, edge, stop)))
    times = [s[0] - e for s, e in zip(seen, edges) if s[0] is not None and s[3] < low]
    times_b = [s[2] - e for s, e in zip(seen, edges) if s[2] is not None and s[1] < low]
    if not times or not times_b:
        raise ValueError("neither search line of bit 0 ever rose cleanly")
    base, base_b = min(times), min(times_b)
    sweeps = {"rising": ([], []), "falling": ([], [])}
    for m, (edge, (r, p, rb, pb)) in enumerate(zip(edges, seen)):
        one = capture(None if r is None else r - edge, pb < low, base)
        zero = capture(None if rb is None else rb - edge, p < low, base_b)
        # the key starts low and its first change is a rise
        new_is_one = m % 2 == 0
        result = "bad"
        if one != zero:
            result = "new" if one == new_is_one else "old"
        offsets, results = sweeps["rising" if new_is_one else "falling"]
        offsets.append(changes[m])
        results.append(result)
    return sweeps


def search_sweep(table, vdd):
    """(offsets, results) for search, whose first change is a fall."""
    period = schedule(table, "search")[0]
    t, sl_en = table["time"], table["sl_en"]
    half, low = vdd / 2, GLITCH * vdd
    edges, changes = zip(*swept_edges(table, vdd, "search"))
    starts = [rise(t, sl_en, e, e + period / 2, half) for e in edges]
    times = [s - e for s, e in zip(starts, edges) if s is not None]
    if not times:
        raise ValueError("no search started in the search sweep")
    base = min(times)
    offsets, results = [], []
    for m, (edge, start) in enumerate(zip(edges, starts)):
        ran = capture(None if start is None else start - edge, True, base)
        idle = peak(t, sl_en, edge, edge + period / 2) < low
        new_is_search = m % 2 == 1
        result = "bad"
        if ran != idle:
            result = "new" if ran == new_is_search else "old"
        offsets.append(changes[m])
        results.append(result)
    return offsets, results


def figures(table, vdd):
    key = [window(*sweep) for sweep in key_sweep(table, vdd).values()]
    search = window(*search_sweep(table, vdd))
    return {"key_setup_ns": max(s for s, _ in key) * 1e9,
            "key_hold_ns": max(h for _, h in key) * 1e9,
            "search_setup_ns": search[0] * 1e9,
            "search_hold_ns": search[1] * 1e9}


def main(argv=None):
    args = measure_search.arguments(__doc__, "latch.txt", sys.argv[1:] if argv is None else argv)
    try:
        result = figures(waves.read_table(args.table), args.vdd)
    except (ValueError, FileNotFoundError) as err:
        sys.exit(f"{args.table}: {err}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
