"""Wiring capacitance of named nets in an extracted netlist.

python3 tools/net_caps.py NETLIST NET ...

Sums every capacitor that touches each net (to ground and to every other net, as Magic
writes them) and prints "NET = value" in fF, one a line. A net may be a pattern such as
"ml*", which prints the least and the greatest of the nets it matches.
"""
import fnmatch
import pathlib
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)[a-zA-Z]*$")


def parse_value(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def net_caps(text):
    """Total capacitance in farads of every net that a capacitor touches."""
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value")
        value = parse_value(fields[3])
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def report(totals, names):
    lines = []
    for name in names:
        found = sorted(net for net in totals if fnmatch.fnmatchcase(net, name))
        if not found:
            raise KeyError(f"no capacitor touches {name}")
        if len(found) == 1 and found[0] == name:
            lines.append(f"{name} = {totals[name] * 1e15:.2f}")
        else:
            values = [totals[net] * 1e15 for net in found]
            lines.append(f"{name} = {min(values):.2f} to {max(values):.2f} ({len(found)} nets)")
    return lines


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    path = pathlib.Path(argv[1])
    if not path.is_file():
        sys.exit(f"no netlist {path}")
    try:
        for line in report(net_caps(path.read_text()), argv[2:]):
            print(line)
    except (ValueError, KeyError) as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main(sys.argv)
