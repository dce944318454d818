"""Source lines of the whole-macro benches, from the pattern in tests/cases.

python3 benches/stimulus.py build/cases [--power-keys N] [--clk-running]
python3 benches/stimulus.py --events FILE --period-ns P [--random-keys N] [--seed S]

Every input is a PWL source behind 100 ohm with 50 ps edges. Times are written as
expressions of the deck's parameter per (the clock period in s), so one file serves
both 200 and 250 MHz. The clock is high for 40% of the period, the shortest high time
the datasheet allows, and each key changes 0.5 ns after the rising edge that started
the search before it. The wake-up count is read from the sequencer's source.

With --clk-running it also writes sleep_clk.spice, the sleep bench's stimulus with clk
kept running through power-down.

The model takes the same schedule as an event file, one line `time_ns name value` for
each change of an input (a bus as one integer, bit 0 first), at the middle of its edge.
"""
import argparse
import math
import pathlib
import random
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import keys as pattern  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "tcam_seq.sv"
WAKE_COUNT = re.compile(r"^\s*localparam\s+int\s+WakeCycles\s*=\s*(\d+)\s*;", re.M)

EDGE = 50e-12
RESET_END = 2e-9
WRITE_START = 0.5e-9
WRITE_STEP = 1.5e-9
WORD_LINE_ON = 0.25e-9
WORD_LINE_OFF = 1.25e-9
RELEASE = WRITE_START + 16 * WRITE_STEP + 1.5e-9
HIGH_SHARE = 0.4
KEY_DELAY = 0.5e-9
POWER_KEYS = 64
POWER_SEED = 64
PD_DELAY = 1.0e-9
RECORD_KEYS = 10000
RECORD_SEED = 16

# The supply current still falls slowly 60 ns after pd, and reads about 4% above the DC
# value of the sleep_op bench there, so the window errs on the safe side.
SLEEP_SETTLE = 60e-9
SLEEP_WINDOW = 40e-9

# With clk running through power-down the sleep is counted in whole periods of 5 ns, so
# the current window holds exactly 8 cycles at 200 MHz, and pd is released in the middle
# of the low phase to keep the release clear of both clock edges.
RUNNING_PERIOD = 5e-9
RUNNING_RELEASE = 0.7

# Two synchroniser edges and the count raise ready at edge WakeCycles + 2. The wake key
# is searched on the next two edges, so the first wake-up search has one retry before
# the pattern starts.
SYNC_EDGES = 2
WAKE_SEARCHES = 2


def wake_cycles(source=SEQUENCER):
    """The sequencer's wake-up count, from its one WakeCycles localparam."""
    text = pathlib.Path(source).read_text()
    found = WAKE_COUNT.findall(text)
    if len(found) != 1:
        raise ValueError(f"{source}: expected one 'localparam int WakeCycles = N;', "
                         f"found {len(found)}")
    return int(found[0])


def ready_edge(cycles):
    return cycles + SYNC_EDGES


def first_key_edge(cycles):
    """Clock edge, counted from the release of pd, of the first pattern search."""
    return ready_edge(cycles) + WAKE_SEARCHES + 1


def pwl(name, node, points):
    """points: (time expression, level 0 or 1); levels step with 50 ps edges."""
    text = [f"V{name} {node}_src 0 pwl("]
    level = points[0][1]
    text.append(f"+ 0 {{{level}*vdd}}")
    for time, new in points[1:]:
        if new == level:
            continue
        text.append(f"+ {{{time}}} {{{level}*vdd}} {{{time}+{EDGE}}} {{{new}*vdd}}")
        level = new
    text.append("+ )")
    text.append(f"R{name} {node}_src {node} 100")
    return "\n".join(text)


def cell_bits(char):
    """(x, y) of one stored ternary bit."""
    return {"1": (1, 0), "0": (0, 1), "X": (0, 0)}[char]


def write_points(words):
    """Word i is written in the step from WRITE_START + i * WRITE_STEP, all during pd."""
    sources = []
    for word in range(16):
        t = WRITE_START + word * WRITE_STEP
        sources.append((f"wl{word}", f"wl{word}", [(0, 0), (t + WORD_LINE_ON, 1), (t + WORD_LINE_OFF, 0)]))
    for bit in range(8):
        series = {"blx": [(0, 0)], "blx_b": [(0, 1)], "bly": [(0, 0)], "bly_b": [(0, 1)]}
        for word, stored in enumerate(words):
            t = WRITE_START + word * WRITE_STEP
            x, y = cell_bits(stored[7 - bit])
            series["blx"].append((t, x))
            series["blx_b"].append((t, 1 - x))
            series["bly"].append((t, y))
            series["bly_b"].append((t, 1 - y))
        for line, points in series.items():
            sources.append((f"{line}{bit}", f"{line}{bit}", points))
    return sources


