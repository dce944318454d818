"""Read-back figure of the sleep bench from its waveform table.

python3 tools/measure_sleep.py [--table T] [--pattern P] [--vdd V]

After the second release of pd, every word is searched with the key that finds it as
the lowest match. Columns named x_W_B and y_W_B, where present, are the stored halves of
bit B of word W, read directly at the end of the run.
"""
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402


def readback_errors(table, words, vdd):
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
    bits = 0
    for w, word in enumerate(words):
        for b in range(8):
            x, y = stimulus.cell_bits(word[7 - b])
            for half_name, want in (("x", x), ("y", y)):
                name = f"{half_name}_{w}_{b}"
                if name in table:
                    bits += 1
                    if (table[name][-1] > half) != bool(want):
                        errors += 1
    return errors, bits


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--table", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sleep.txt"))
    ap.add_argument("--pattern", default=str(pathlib.Path(__file__).resolve().parent.parent
                                             / "tests" / "cases" / "pattern.txt"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = ap.parse_args(argv)
    if math.isnan(args.vdd):
        sys.exit("no supply given: set --vdd or SIGNOFF_VDD")
    words, _, _ = pattern.read(args.pattern)
    table = waves.read_table(args.table)
    missing = [n for n in ["clk", "pd", "ready"] + measure_search.OUTPUTS if n not in table]
    if missing:
        sys.exit(f"{args.table}: missing {', '.join(missing)}")
    errors, bits = readback_errors(table, words, args.vdd)
    print(f"readback_errors = {errors}")
    print(f"stored_halves_read = {bits}")


if __name__ == "__main__":
    main()
