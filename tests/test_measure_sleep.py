import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import measure_sleep  # noqa: E402
import stimulus  # noqa: E402
from test_measure_search import FIRST, PER, READY, STEP, VDD, square, write  # noqa: E402


def shadowed_words():
    """The pattern's words with word 5 made equal to word 4, so no key finds word 5."""
    words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    words = list(words)
    words[5] = words[4]
    return words


def synthetic(wrong_word=None, flip_bit=None, ready=True, words=None):
    if words is None:
        words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    readback, _ = stimulus.readback_keys(words)
    first_release, sleep_at = 50e-9, 300e-9
    woken = sleep_at + 200e-9
    count = FIRST + len(readback) + 1
    edges = woken + PER * np.arange(1, count + 1)
    time = np.arange(0, edges[-1] + PER, STEP)
    table = {"time": time}
    table["pd"] = square(time, [0, sleep_at], [first_release, woken])
    table["clk"] = square(time, edges, edges + 0.4 * PER)
    table["ready"] = square(time, [edges[READY - 1] + 0.3e-9] if ready else [], [])
    outputs = {name: np.zeros_like(time) for name in measure_search.OUTPUTS}
    for n, key in enumerate(readback):
        addr, hit, multi = pattern.result(words, key)[:3]
        if n == wrong_word:
            addr ^= 2
        when = edges[FIRST - 1 + n] + 2e-9
        for name, bit in zip(measure_search.OUTPUTS, [addr >> i & 1 for i in range(4)] + [hit, multi]):
            outputs[name][time >= when] = bit * VDD
    table.update(outputs)
    stored = {}
    for w, word in enumerate(words):
        for b in range(8):
            x, y = stimulus.cell_bits(word[7 - b])
            if (w, b) == flip_bit:
                x = 1 - x
            stored[w, b] = (x * VDD, y * VDD)
    return words, table, stored


def log_text(stored):
    return "\n".join(f"stored {w} {b} {x} {y}" for (w, b), (x, y) in stored.items()) + "\n"


def test_clean_readback():
    words, table, stored = synthetic()
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) == 0


def test_wrong_word_counts():
    words, table, stored = synthetic(wrong_word=9)
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) == 1


def test_flipped_bit_counts():
    words, table, stored = synthetic(flip_bit=(3, 5))
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) == 1


def test_not_ready_counts_every_search():
    words, table, stored = synthetic(ready=False)
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) == 16


def test_cli_and_missing_input(tmp_path, capsys):
    words, table, stored = synthetic()
    path = tmp_path / "sleep.txt"
    write(table, path)
    (tmp_path / "run.log").write_text(log_text(stored))
    measure_sleep.main(["--table", str(path), "--log", str(tmp_path / "run.log"), "--vdd", str(VDD)])
    assert "readback_errors = 0" in capsys.readouterr().out
    with pytest.raises(FileNotFoundError):
        measure_sleep.main(["--table", str(tmp_path / "none.txt"), "--log", str(tmp_path / "run.log"),
                            "--vdd", str(VDD)])


def test_short_or_garbled_log_fails(tmp_path):
    words, table, stored = synthetic()
    text = log_text(stored).splitlines()
    (tmp_path / "short.log").write_text("\n".join(text[:-1]))
    with pytest.raises(ValueError):
        measure_sleep.read_stored(tmp_path / "short.log")
    (tmp_path / "bad.log").write_text("\n".join(text[:-1] + ["stored 15 7 1.8 oops"]))
    with pytest.raises(ValueError):
        measure_sleep.read_stored(tmp_path / "bad.log")


def test_one_release_fails():
    words, table, stored = synthetic()
    table["pd"] = square(table["time"], [0], [50e-9])
    with pytest.raises(ValueError):
        measure_sleep.readback_errors(table, words, VDD, stored, FIRST)


def test_shadowed_word_is_read_by_its_halves():
    words = shadowed_words()
    assert stimulus.readback_keys(words)[1] == [5]
    words, table, stored = synthetic(words=words)
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) == 0
    words, table, stored = synthetic(words=words, flip_bit=(5, 2))
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) == 1