def write_sources(words):
    return [pwl(*source) for source in write_points(words)]


def edges(origin, count):
    """Rising clk edges origin + n * per for n = 1 .. count, as expressions."""
    return [f"{origin}+{n}*per" for n in range(1, count + 1)]


def clock_points(rising):
    points = [(0, 0)]
    for edge in rising:
        points.append((f"{edge}-{EDGE / 2}", 1))
        points.append((f"{edge}+{HIGH_SHARE}*per-{EDGE / 2}", 0))
    return points


def clock(rising):
    return pwl("clk", "clk", clock_points(rising))


def key_points(schedule):
    """schedule: (time expression of the edge before, key), the first from time 0."""
    sources = []
    for bit in range(8):
        points = [(0, schedule[0][1] >> bit & 1)]
        for before, key in schedule[1:]:
            points.append((f"{before}+{KEY_DELAY}", key >> bit & 1))
        sources.append((f"key{bit}", f"key{bit}", points))
    return sources


def key_sources(schedule):
    return [pwl(*source) for source in key_points(schedule)]


def after(origin, edge):
    """The edge before edge number `edge` of a clock that starts at origin."""
    return f"{origin}+{edge - 1}*per"


def keyed(origin, first, wake, keys):
    """The wake key from time 0, then keys searched from edge `first` after origin."""
    return [(0, wake)] + [(after(origin, first + n), k) for n, k in enumerate(keys)]


def power_keys(count=POWER_KEYS):
    rng = random.Random(POWER_SEED)
    return [rng.randrange(256) for _ in range(count)]


def input_points(words, schedule, rising, pd_points):
    """(source name, node, points) of every input of one run."""
    sources = [("rst", "rst_n", [(0, 0), (RESET_END, 1)]),
               ("pd", "pd", pd_points),
               ("search", "search", [(0, 0), (RELEASE, 1)]),
               ("clk", "clk", clock_points(rising))]
    return sources + write_points(words) + key_points(schedule)


def inputs(words, schedule, rising, pd_points):
    """Reset, power-down, search, clock, write port and key sources of one run."""
    return [pwl(*source) for source in input_points(words, schedule, rising, pd_points)]


def search_deck(words, wake, keys, cycles):
    first = first_key_edge(cycles)
    count = first + len(keys) + 1
    lines = ["* Stimulus of the search bench, written by benches/stimulus.py from tests/cases/pattern.txt",
             f"* wake-up count {cycles}, first pattern search at clock edge {first}",
             f".param t_release={RELEASE} t_stop={{{RELEASE}+{count}*per}}"]
    lines += inputs(words, keyed(RELEASE, first, wake[0], [k[0] for k in keys]),
                    edges(RELEASE, count), [(0, 1), (RELEASE, 0)])
    return "\n".join(lines) + "\n"


def power_deck(words, wake, cycles, keys=POWER_KEYS):
    first = first_key_edge(cycles)
    count = first + keys + 1
    lines = ["* Stimulus of the power bench, written by benches/stimulus.py with seed "
             f"{POWER_SEED} for the keys",
             f"* wake-up count {cycles}, first random key at clock edge {first}",
             f".param t_release={RELEASE} t_stop={{{RELEASE}+{count}*per}}",
             f".param t_keys={{{RELEASE}+{first - 1}*per}}",
             f".param t_keys_end={{{RELEASE}+{first - 1 + keys}*per}}"]
    lines += inputs(words, keyed(RELEASE, first, wake[0], power_keys(keys)),
                    edges(RELEASE, count), [(0, 1), (RELEASE, 0)])
    return "\n".join(lines) + "\n"


def readback_keys(words):
    """One key for each word that some key finds as the lowest match, and the words that
    no key reaches because a lower word matches every key that they match."""
    found, unreachable = [], []
    for word in range(len(words)):
        for key in range(256):
            if pattern.result(words, key)[3][:1] == [word]:
                found.append(key)
                break
        else:
            unreachable.append(word)
    return found, unreachable


