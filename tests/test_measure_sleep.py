import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import measure_sleep  # noqa: E402
import stimulus  # noqa: E402
from test_measure_search import PER, STEP, VDD, square, write  # noqa: E402


def synthetic(wrong_word=None, flip_bit=None, ready=True):
    words, _, _ = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    readback = stimulus.readback_keys(words)
    first_release, sleep_at = 50e-9, 300e-9
    woken = sleep_at + 200e-9
    count = stimulus.FIRST_KEY_EDGE + len(readback) + 1
    edges = woken + PER * np.arange(1, count + 1)
    time = np.arange(0, edges[-1] + PER, STEP)
    table = {"time": time}
    table["pd"] = square(time, [0, sleep_at], [first_release, woken])
    table["clk"] = square(time, edges, edges + 0.4 * PER)
    table["ready"] = square(time, [edges[49] + 0.3e-9] if ready else [], [])
    outputs = {name: np.zeros_like(time) for name in measure_search.OUTPUTS}
    for n, key in enumerate(readback):
        addr, hit, multi = pattern.result(words, key)[:3]
        if n == wrong_word:
            addr ^= 2
        when = edges[stimulus.FIRST_KEY_EDGE - 1 + n] + 2e-9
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
    assert measure_sleep.readback_errors(table, words, VDD, stored) == 0


def test_wrong_word_counts():
    words, table, stored = synthetic(wrong_word=9)
    assert measure_sleep.readback_errors(table, words, VDD, stored) == 1


def test_flipped_bit_counts():
    words, table, stored = synthetic(flip_bit=(3, 5))
    assert measure_sleep.readback_errors(table, words, VDD, stored) == 1


def test_not_ready_counts_every_search():
    words, table, stored = synthetic(ready=False)
    assert measure_sleep.readback_errors(table, words, VDD, stored) == 16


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
        measure_sleep.readback_errors(table, words, VDD, stored)
