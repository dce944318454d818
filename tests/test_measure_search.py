import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
PER = 5e-9
STEP = 20e-12
CYCLES = stimulus.wake_cycles()
FIRST = stimulus.first_key_edge(CYCLES)
READY = stimulus.ready_edge(CYCLES)
CLOSE = (0.4e-9, 0.3e-9, 0.25e-9)


def square(time, rises, falls):
    """0/VDD waveform with instant edges at the given times."""
    level = np.zeros_like(time)
    for r in rises:
        f = min([x for x in falls if x > r], default=np.inf)
        level[(time >= r) & (time < f)] = VDD
    return level


def pulses(time, rises, falls):
    """0/VDD waveform high from each rise to the fall of the same index."""
    level = np.zeros_like(time)
    for r, f in zip(rises, falls):
        level[(time >= r) & (time < f)] = VDD
    return level


def synthetic(latency=2.0e-9, wrong=None, vres_step=0.004, wake_cycle=READY + 1, closing=None,
              fin_rise=0.05e-9):
    """A clean run of the pattern: each search's result appears latency after its edge.
    closing(n) gives the three closure delays of pattern search n."""
    words, wake, keys = pattern.read(ROOT / "tests" / "cases" / "pattern.txt")
    release = stimulus.RELEASE
    n_edges = FIRST + len(keys) + 1
    edges = release + PER * np.arange(1, n_edges + 1)
    time = np.arange(0, edges[-1] + PER, STEP)
    table = {"time": time}
    table["clk"] = square(time, edges, edges + 0.4 * PER)
    table["pd"] = square(time, [0], [release])
    table["rst_n"] = square(time, [2e-9], [])
    table["ready"] = square(time, [edges[READY - 1] + 0.3e-9], [])
    outputs = {name: np.zeros_like(time) for name in measure_search.OUTPUTS}
    results = [(e, wake[0], wake[1:]) for e in range(wake_cycle - 1, FIRST - 1)]
    results += [(FIRST - 1 + n, k[0], k[1:]) for n, k in enumerate(keys)]
    sclk_rises, pre_lows, ml_lows, fin_lows = [], [], [], []
    mls = {i: ([], []) for i in range(16)}
    misses = {i: ([], []) for i in range(16)}
    codes = {c: ([], []) for c in range(4)}
    for edge, key, (addr, hit, multi) in results:
        if wrong is not None and edge == FIRST - 1 + wrong:
            addr ^= 1
        when = edges[edge] + latency
        sclk = when - 0.2e-9
        n = edge - (FIRST - 1)
        d_pre, d_ml, d_fin = closing(n) if closing and n >= 0 else CLOSE
        sclk_rises.append(sclk)
        pre_lows.append(sclk + d_pre)
        ml_lows.append(sclk + d_pre + d_ml)
        fin_lows.append(sclk + d_pre + d_ml + d_fin)
        bits = [addr >> i & 1 for i in range(4)] + [hit, multi]
        for name, bit in zip(measure_search.OUTPUTS, bits):
            outputs[name][time >= when] = bit * VDD
        matching = pattern.result(words, key)[3]
        for i in range(16):
            if i not in matching:
                mls[i][0].append(edges[edge] + 0.9e-9)
                mls[i][1].append(pre_lows[-1] + 0.2e-9)
                misses[i][0].append(edges[edge] + 0.6e-9)
                misses[i][1].append(pre_lows[-1])
        for c in range(4):
            if hit and addr >> c & 1:
                codes[c][0].append(edges[edge] + 1.5e-9)
                codes[c][1].append(pre_lows[-1])
    table.update(outputs)
    starts = [edges[e] for e, _, _ in results]
    table["sclk"] = square(time, sclk_rises, [s + 0.5e-9 for s in sclk_rises])
    table["pre_n"] = pulses(time, [s + 0.2e-9 for s in starts], pre_lows)
    table["sl_en"] = table["pre_n"]
    table["ml_done"] = pulses(time, [s + 0.8e-9 for s in starts], ml_lows)
    table["match_en"] = pulses(time, [s + 0.9e-9 for s in starts], [p - 0.1e-9 for p in pre_lows])
    table["race_done"] = square(time, [s - 0.1e-9 for s in sclk_rises], [s + 0.6e-9 for s in sclk_rises])
    table["pe_done"] = square(time, [s - 0.15e-9 for s in sclk_rises], [s + 0.6e-9 for s in sclk_rises])
    table["fin"] = pulses(time, [s + fin_rise for s in sclk_rises], fin_lows)
    for i in range(16):
        # a missing word's line falls at the given times and comes back at the others
        table[f"ml{i}"] = VDD - pulses(time, *mls[i])
        table[f"miss{i}"] = pulses(time, *misses[i])
    for c in range(4):
        table[f"code{c}"] = VDD - pulses(time, *codes[c])
    vres = np.where(time > release, 1.0, 0.0)
    vres[time > edges[-5]] += vres_step
    table["vres"] = vres
    return words, wake, keys, table


def figures(**kw):
    words, wake, keys, table = synthetic(**kw)
    return measure_search.search_figures(table, words, wake, keys, VDD, FIRST)