def cell_halves(words):
    """{node: level 0 or 1} of every stored half, x, xb, y and yb of each cell."""
    levels = {}
    for w, word in enumerate(words):
        for b in range(8):
            x, y = cell_bits(word[7 - b])
            cell = f"xdut.xarray.xc{w}_{b}"
            levels.update({f"{cell}.x": x, f"{cell}.xb": 1 - x, f"{cell}.y": y, f"{cell}.yb": 1 - y})
    return levels


def sleep_deck(words, wake, cycles, clk_running=False):
    """Wake, search, pd in the middle of a search, sleep with clk low (or running), wake
    again and search every word that a search can reach."""
    first = first_key_edge(cycles)
    pd_at = f"{RELEASE}+{first}*per+{PD_DELAY}"
    readback, unreachable = readback_keys(words)
    count = first + len(readback) + 1
    if clk_running:
        asleep = math.ceil((PD_DELAY + SLEEP_SETTLE + SLEEP_WINDOW) / RUNNING_PERIOD)
        origin = f"{RELEASE}+{first + asleep}*per"
        woken = f"{origin}+{RUNNING_RELEASE}*per"
        idd_to = f"{pd_at}+{SLEEP_SETTLE + SLEEP_WINDOW}"
        rising = edges(RELEASE, first + asleep + count)
        bench, clk = "sleep_clk", f"clk running, {asleep} periods from the edge of the search that pd stops"
    else:
        woken = f"{pd_at}+{SLEEP_SETTLE + SLEEP_WINDOW + 1e-9}"
        origin = woken
        idd_to = f"{woken}-1e-9"
        rising = edges(RELEASE, first) + edges(woken, count)
        bench, clk = "sleep", None
    lines = [f"* Stimulus of the {bench} bench, written by benches/stimulus.py from tests/cases/pattern.txt",
             f"* wake-up count {cycles}; words no search reaches: "
             f"{', '.join(map(str, unreachable)) or 'none'}"]
    if clk:
        lines.append(f"* {clk}; written for a {RUNNING_PERIOD * 1e9:g} ns period")
    lines += [f".param t_release={RELEASE} t_pd={{{pd_at}}} t_woken={{{woken}}}",
              f".param t_idd_from={{{pd_at}+{SLEEP_SETTLE}}} t_idd_to={{{idd_to}}}",
              f".param t_stop={{{origin}+{count}*per}}"]
    lines += inputs(words, keyed(origin, first, wake[0], readback), rising,
                    [(0, 1), (RELEASE, 0), (pd_at, 1), (woken, 0)])
    halves = [f"v(xdut.xarray.xc{w}_{b}.{h})" for w in range(16) for b in range(8) for h in "xy"]
    lines.append("* stored halves, read at the end of the run")
    lines += [".save " + " ".join(halves[i:i + 8]) for i in range(0, len(halves), 8)]
    return "\n".join(lines) + "\n"


def static(name, node, level):
    return f"V{name} {node}_src 0 {{{level}*vdd}}\nR{name} {node}_src {node} 100"


def sleep_op_deck(words, wake):
    """Every input static in power-down: pd high, clk low, the write port idle on the last
    written word's bit lines, and the stored pattern as node sets on every half."""
    last = words[-1]
    lines = ["* Stimulus of the sleep_op bench, written by benches/stimulus.py from tests/cases/pattern.txt",
             static("rst", "rst_n", 1), static("pd", "pd", 1), static("search", "search", 1),
             static("clk", "clk", 0)]
    lines += [static(f"wl{w}", f"wl{w}", 0) for w in range(16)]
    for bit in range(8):
        x, y = cell_bits(last[7 - bit])
        lines += [static(f"blx{bit}", f"blx{bit}", x), static(f"blx_b{bit}", f"blx_b{bit}", 1 - x),
                  static(f"bly{bit}", f"bly{bit}", y), static(f"bly_b{bit}", f"bly_b{bit}", 1 - y)]
    lines += [static(f"key{bit}", f"key{bit}", wake[0] >> bit & 1) for bit in range(8)]
    halves = cell_halves(words)
    lines.append("* stored data")
    names = sorted(halves)
    for i in range(0, len(names), 4):
        lines.append(".nodeset " + " ".join(f"v({n})={{{halves[n]}*vdd}}" for n in names[i:i + 4]))
    for i in range(0, len(names), 8):
        lines.append(".save " + " ".join(f"v({n})" for n in names[i:i + 8]))
    return "\n".join(lines) + "\n"


