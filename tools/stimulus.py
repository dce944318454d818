"""Source lines of the whole-macro benches, from the pattern in tests/cases.

python3 tools/stimulus.py build/cases [--power-keys N]

Every input is a PWL source behind 100 ohm with 50 ps edges. Times are written as
expressions of the deck's parameter per (the clock period in s), so one file serves
both 200 and 250 MHz. The clock is high for 40% of the period, the shortest high time
the datasheet allows, and each key changes 0.5 ns after the rising edge that started
the search before it.
"""
import pathlib
import random
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import keys as pattern  # noqa: E402

EDGE = 50e-12
RESET_END = 2e-9
WRITE_START = 5e-9
WRITE_STEP = 2.5e-9
RELEASE = WRITE_START + 16 * WRITE_STEP + 5e-9
FIRST_KEY_EDGE = 54
HIGH_SHARE = 0.4
KEY_DELAY = 0.5e-9
POWER_KEYS = 64
POWER_SEED = 64
SLEEP_EDGE = 54
PD_DELAY = 1.0e-9
SLEEP_TIME = 200e-9
SLEEP_SETTLE = 120e-9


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


def write_sources(words):
    """Word i is written between WRITE_START + i * WRITE_STEP and the next step."""
    lines = []
    for word in range(16):
        t = WRITE_START + word * WRITE_STEP
        lines.append(pwl(f"wl{word}", f"wl{word}", [(0, 0), (t + 0.5e-9, 1), (t + 1.5e-9, 0)]))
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
            lines.append(pwl(f"{line}{bit}", f"{line}{bit}", points))
    return lines


def edges(origin, count):
    """Rising clk edges origin + n * per for n = 1 .. count, as expressions."""
    return [f"{origin}+{n}*per" for n in range(1, count + 1)]


def clock(rising):
    points = [(0, 0)]
    for edge in rising:
        points.append((f"{edge}-{EDGE / 2}", 1))
        points.append((f"{edge}+{HIGH_SHARE}*per-{EDGE / 2}", 0))
    return pwl("clk", "clk", points)


def key_sources(schedule):
    """schedule: (time expression of the edge before, key), the first from time 0."""
    lines = []
    for bit in range(8):
        points = [(0, schedule[0][1] >> bit & 1)]
        for before, key in schedule[1:]:
            points.append((f"{before}+{KEY_DELAY}", key >> bit & 1))
        lines.append(pwl(f"key{bit}", f"key{bit}", points))
    return lines


def after(origin, edge):
    """The edge before edge number `edge` of a clock that starts at origin."""
    return f"{origin}+{edge - 1}*per"


def search_schedule(wake, keys):
    schedule = [(0, wake[0])]
    schedule += [(after(RELEASE, FIRST_KEY_EDGE + n), key[0]) for n, key in enumerate(keys)]
    return schedule


def power_keys(count=POWER_KEYS):
    rng = random.Random(POWER_SEED)
    return [rng.randrange(256) for _ in range(count)]


def inputs(words, schedule, rising, pd_points):
    """Reset, power-down, search, clock, write port and key sources of one run."""
    lines = [pwl("rst", "rst_n", [(0, 0), (RESET_END, 1)]),
             pwl("pd", "pd", pd_points),
             pwl("search", "search", [(0, 0), (RELEASE, 1)]),
             clock(rising)]
    lines += write_sources(words)
    lines += key_sources(schedule)
    return lines


def search_deck(words, wake, keys):
    count = FIRST_KEY_EDGE + len(keys) + 1
    lines = ["* Stimulus of the search bench, written by tools/stimulus.py from tests/cases/pattern.txt",
             f".param t_release={RELEASE} t_stop={{{RELEASE}+{count}*per}}"]
    lines += inputs(words, search_schedule(wake, keys), edges(RELEASE, count), [(0, 1), (RELEASE, 0)])
    return "\n".join(lines) + "\n"


def power_deck(words, wake, keys=POWER_KEYS):
    schedule = [(0, wake[0])]
    schedule += [(after(RELEASE, FIRST_KEY_EDGE + n), k) for n, k in enumerate(power_keys(keys))]
    count = FIRST_KEY_EDGE + keys + 1
    lines = ["* Stimulus of the power bench, written by tools/stimulus.py with seed "
             f"{POWER_SEED} for the keys",
             f".param t_release={RELEASE} t_stop={{{RELEASE}+{count}*per}}",
             f".param t_keys={{{RELEASE}+{FIRST_KEY_EDGE - 1}*per}}",
             f".param t_keys_end={{{RELEASE}+{FIRST_KEY_EDGE - 1 + keys}*per}}"]
    lines += inputs(words, schedule, edges(RELEASE, count), [(0, 1), (RELEASE, 0)])
    return "\n".join(lines) + "\n"


def readback_keys(words):
    """One key a word, each the key that finds that word as the lowest match."""
    found = []
    for word in range(16):
        for key in range(256):
            if pattern.result(words, key)[3][:1] == [word]:
                found.append(key)
                break
        else:
            raise ValueError(f"no key finds word {word} as the lowest match")
    return found


def sleep_deck(words, wake):
    """Wake, search, pd in the middle of the search at edge SLEEP_EDGE, sleep with clk low,
    wake again and search every word."""
    pd_at = f"{RELEASE}+{SLEEP_EDGE}*per+{PD_DELAY}"
    woken = f"{pd_at}+{SLEEP_TIME}"
    readback = readback_keys(words)
    count = FIRST_KEY_EDGE + len(readback) + 1
    schedule = [(0, wake[0])]
    schedule += [(after(woken, FIRST_KEY_EDGE + n), k) for n, k in enumerate(readback)]
    lines = ["* Stimulus of the sleep bench, written by tools/stimulus.py from tests/cases/pattern.txt",
             f".param t_release={RELEASE} t_pd={{{pd_at}}} t_woken={{{woken}}}",
             f".param t_idd_from={{{pd_at}+{SLEEP_SETTLE}}} t_idd_to={{{woken}-1e-9}}",
             f".param t_stop={{{woken}+{count}*per}}"]
    lines += inputs(words, schedule, edges(RELEASE, SLEEP_EDGE) + edges(woken, count),
                    [(0, 1), (RELEASE, 0), (pd_at, 1), (woken, 0)])
    halves = [f"v(xdut.xarray.xc{w}_{b}.{h})" for w in range(16) for b in range(8) for h in "xy"]
    lines.append("* stored halves, read at the end of the run")
    lines += [".save " + " ".join(halves[i:i + 8]) for i in range(0, len(halves), 8)]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--power-keys"):
        sys.exit(__doc__)
    power = int(argv[3]) if len(argv) == 4 else POWER_KEYS
    out = pathlib.Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    root = pathlib.Path(__file__).resolve().parent.parent
    words, wake, keys = pattern.read(root / "tests" / "cases" / "pattern.txt")
    (out / "search.spice").write_text(search_deck(words, wake, keys))
    (out / "power.spice").write_text(power_deck(words, wake, power))
    (out / "sleep.spice").write_text(sleep_deck(words, wake))
    print(f"stimulus in {out}")


if __name__ == "__main__":
    main(sys.argv)