def write(table, path):
    names = list(table)
    data = np.column_stack([table[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.9e")


def test_clean_run():
    fig = figures()
    assert fig["errors"] == 0
    assert fig["latency_ns"] == pytest.approx(2.0, abs=0.03)
    # the wake key's result first appears after the first edge with ready high
    assert fig["wake_ns"] == pytest.approx(((READY + 1) * PER + 2.0e-9) * 1e9, abs=0.05)
    assert fig["vres_error_mv"] == pytest.approx(4.0, abs=0.2)
    assert fig["reset_output_errors"] == 0
    assert fig["early_searches"] == 0


def test_sense_figures_of_a_clean_run():
    fig = figures()
    assert fig["precharge_ns"] == pytest.approx(0.2, abs=0.03)
    assert fig["miss_margin_ns"] == pytest.approx(0.3, abs=0.03)
    assert fig["addr_margin_ns"] == pytest.approx(0.3, abs=0.03)


def test_wrong_result_counts():
    assert figures(wrong=5)["errors"] == 1


def test_late_result_is_an_error():
    # 5.2 ns after its edge a result is late for a 5 ns cycle
    fig = figures(latency=5.2e-9)
    # only keys whose result equals the one before escape
    assert fig["errors"] >= 50


def test_latency_follows_the_rising_edge():
    assert figures(latency=3.1e-9)["latency_ns"] == pytest.approx(3.1, abs=0.03)


def test_search_before_ready_is_seen():
    fig = figures(wake_cycle=READY - 10)
    assert fig["early_searches"] > 0
    assert fig["reset_output_errors"] > 0


def test_closure_known_answer():
    fig = figures()
    assert fig["seg_close_pre_n_ns"] == pytest.approx(0.4, abs=0.03)
    assert fig["seg_close_ml_done_ns"] == pytest.approx(0.3, abs=0.03)
    assert fig["seg_close_fin_ns"] == pytest.approx(0.25, abs=0.03)
    assert fig["closure_ns"] == pytest.approx(0.95, abs=0.03)


@pytest.mark.parametrize("slow_first", [True, False])
def test_closure_takes_the_worst_search(slow_first):
    one, other = (0.7e-9, 0.3e-9, 0.25e-9), (0.4e-9, 0.6e-9, 0.45e-9)
    if not slow_first:
        one, other = other, one
    fig = figures(closing=lambda n: one if n == 10 else other if n == 20 else CLOSE)
    assert fig["seg_close_pre_n_ns"] == pytest.approx(0.7, abs=0.03)
    assert fig["seg_close_ml_done_ns"] == pytest.approx(0.6, abs=0.03)
    assert fig["seg_close_fin_ns"] == pytest.approx(0.45, abs=0.03)
    # the worst search closes in 1.45 ns, not the 1.75 ns sum of the worst parts
    assert fig["closure_ns"] == pytest.approx(1.45, abs=0.03)


def test_reopen_margin_known_answer():
    # sclk 1.8 ns after the edge, ml_done low 0.7 ns later, the next edge at 5 ns
    assert figures()["reopen_margin_ns"] == pytest.approx(2.5, abs=0.03)


@pytest.mark.parametrize("late_first", [True, False])
def test_reopen_margin_takes_the_latest_precharge(late_first):
    one, other = (0.4e-9, 1.9e-9, 0.25e-9), (0.4e-9, 1.2e-9, 0.25e-9)
    if not late_first:
        one, other = other, one
    fig = figures(closing=lambda n: one if n == 10 else other if n == 20 else CLOSE)
    assert fig["reopen_margin_ns"] == pytest.approx(5.0 - 1.8 - 0.4 - 1.9, abs=0.03)


def test_reopen_margin_goes_negative_past_the_edge():
    # sclk 2.8 ns after the edge, ml_done low 2.5 ns later, 0.3 ns after the next edge
    fig = figures(latency=3.0e-9, closing=lambda n: (0.4e-9, 2.1e-9, 0.25e-9) if n == 5 else CLOSE)
    assert fig["reopen_margin_ns"] == pytest.approx(-0.3, abs=0.03)


def test_closure_reads_falling_edges():
    # moving fin's rising edge changes nothing; moving its fall moves the figure
    base = figures()
    assert figures(fin_rise=0.3e-9)["seg_close_fin_ns"] == pytest.approx(base["seg_close_fin_ns"], abs=0.01)
    later = figures(closing=lambda n: (0.4e-9, 0.3e-9, 0.55e-9))
    assert later["seg_close_fin_ns"] - base["seg_close_fin_ns"] == pytest.approx(0.3, abs=0.01)


def test_table_round_trip_and_cli(tmp_path, capsys):
    words, wake, keys, table = synthetic()
    path = tmp_path / "search.txt"
    write(table, path)
    measure_search.main(["--table", str(path), "--vdd", str(VDD)])
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert "latency_ns = 2" in out
    assert "closure_ns = 0.9" in out
    assert "precharge_ns = " in out


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure_search.main(["--table", str(tmp_path / "none.txt"), "--vdd", "1.8"])


@pytest.mark.parametrize("column", ["hit", "fin", "ml7", "code2"])
def test_missing_column_fails(tmp_path, column):
    words, wake, keys, table = synthetic()
    del table[column]
    path = tmp_path / "search.txt"
    write(table, path)
    with pytest.raises(SystemExit):
        measure_search.main(["--table", str(path), "--vdd", str(VDD)])


def test_cycle_that_never_closes_fails():
    words, wake, keys, table = synthetic()
    table["fin"] = np.where(table["time"] > table["time"][-1] / 2, VDD, table["fin"])
    with pytest.raises(ValueError):
        measure_search.search_figures(table, words, wake, keys, VDD, FIRST)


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
        measure_search.search_figures(table, words, wake, keys, VDD, FIRST)
