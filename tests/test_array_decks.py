import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import array_decks  # noqa: E402


def test_ternary_compare():
    assert array_decks.matches("1", "1")
    assert not array_decks.matches("1", "0")
    assert array_decks.matches("0", "0")
    assert not array_decks.matches("0", "1")
    assert array_decks.matches("X", "0") and array_decks.matches("X", "1")
    assert not array_decks.matches("E", "0") and not array_decks.matches("E", "1")


def test_missing_bits_in_order():
    assert array_decks.missing_bits("10110010", "10110010") == []
    assert array_decks.missing_bits("10110010", "00110011") == [0, 7]
    assert array_decks.missing_bits("XXXXXXXX", "01010101") == []
    assert array_decks.missing_bits("1E", "11") == [1]


def test_pattern_covers_the_cases():
    table = array_decks.expected()
    hits = [set(h) for h, _ in table]
    assert all(hits), "every key must match some word"
    assert not any(2 in h for h in hits), "the empty word never matches"
    assert any(1 in h for h in hits), "the word with an X bit matches"
    assert any(15 in single for _, single in table), "word 15 misses in one bit"
    assert all(4 in h for h in hits), "the all-X word matches every key"


def test_written_files_are_current():
    assert (ROOT / "spice" / "tcam_array.spice").read_text() == array_decks.array_netlist()
    assert (ROOT / "benches" / "array.sp").read_text() == array_decks.bench()


def edges(line, tp=5e-9):
    """(time, level) corners of one PWL source of the bench, with tp and vdd filled in."""
    values = [eval(v, {"tp": tp, "vdd": 1.0}) for v in re.findall(r"\{([^}]*)\}", line)]
    return list(zip(values[0::2], values[1::2]))


def falls(points):
    return [t for (t, v), (_, w) in zip(points, points[1:]) if v > 0.5 and w < 0.5]


def test_precharge_falls_after_the_search_lines():
    bench = array_decks.bench()
    sl_en = edges(next(l for l in bench.splitlines() if l.startswith("VPHASE ")))
    pre_n = edges(next(l for l in bench.splitlines() if l.startswith("VPRE ")))
    assert len(falls(sl_en)) == len(array_decks.KEYS)
    for a, b in zip(falls(sl_en), falls(pre_n)):
        assert b > a
        assert b - a == pytest.approx(array_decks.PRE_LAG_NS * 1e-9, abs=1e-12)


def test_replica_figures_are_printed():
    bench = array_decks.bench()
    for name in ("match_en_margin_ns", "replica_precharge_ns", "replica_miss_ns"):
        assert f'echo "{name} = $&{name}"' in bench
