import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure_search  # noqa: E402

VDD = 1.8
PER = 5e-9
WORDS = ["XXXXXXX0"] + ["11111111"] * 15
KEYS = [(0, 0, 1, 0), (1, 0, 0, 0)]  # key 0 finds word 0 alone, key 1 finds nothing


def ramp(time, points):
    t, v = zip(*points)
    return np.interp(time, t, v)


def table(miss_rise=(1.0e-9, 1.4e-9), ml_back=(0.4e-9, 0.2e-9), ml_low=(1.8, 1.5), code_at=(2.0e-9, 3.5e-9)):
    """Two searches at edges 0 and PER, each with given sense timing. In the first, the
    address line of bit 0 falls at code_at[0] and is reset high at code_at[1]."""
    time = np.arange(0, 3 * PER, 5e-12)
    edges = np.array([0.0, PER, 2 * PER])
    tab = {"time": time}
    pre, match_en, sclk = [], [], []
    for e in edges[:2]:
        pre += [(e + 0.1e-9, 0), (e + 0.11e-9, VDD), (e + 3.0e-9, VDD), (e + 3.01e-9, 0)]
        match_en += [(e + 1.3e-9 - 1e-12, 0), (e + 1.3e-9, VDD), (e + 2.8e-9, VDD), (e + 2.81e-9, 0)]
        sclk += [(e + 2.2e-9 - 1e-12, 0), (e + 2.2e-9, VDD), (e + 2.6e-9, VDD), (e + 2.61e-9, 0)]
    tab["pre_n"] = ramp(time, [(0, 0)] + pre + [(3 * PER, 0)])
    tab["match_en"] = ramp(time, [(0, 0)] + match_en + [(3 * PER, 0)])
    tab["sclk"] = ramp(time, [(0, 0)] + sclk + [(3 * PER, 0)])
    for i in range(16):
        points = [(0, VDD)]
        misses = []
        for n, e in enumerate(edges[:2]):
            hit = (n == 0 and i == 0)
            low = VDD if hit else 0.2
            # the ML sits at ml_low[n] when the search after it opens
            points += [(e + 0.1e-9, ml_low[n] if i == 1 and n == 1 else VDD)]
            points += [(e + 0.9e-9, low), (e + 3.0e-9, low), (e + 3.0e-9 + ml_back[n] * 0.9 / 0.8, VDD)]
            if not hit:
                rise = miss_rise[n] if i == 5 else 0.6e-9
                misses += [(e + rise - 1e-12, 0), (e + rise, VDD), (e + 3.2e-9, VDD), (e + 3.21e-9, 0)]
        tab[f"ml{i}"] = ramp(time, points + [(3 * PER, VDD)])
        tab[f"miss{i}"] = ramp(time, [(0, 0)] + misses + [(3 * PER, 0)])
    for c in range(4):
        low = 0 if c == 0 else VDD
        tab[f"code{c}"] = ramp(time, [(0, VDD), (code_at[0] - 1e-12, VDD), (code_at[0], low),
                                      (code_at[1] - 1e-12, low), (code_at[1], VDD), (3 * PER, VDD)])
    return tab, edges


def figures(**kw):
    tab, edges = table(**kw)
    return measure_search.sense_figures(tab, WORDS, KEYS, VDD, edges, 1)


def test_miss_margin_is_the_worst_search():
    assert figures()["miss_margin_ns"] == pytest.approx(-0.1, abs=0.01)
    assert figures(miss_rise=(1.4e-9, 1.0e-9))["miss_margin_ns"] == pytest.approx(-0.1, abs=0.01)
    assert figures(miss_rise=(1.0e-9, 1.1e-9))["miss_margin_ns"] == pytest.approx(0.2, abs=0.01)


def test_precharge_takes_the_slowest_line():
    assert figures()["precharge_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures(ml_back=(0.2e-9, 0.4e-9))["precharge_ns"] == pytest.approx(0.4, abs=0.02)


def test_ml_level_when_the_next_search_opens():
    assert figures()["ml_min_at_pre_v"] == pytest.approx(1.5, abs=0.01)


def test_address_margin():
    assert figures()["addr_margin_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures(code_at=(2.25e-9, 3.5e-9))["addr_margin_ns"] == pytest.approx(-0.05, abs=0.01)


def test_encoder_reset_after_capture_is_not_a_margin():
    # a line reset 0.5 ns after sclk is the end of the cycle, one reset within the
    # capture window is not
    assert figures(code_at=(2.0e-9, 2.7e-9))["addr_margin_ns"] == pytest.approx(0.2, abs=0.01)
    assert figures(code_at=(2.0e-9, 2.25e-9))["addr_margin_ns"] == pytest.approx(-0.05, abs=0.01)


def test_no_sense_columns_no_figures():
    tab, edges = table()
    for i in range(16):
        del tab[f"ml{i}"], tab[f"miss{i}"]
    fig = measure_search.sense_figures(tab, WORDS, KEYS, VDD, edges, 1)
    assert "precharge_ns" not in fig and "miss_margin_ns" not in fig
