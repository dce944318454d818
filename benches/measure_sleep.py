"""Read-back figure of the sleep bench from its waveform table.

python3 benches/measure_sleep.py [--table T] [--log L] [--pattern P] [--vdd V]
python3 benches/measure_sleep.py --op [--table LOG] [--pattern P] [--vdd V]

After the second release of pd, every word that some key finds as the lowest match is
searched with that key, and every stored half is read from the lines "stored W B X Y" that the
bench prints at the end of its run (bit B of word W, voltages of its x and y halves).
With --op it reads the log of the sleep_op bench instead: the supply current at the DC
operating point, and the count of halves (x, xb, y, yb of every cell) that lost the pattern.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

HELD = 0.1


def read_stored(log):
    """(word, bit) -> (x, y) voltages from the bench's log."""
    stored = {}
    for line in pathlib.Path(log).read_text().splitlines():
        if line.startswith("stored "):
            fields = line.split()
            try:
                w, b, x, y = int(fields[1]), int(fields[2]), float(fields[3]), float(fields[4])
            except (ValueError, IndexError):
                raise ValueError(f"{log}: cannot read {line!r}") from None
            stored[w, b] = (x, y)
    if len(stored) != 128:
        raise ValueError(f"{log}: {len(stored)} stored bits, 128 expected")
    return stored


def readback_errors(table, words, vdd, stored, first):
    """Wrong searches and wrong halves after the second wake-up. A word that no key finds
    as the lowest match is judged by its stored halves alone."""
    half = vdd / 2
    t = table["time"]
    releases = waves.crossings(t, table["pd"], half, False, 0.0)
    if len(releases) < 2:
        raise ValueError(f"pd is released {len(releases)} times, two needed")
    edges = waves.crossings(t, table["clk"], half, True, releases[-1])
    readback, _ = stimulus.readback_keys(words)
    if len(edges) < first + len(readback):
        raise ValueError(f"{len(edges)} clock edges after waking, {first + len(readback)} needed")
    errors = 0
    for n, key in enumerate(readback):
        start, stop = edges[first + n - 1], edges[first + n]
        ready = waves.at(t, table["ready"], start) > half
        if not ready or measure_search.outputs_at(table, stop - 10e-12, half) != pattern.result(words, key)[:3]:
            errors += 1
    for w, word in enumerate(words):
        for b in range(8):
            want = stimulus.cell_bits(word[7 - b])
            got = tuple(int(v > half) for v in stored[w, b])
            if got != want:
                errors += 1
    return errors


def operating_point(log, words, vdd):
    """(supply current in A, halves that do not hold the stored pattern) of the sleep_op
    bench, from its log. An operating point that ngspice found by a transient is refused."""
    text = pathlib.Path(log).read_text()
    if "Transient op started" in text:
        raise ValueError(f"{log}: the operating point came from a transient, not a DC solution")
    current = None
    halves = {}
    for line in text.splitlines():
        fields = line.split()
        try:
            if line.startswith("supply current "):
                current = float(fields[2])
            elif line.startswith("halves "):
                if len(fields) != 7:
                    raise IndexError
                halves[int(fields[1]), int(fields[2])] = tuple(float(v) for v in fields[3:])
        except (ValueError, IndexError):
            raise ValueError(f"{log}: cannot read {line!r}") from None
    if current is None:
        raise ValueError(f"{log}: no supply current")
    if len(halves) != len(words) * 8:
        raise ValueError(f"{log}: {len(halves)} cells, {len(words) * 8} expected")
    # A half at the trip point solves the DC equations too (gmin stepping finds it), so a
    # half holds only within HELD of its rail.
    lost = 0
    for w, word in enumerate(words):
        for b in range(8):
            x, y = stimulus.cell_bits(word[7 - b])
            want = (x, 1 - x, y, 1 - y)
            lost += sum(abs(v - bit * vdd) > HELD * vdd for v, bit in zip(halves[w, b], want))
    return current, lost


def main_op(argv):
    args = measure_search.arguments(__doc__, "run.log", argv)
    words, _, _ = pattern.read(args.pattern)
    current, lost = operating_point(args.table, words, args.vdd)
    print(f"lost_halves = {lost}")
    if lost:
        sys.exit(f"{lost} cell halves lost the stored pattern, so the current is not a standby current")
    print(f"idd_ua = {current * 1e6:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--op"]:
        return main_op(argv[1:])
    args = measure_search.arguments(__doc__, "sleep.txt", argv, [("--log", "run.log")])
    words, _, _ = pattern.read(args.pattern)
    table = waves.read_table(args.table)
    missing = [n for n in ["clk", "pd", "ready"] + measure_search.OUTPUTS if n not in table]
    if missing:
        sys.exit(f"{args.table}: missing {', '.join(missing)}")
    _, unreachable = stimulus.readback_keys(words)
    print("words no search reaches, read by their halves only: "
          + (", ".join(map(str, unreachable)) or "none"))
    first = stimulus.first_key_edge(stimulus.wake_cycles())
    errors = readback_errors(table, words, args.vdd, read_stored(args.log), first)
    print(f"readback_errors = {errors}")


if __name__ == "__main__":
    main()
