import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import keys  # noqa: E402

PATTERN = ROOT / "tests" / "cases" / "pattern.txt"


def hits(words, key):
    return keys.result(words, key)[3]


def test_every_case_is_in_the_pattern():
    words, wake, pattern = keys.read(PATTERN)
    found = [hits(words, k[0]) for k in pattern]
    assert {len(h) for h in found} == set(range(17))
    assert {h[0] for h in found if h} == set(range(16))
    assert hits(words, wake[0]) == [15]
    pairs = list(zip(found, found[1:]))
    assert ([15], [0, 15]) in pairs
    assert ([13], [12, 13]) in pairs
    assert (list(range(16)), []) in pairs
    assert any(h == [15] and all(keys.misses_by_one(words[i], k[0]) for i in range(4))
               for h, k in zip(found, pattern))


def test_ternary_compare():
    assert keys.matches("1X0XXXXX", 0b11000000)
    assert keys.matches("1X0XXXXX", 0b10011111)
    assert not keys.matches("1X0XXXXX", 0b01000000)
    assert keys.result(["0XXXXXXX", "XXXXXXXX"], 0b10000000)[:3] == (1, 1, 0)
    assert keys.result(["XXXXXXXX", "XXXXXXXX"], 0)[:3] == (0, 1, 1)
    assert keys.result(["11111111", "11111111"], 0)[:3] == (0, 0, 0)


def test_garbled_or_wrong_pattern_fails(tmp_path):
    text = PATTERN.read_text().splitlines()
    bad = [line.replace("X", "Z", 1) if line.startswith("word  3") else line for line in text]
    (tmp_path / "bad.txt").write_text("\n".join(bad))
    with pytest.raises(ValueError):
        keys.read(tmp_path / "bad.txt")
    # an expected address that disagrees with the stored words
    fields = [line for line in text if line.startswith("key  0")][0].split()
    fields[3] = str(int(fields[3]) ^ 1)
    wrong = [" ".join(fields) if line.startswith("key  0") else line for line in text]
    (tmp_path / "wrong.txt").write_text("\n".join(wrong))
    with pytest.raises(ValueError):
        keys.read(tmp_path / "wrong.txt")
    (tmp_path / "short.txt").write_text("\n".join(text[:-1]))
    with pytest.raises(ValueError):
        keys.read(tmp_path / "short.txt")


def test_same_seed_same_pattern(tmp_path):
    keys.write(*keys.build(130), 130, tmp_path / "again.txt")
    assert (tmp_path / "again.txt").read_text() == PATTERN.read_text()
