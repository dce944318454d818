import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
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