def test_shadowed_word_is_named(tmp_path, capsys):
    words = shadowed_words()
    _, wake, keys = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    pattern.write(words, wake[0], [k[0] for k in keys], 0, tmp_path / "pattern.txt")
    words, table, stored = synthetic(words=words)
    write(table, tmp_path / "sleep.txt")
    (tmp_path / "run.log").write_text(log_text(stored))
    measure_sleep.main(["--table", str(tmp_path / "sleep.txt"), "--log", str(tmp_path / "run.log"),
                        "--pattern", str(tmp_path / "pattern.txt"), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert "read by their halves only: 5\n" in out
    assert "readback_errors = 0" in out


def op_log(words, current=1.5e-6, flip=None, note="", level=None):
    lines = [note, f"supply current {current}", "reference current 2e-12"]
    for w, word in enumerate(words):
        for b in range(8):
            x, y = stimulus.cell_bits(word[7 - b])
            levels = [x, 1 - x, y, 1 - y]
            if (w, b) == flip:
                levels[1] = 1 - levels[1]
            if level is not None:
                levels = [level] * 4
            lines.append(f"halves {w} {b} " + " ".join(f"{v * VDD:g}" for v in levels))
    return "\n".join(lines) + "\n"


def test_operating_point_known_answer(tmp_path, capsys):
    words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    (tmp_path / "run.log").write_text(op_log(words, current=2.5e-6))
    assert measure_sleep.operating_point(tmp_path / "run.log", words, VDD) == (pytest.approx(2.5e-6), 0)
    measure_sleep.main(["--op", "--table", str(tmp_path / "run.log"), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert "lost_halves = 0" in out and "idd_ua = 2.5\n" in out


def test_lost_half_fails(tmp_path, capsys):
    words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    (tmp_path / "run.log").write_text(op_log(words, flip=(7, 3)))
    assert measure_sleep.operating_point(tmp_path / "run.log", words, VDD)[1] == 1
    with pytest.raises(SystemExit):
        measure_sleep.main(["--op", "--table", str(tmp_path / "run.log"), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert "lost_halves = 1" in out and "idd_ua" not in out


def test_transient_operating_point_fails(tmp_path):
    words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    (tmp_path / "run.log").write_text(op_log(words, note="Note: Transient op started"))
    with pytest.raises(ValueError):
        measure_sleep.operating_point(tmp_path / "run.log", words, VDD)


def test_short_or_garbled_op_log_fails(tmp_path):
    words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    text = op_log(words).splitlines()
    for name, lines in [("short", text[:-1]), ("garbled", text[:-1] + ["halves 15 7 1.8 0 oops 0"]),
                        ("no current", [line for line in text if "supply" not in line])]:
        (tmp_path / name).write_text("\n".join(lines) + "\n")
        with pytest.raises(ValueError):
            measure_sleep.operating_point(tmp_path / name, words, VDD)


def test_trip_point_is_lost(tmp_path):
    # gmin stepping can land every half at the trip point, a true but metastable solution
    words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    for level, lost in [(0.42, 512), (0.55, 512), (0.02, 256)]:
        (tmp_path / "run.log").write_text(op_log(words, level=level))
        assert measure_sleep.operating_point(tmp_path / "run.log", words, VDD)[1] == lost


def test_clock_running_through_power_down_is_not_counted():
    # edges before the second release must not shift the read-back searches
    words, table, stored = synthetic()
    time = table["time"]
    woken = 500e-9
    asleep = np.arange(300e-9, woken - 1e-9, PER)

    def clock(after_release):
        rises = np.concatenate([asleep, after_release])
        return square(time, rises, rises + 0.4 * PER)

    table["clk"] = clock(woken + PER * np.arange(1, FIRST + 20))
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) == 0

    # one more edge just after the release moves every search by a cycle
    table["clk"] = clock(woken + 2e-9 + PER * np.arange(0, FIRST + 20))
    assert measure_sleep.readback_errors(table, words, VDD, stored, FIRST) > 0
