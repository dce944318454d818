"""Read-back figure of the sleep bench from its waveform table.

python3 tools/measure_sleep.py [--table T] [--pattern P] [--vdd V]

After the second release of pd, every word is searched with the key that finds it as
the lowest match, and every stored half is read from the lines "stored W B X Y" that the
bench prints at the end of its run (bit B of word W, voltages of its x and y halves).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402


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


def readback_errors(table, words, vdd, stored):
    half = vdd / 2
    t = table["time"]
    releases = waves.crossings(t, table["pd"], half, False, 0.0)
    if len(releases) < 2:
        raise ValueError(f"pd is released {len(releases)} times, two needed")
    edges = waves.crossings(t, table["clk"], half, True, releases[-1])
    readback = stimulus.readback_keys(words)
    first = stimulus.FIRST_KEY_EDGE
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


def main(argv=None):
    args = measure_search.arguments(__doc__, "sleep.txt", argv, [("--log", "run.log")])
    words, _, _ = pattern.read(args.pattern)
    table = waves.read_table(args.table)
    missing = [n for n in ["clk", "pd", "ready"] + measure_search.OUTPUTS if n not in table]
    if missing:
        sys.exit(f"{args.table}: missing {', '.join(missing)}")
    errors = readback_errors(table, words, args.vdd, read_stored(args.log))
    print(f"readback_errors = {errors}")


if __name__ == "__main__":
    main()
