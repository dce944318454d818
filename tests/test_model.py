import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import keys as pattern  # noqa: E402
import measure_search  # noqa: E402
import model_sim  # noqa: E402
import stimulus  # noqa: E402
import waves  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params.txt"
PER = 5e-9
CYCLES = stimulus.wake_cycles()
FIRST = stimulus.first_key_edge(CYCLES)

# keys of the pattern's words: words 0 and 15, word 13 alone, no word
TWO = 0b01010011
THIRTEEN = 0b11100110
NONE = 0b00100100


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model_sim.build(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def stored():
    return pattern.read(ROOT / "tests" / "cases" / "pattern.txt")


def write_events(path, words, wake, keys, per=PER):
    found = stimulus.search_events(words, wake, keys, CYCLES, per)
    path.write_text(stimulus.event_text(found, ["test events"]))
    return path


def simulate(vvp, tmp_path, events, **changes):
    params = model_sim.read_parameters(PARAMS)
    for name, value in changes.items():
        if value is None:
            del params[name]
        else:
            params[name] = str(value)
    table = tmp_path / "search.txt"
    model_sim.run(vvp, params, events, table)
    return waves.read_table(table)


def pattern_events(tmp_path, stored):
    words, wake, keys = stored
    return write_events(tmp_path / "events.txt", words, wake, [k[0] for k in keys])


def wrong_results(table, words, keys, vdd=1.8):
    """Searches whose outputs, just before the next rising clk, are not their key's result."""
    half = vdd / 2
    _, edges = measure_search.clock_edges(table, half)
    when = edges[FIRST:FIRST + len(keys)] - 10e-12
    bits = [np.interp(when, table["time"], table[n]) > half for n in measure_search.OUTPUTS]
    addr = sum(bits[i].astype(int) << i for i in range(4))
    got = np.column_stack([addr, bits[4], bits[5]])
    want = np.array([pattern.result(words, k)[:3] for k in keys])
    return int(np.sum(np.any(got != want, axis=1)))


def params():
    return {k: float(v) for k, v in model_sim.read_parameters(PARAMS).items()}


def test_pattern_is_found_with_the_timing_of_its_parameters(vvp, tmp_path, stored):
    words, wake, keys = stored
    table = simulate(vvp, tmp_path, pattern_events(tmp_path, stored))
    fig = measure_search.search_figures(table, words, wake, keys, 1.8, FIRST)
    p = params()
    assert fig["errors"] == 0
    assert fig["reset_output_errors"] == 0 and fig["early_searches"] == 0

    # one match is the slowest race, and it ends after the encoder's replica
    race = p["t_ml_done_match_en"] + p["t_match_en_mmrst"] + p["t_race_1"]
    encoder = p["t_ml_done_pe_strobe"] + p["t_strobe_pe_done"]
    assert race > encoder
    latency = p["t_clk_sl_en"] + p["t_sl_en_ml_done"] + race + p["t_done_sclk"] + p["t_sclk_out"]
    assert fig["latency_ns"] == pytest.approx(latency, abs=0.002)
    assert fig["seg_race_done_ns"] == pytest.approx(p["t_match_en_mmrst"] + p["t_race_1"], abs=0.002)
    assert fig["seg_pe_done_ns"] == pytest.approx(encoder - p["t_ml_done_match_en"], abs=0.002)
    assert fig["seg_close_pre_n_ns"] == pytest.approx(p["t_sclk_pre_n_low"], abs=0.002)
    assert fig["seg_close_ml_done_ns"] == pytest.approx(p["t_pre_n_low_ml_done_low"], abs=0.002)
    assert fig["seg_close_fin_ns"] == pytest.approx(p["t_ml_done_low_fin_low"], abs=0.002)

    # the wake key (word 15 alone) is searched on the first edge after ready
    wake_ns = (stimulus.ready_edge(CYCLES) + 1) * PER * 1e9 + latency - stimulus.EDGE / 2 * 1e9
    assert fig["wake_ns"] == pytest.approx(wake_ns, abs=0.002)
    assert fig["vres_error_mv"] < 0.1


def test_ready_and_vres_follow_their_equations(vvp, tmp_path, stored):
    table = simulate(vvp, tmp_path, pattern_events(tmp_path, stored))
    p = params()
    t, half = table["time"], 0.9
    release = waves.first(t, table["pd"], half, False, 0.0)
    ready = waves.first(t, table["ready"], half, True, 0.0)
    assert ready == pytest.approx(stimulus.RELEASE + stimulus.ready_edge(CYCLES) * PER, abs=1e-12)
    assert waves.at(t, table["vres"], release - 1e-9) == 0.0

    # updates every sixteenth of a time constant from release + vres_delay
    start = release * 1e9 + p["vres_delay"]
    step = p["vres_tau"] / 16
    knee = (p["vres_final"] - p["vres_slew"] * p["vres_tau"]) / p["vres_slew"]
    on_ramp, past_knee = 16 * step, 48 * step
    assert on_ramp < knee < past_knee
    ramp = waves.at(t, table["vres"], (start + on_ramp + 0.001) * 1e-9)
    assert ramp == pytest.approx(p["vres_slew"] * on_ramp, abs=1e-6)
    approach = waves.at(t, table["vres"], (start + past_knee + 0.001) * 1e-9)
    expected = p["vres_final"] - p["vres_slew"] * p["vres_tau"] * math.exp(-(past_knee - knee) / p["vres_tau"])
    assert approach == pytest.approx(expected, abs=1e-6)
    assert table["vres"][-1] == pytest.approx(p["vres_final"], abs=1e-9)


@pytest.mark.parametrize("miss_ns, errors", [(0.74, False), (0.9, True)])
def test_a_miss_sensed_after_match_en_shows_as_a_match(vvp, tmp_path, stored, miss_ns, errors):
    words, wake, keys = stored
    p = params()
    assert 0.74 < p["t_sl_en_ml_done"] + p["t_ml_done_match_en"] < 0.9
    table = simulate(vvp, tmp_path, pattern_events(tmp_path, stored), t_sl_en_miss=miss_ns)
    wrong = wrong_results(table, words, [k[0] for k in keys])
    assert (wrong > 0) == errors


def test_a_race_that_never_resolves_is_closed_at_the_next_edge(vvp, tmp_path, stored):
    words, wake, _ = stored
    searched = [TWO, NONE, THIRTEEN, NONE]
    events = write_events(tmp_path / "events.txt", words, wake, searched)
    table = simulate(vvp, tmp_path, events, t_race_2=1e6)
    p = params()
    t, half = table["time"], 0.9
    _, edges = measure_search.clock_edges(table, half)
    opened, stalled, next_search = edges[FIRST - 1], edges[FIRST], edges[FIRST + 1]

    assert waves.first(t, table["race_done"], half, True, opened, next_search) is None
    sclk = waves.first(t, table["sclk"], half, True, opened)
    assert sclk - stalled == pytest.approx(p["t_clk_stall_sclk"] * 1e-9, abs=2e-12)
    assert measure_search.outputs_at(table, next_search - 10e-12, half) == (0, 1, 1)

    # no cycle opens on the edge that closed the stalled one, and the next search is right
    assert len(waves.crossings(t, table["sl_en"], half, True, stalled, next_search)) == 0
    assert measure_search.outputs_at(table, edges[FIRST + 2] - 10e-12, half) == pattern.result(words, THIRTEEN)[:3]
    assert measure_search.outputs_at(table, edges[FIRST + 3] - 10e-12, half) == (0, 0, 0)


def test_a_long_record_of_random_keys(vvp, tmp_path, stored):
    words, wake, _ = stored
    keys = stimulus.record_keys(10000, stimulus.RECORD_SEED)
    events = write_events(tmp_path / "events.txt", words, wake, keys)
    table = simulate(vvp, tmp_path, events)
    assert wrong_results(table, words, keys) == 0


def test_missing_plusarg_fails(vvp, tmp_path, stored):
    with pytest.raises(RuntimeError, match="missing plusargs: t_race_16"):
        simulate(vvp, tmp_path, pattern_events(tmp_path, stored), t_race_16=None)


def test_non_numeric_plusarg_fails(vvp, tmp_path, stored):
    with pytest.raises(RuntimeError, match="t_done_sclk"):
        simulate(vvp, tmp_path, pattern_events(tmp_path, stored), t_done_sclk="fast")


@pytest.mark.parametrize("line", ["30.000000 clk one", "30.000000 clock 1", "30.000000 key 256",
                                  "1.000000 clk 1", "30.000000 clk 1 0", "30.000000"])
def test_garbled_event_line_fails(vvp, tmp_path, stored, line):
    events = pattern_events(tmp_path, stored)
    lines = events.read_text().splitlines()
    at = next(i for i, text in enumerate(lines) if text.startswith("30.") or text.startswith("31."))
    lines.insert(at, line)
    events.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="cannot read"):
        simulate(vvp, tmp_path, events)


def test_missing_event_file_fails(vvp, tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        simulate(vvp, tmp_path, tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["t_race_0 = fast\n", "t_race_0 0.8\n", "t_race_0 = 0.8\nt_race_0 = 0.9\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text("# made up\n" + text)
    with pytest.raises(ValueError):
        model_sim.read_parameters(path)