# Events of the model. A bus is one name whose value holds its bits, bit 0 first.
SINGLES = ["rst_n", "pd", "search", "clk"]
BUSES = {"wl": 16, "blx": 8, "blx_b": 8, "bly": 8, "bly_b": 8, "key": 8}


def seconds(time, per):
    """A source's time, a number or an expression of per, in s."""
    if isinstance(time, str):
        return float(eval(time, {"__builtins__": {}}, {"per": per}))
    return float(time)


def changes(points, per):
    """(time in fs, level) of a source's start and of the middle of each of its edges."""
    level = points[0][1]
    found = [(0, level)]
    for time, new in points[1:]:
        if new == level:
            continue
        found.append((round((seconds(time, per) + EDGE / 2) * 1e15), new))
        level = new
    return found


def events(sources, per):
    """(time in fs, name, value) of every input change, sorted by time."""
    nodes = {node: changes(points, per) for _, node, points in sources}
    found = [(t, name, level) for name in SINGLES for t, level in nodes[name]]
    for bus, width in BUSES.items():
        bits = [dict(nodes[f"{bus}{i}"]) for i in range(width)]
        levels = [0] * width
        value = None
        for t in sorted({t for b in bits for t in b}):
            for i, b in enumerate(bits):
                levels[i] = b.get(t, levels[i])
            new = sum(level << i for i, level in enumerate(levels))
            if new != value:
                found.append((t, bus, new))
                value = new
    order = SINGLES + list(BUSES)
    return sorted(found, key=lambda e: (e[0], order.index(e[1])))


def event_text(found, comments):
    lines = [f"# {c}" for c in comments]
    lines += [f"{t / 1e6:.6f} {name} {value}" for t, name, value in found]
    return "\n".join(lines) + "\n"


def record_keys(count=RECORD_KEYS, seed=RECORD_SEED):
    rng = random.Random(seed)
    return [rng.randrange(256) for _ in range(count)]


def search_events(words, wake, keys, cycles, per):
    """The search bench's inputs at period per (s); keys are integers."""
    first = first_key_edge(cycles)
    count = first + len(keys) + 1
    sources = input_points(words, keyed(RELEASE, first, wake[0], keys), edges(RELEASE, count),
                           [(0, 1), (RELEASE, 0)])
    return events(sources, per)


def events_main(argv):
    ap = argparse.ArgumentParser(description="Event file of the model's stimulus")
    ap.add_argument("--events", required=True)
    ap.add_argument("--period-ns", type=float, required=True)
    ap.add_argument("--random-keys", type=int)
    ap.add_argument("--seed", type=int, default=RECORD_SEED)
    args = ap.parse_args(argv)
    if args.period_ns <= 0 or (args.random_keys is not None and args.random_keys < 1):
        ap.error("the period and the key count must be positive")
    cycles = wake_cycles()
    words, wake, keys = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    first = first_key_edge(cycles)
    if args.random_keys is None:
        keys = [k[0] for k in keys]
        what = "the 64-key pattern of tests/cases/pattern.txt"
    else:
        keys = record_keys(args.random_keys, args.seed)
        what = f"{args.random_keys} random keys with seed {args.seed}"
    comments = [f"Events of the model, written by benches/stimulus.py: {what}",
                f"period {args.period_ns:g} ns, wake-up count {cycles}, first key at clock edge {first}"]
    found = search_events(words, wake, keys, cycles, args.period_ns * 1e-9)
    path = pathlib.Path(args.events)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(event_text(found, comments))
    print(f"{path}: {len(found)} events, {len(keys)} keys")


def main(argv):
    if "--events" in argv:
        return events_main(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", type=pathlib.Path)
    ap.add_argument("--power-keys", type=int, default=POWER_KEYS)
    ap.add_argument("--clk-running", action="store_true")
    args = ap.parse_args(argv[1:])
    args.out.mkdir(parents=True, exist_ok=True)
    cycles = wake_cycles()
    words, wake, keys = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    (args.out / "search.spice").write_text(search_deck(words, wake, keys, cycles))
    (args.out / "power.spice").write_text(power_deck(words, wake, cycles, args.power_keys))
    (args.out / "sleep.spice").write_text(sleep_deck(words, wake, cycles))
    (args.out / "sleep_op.spice").write_text(sleep_op_deck(words, wake))
    if args.clk_running:
        (args.out / "sleep_clk.spice").write_text(sleep_deck(words, wake, cycles, clk_running=True))
    print(f"stimulus in {args.out}, wake-up count {cycles}")


if __name__ == "__main__":
    main(sys.argv)
