import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
PER = 5e-9
STEP = 20e-12


def square(time, rises, falls):
    """0/VDD waveform with instant edges at the given times."""
    level = np.zeros_like(time)
    for r in rises:
        f = min([x for x in falls if x > r], default=np.inf)
        level[(time >= r) & (time < f)] = VDD
    return level


def synthetic(latency=2.0e-9, wrong=None, vres_step=0.004, wake_cycle=51):
    """A clean run of the pattern: each search's result appears latency after its edge."""
    words, wake, keys = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    release = stimulus.RELEASE
    n_edges = stimulus.FIRST_KEY_EDGE + len(keys) + 1
    edges = release + PER * np.arange(1, n_edges + 1)
    time = np.arange(0, edges[-1] + PER, STEP)
    table = {"time": time}
    table["clk"] = square(time, edges, edges + 0.4 * PER)
    table["pd"] = square(time, [0], [release])
    table["rst_n"] = square(time, [2e-9], [])
    ready_at = edges[49] + 0.3e-9
    table["ready"] = square(time, [ready_at], [])
    outputs = {name: np.zeros_like(time) for name in measure_search.OUTPUTS}
    sclk_rises = []
    results = [(e, wake[1:]) for e in range(wake_cycle - 1, stimulus.FIRST_KEY_EDGE - 1)]
    results += [(stimulus.FIRST_KEY_EDGE - 1 + n, k[1:]) for n, k in enumerate(keys)]
    for edge, (addr, hit, multi) in results:
        if wrong is not None and edge == stimulus.FIRST_KEY_EDGE - 1 + wrong:
            addr ^= 1
        when = edges[edge] + latency
        sclk_rises.append(when - 0.2e-9)
        bits = [addr >> i & 1 for i in range(4)] + [hit, multi]
        for name, bit in zip(measure_search.OUTPUTS, bits):
            outputs[name][time >= when] = bit * VDD
    table.update(outputs)
    table["sclk"] = square(time, sclk_rises, [s + 0.5e-9 for s in sclk_rises])
    table["pre_n"] = square(time, [edges[e] + 0.2e-9 for e, _ in results],
                            [edges[e] + 2.6e-9 for e, _ in results])
    table["sl_en"] = table["pre_n"]
    table["ml_done"] = square(time, [edges[e] + 0.8e-9 for e, _ in results], [edges[e] + 2.8e-9 for e, _ in results])
    table["match_en"] = square(time, [edges[e] + 0.9e-9 for e, _ in results], [edges[e] + 2.7e-9 for e, _ in results])
    table["race_done"] = square(time, [s - 0.1e-9 for s in sclk_rises], [s + 0.6e-9 for s in sclk_rises])
    table["pe_done"] = square(time, [s - 0.15e-9 for s in sclk_rises], [s + 0.6e-9 for s in sclk_rises])
    vres = np.where(time > release, 1.0, 0.0)
    vres[time > edges[-5]] += vres_step
    table["vres"] = vres
    return words, wake, keys, table


def write(table, path):
    names = list(table)
    data = np.column_stack([table[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")


def test_clean_run():
    words, wake, keys, table = synthetic()
    fig = measure_search.search_figures(table, words, wake, keys, VDD)
    assert fig["errors"] == 0
    assert fig["latency_ns"] == pytest.approx(2.0, abs=0.03)
    # wake key's result first appears at edge 51
    assert fig["wake_ns"] == pytest.approx((51 * PER + 2.0e-9) * 1e9, abs=0.05)
    assert fig["vres_error_mv"] == pytest.approx(4.0, abs=0.2)
    assert fig["reset_output_errors"] == 0
    assert fig["early_searches"] == 0


def test_wrong_result_counts():
    words, wake, keys, table = synthetic(wrong=5)
    assert measure_search.search_figures(table, words, wake, keys, VDD)["errors"] == 1


def test_late_result_is_an_error():
    # 5.2 ns after its edge a result is late for a 5 ns cycle
    words, wake, keys, table = synthetic(latency=5.2e-9)
    fig = measure_search.search_figures(table, words, wake, keys, VDD)
    # only keys whose result equals the one before escape
    assert fig["errors"] >= 50


def test_latency_follows_the_rising_edge():
    words, wake, keys, table = synthetic(latency=3.1e-9)
    assert measure_search.search_figures(table, words, wake, keys, VDD)["latency_ns"] == pytest.approx(3.1, abs=0.03)


def test_search_before_ready_is_seen():
    words, wake, keys, table = synthetic(wake_cycle=40)
    fig = measure_search.search_figures(table, words, wake, keys, VDD)
    assert fig["early_searches"] > 0
    assert fig["reset_output_errors"] > 0


def test_table_round_trip_and_cli(tmp_path, capsys):
    words, wake, keys, table = synthetic()
    path = tmp_path / "search.txt"
    write(table, path)
    measure_search.main(["--table", str(path), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert "latency_ns = 2" in out


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure_search.main(["--table", str(tmp_path / "none.txt"), "--vdd", "1.8"])


def test_missing_column_fails(tmp_path):
    words, wake, keys, table = synthetic()
    del table["hit"]
    path = tmp_path / "search.txt"
    write(table, path)
    with pytest.raises(SystemExit):
        measure_search.main(["--table", str(path), "--vdd", str(VDD)])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "search.txt"
    path.write_text("time clk\n0 0\n1e-9 oops\n")
    with pytest.raises(ValueError):
        waves.read_table(path)


def test_never_woken_fails():
    words, wake, keys, table = synthetic()
    for name in measure_search.OUTPUTS:
        table[name] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        measure_search.search_figures(table, words, wake, keys, VDD)
