import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure_latch  # noqa: E402

VDD = 1.8
PERIOD = 5e-9
T1 = 20e-9
N0 = 4
COUNT = 100
STEP = 10e-12
LEAD = 0.5e-9
SEARCH_STEP = 20e-12
SEARCH_LEAD = 1.5e-9
DT = 10e-12


def ramp(t, start, stop, height, width=50e-12):
    """A pulse from start to stop with linear edges."""
    up = np.clip((t - start) / width, 0, 1)
    down = np.clip((t - stop) / width, 0, 1)
    return height * (up - down)


def rise_at(t, start, height, width=50e-12):
    """A step from start with a linear edge."""
    return height * np.clip((t - start) / width, 0, 1)


def table(key_rising, key_falling, search, delay=0.4e-9, late=None):
    """A latch bench table whose latches take the new value for offsets below window[0],
    make a bad capture up to window[1] and keep the old value from there, for rising and
    falling key data and for search apart. late = (m, extra) delays one edge's line."""
    stop = T1 + (N0 + 2 * COUNT + 2) * PERIOD
    t = np.arange(0, stop, DT)
    sl, slb, sl_en = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    key, search_pin = np.zeros_like(t), np.full_like(t, VDD)
    for m in range(COUNT):
        edge = T1 + (N0 - 1 + m) * PERIOD
        offset = -LEAD + m * STEP
        new_one = m % 2 == 0
        key += rise_at(t, edge + offset, VDD if new_one else -VDD)
        low, high = key_rising if new_one else key_falling
        extra = late[1] if late and late[0] == m else 0.0
        if offset < low:
            one = new_one
        elif offset >= high:
            one = not new_one
        else:
            one = None
        sl_en += ramp(t, edge + 0.3e-9, edge + 2e-9, VDD)
        if one is None:
            sl += ramp(t, edge + delay, edge + 2e-9, VDD)
            slb += ramp(t, edge + delay, edge + delay + 0.2e-9, 0.5)
        elif one:
            sl += ramp(t, edge + delay + extra, edge + 2e-9, VDD)
        else:
            slb += ramp(t, edge + delay + extra, edge + 2e-9, VDD)
    for m in range(COUNT):
        edge = T1 + (N0 + COUNT + 1 + m) * PERIOD
        offset = -SEARCH_LEAD + m * SEARCH_STEP
        new_search = m % 2 == 1
        search_pin += rise_at(t, edge + offset, VDD if new_search else -VDD)
        if offset < search[0]:
            ran = new_search
        elif offset >= search[1]:
            ran = not new_search
        else:
            sl_en += ramp(t, edge + delay + 0.1e-9, edge + 2e-9, VDD)
            continue
        if ran:
            sl_en += ramp(t, edge + delay, edge + 2e-9, VDD)
    clk = sum(ramp(t, T1 + n * PERIOD, T1 + n * PERIOD + PERIOD / 2, VDD)
              for n in range(N0 + 2 * COUNT + 2))
    constant = {"per_ns": PERIOD * 1e9, "t1_ns": T1 * 1e9, "n0": N0, "count": COUNT,
                "step_ps": STEP * 1e12, "lead_ns": LEAD * 1e9,
                "search_step_ps": SEARCH_STEP * 1e12, "search_lead_ns": SEARCH_LEAD * 1e9}
    result = {name: np.full_like(t, value) for name, value in constant.items()}
    result.update(time=t, clk=clk, key=key, search=search_pin, sl_en=sl_en, sl0=sl, slb0=slb)
    return result


def test_known_window():
    fig = measure_latch.figures(table((-0.105e-9, 0.055e-9), (-0.105e-9, 0.055e-9),
                                      (-0.205e-9, 0.105e-9)), VDD)
    # rising key data is judged on even edges, 20 ps apart from -0.5 ns, search every 20 ps
    # from -1.5 ns
    assert fig["key_setup_ns"] == pytest.approx(0.12, abs=1e-4)
    assert fig["key_hold_ns"] == pytest.approx(0.07, abs=1e-4)
    assert fig["search_setup_ns"] == pytest.approx(0.22, abs=1e-4)
    assert fig["search_hold_ns"] == pytest.approx(0.12, abs=1e-4)


@pytest.mark.parametrize("rising, falling", [((-0.305e-9, 0.055e-9), (-0.105e-9, 0.155e-9)),
                                             ((-0.105e-9, 0.155e-9), (-0.305e-9, 0.055e-9))])
def test_worse_direction_either_way(rising, falling):
    fig = measure_latch.figures(table(rising, falling, (-0.205e-9, 0.105e-9)), VDD)
    # setup from the data whose window opens early, hold from the one that closes late
    assert fig["key_setup_ns"] == pytest.approx(0.32 if rising[0] < falling[0] else 0.31, abs=1e-4)
    assert fig["key_hold_ns"] == pytest.approx(0.17 if falling[1] > rising[1] else 0.16, abs=1e-4)


def test_negative_setup():
    fig = measure_latch.figures(table((0.045e-9, 0.105e-9), (0.045e-9, 0.105e-9),
                                      (0.045e-9, 0.105e-9)), VDD)
    assert fig["key_setup_ns"] == pytest.approx(-0.03, abs=1e-4)
    assert fig["search_setup_ns"] == pytest.approx(-0.04, abs=1e-4)


def test_pushed_out_line_is_a_bad_capture():
    # edge 10 (rising data, offset -0.4 ns) is 60 ps late, so setup reaches back to it
    fig = measure_latch.figures(table((-0.105e-9, 0.055e-9), (-0.105e-9, 0.055e-9),
                                      (-0.205e-9, 0.105e-9), late=(10, 60e-12)), VDD)
    assert fig["key_setup_ns"] == pytest.approx(0.42, abs=1e-4)


def test_sweep_starting_inside_the_window_fails():
    with pytest.raises(ValueError, match="starts inside"):
        measure_latch.figures(table((-0.605e-9, 0.055e-9), (-0.105e-9, 0.055e-9),
                                    (-0.205e-9, 0.105e-9)), VDD)


def test_offsets_are_taken_at_the_pins():
    # a clock that arrives 30 ps late moves every offset, so setup grows by as much
    base = table((-0.105e-9, 0.055e-9), (-0.105e-9, 0.055e-9), (-0.205e-9, 0.105e-9))
    late = dict(base)
    late["clk"] = np.interp(base["time"] - 30e-12, base["time"], base["clk"])
    assert (measure_latch.figures(late, VDD)["key_setup_ns"]
            == pytest.approx(measure_latch.figures(base, VDD)["key_setup_ns"] + 0.03, abs=1e-3))


def test_missing_column_fails():
    broken = table((-0.105e-9, 0.055e-9), (-0.105e-9, 0.055e-9), (-0.205e-9, 0.105e-9))
    del broken["slb0"]
    with pytest.raises(ValueError, match="slb0"):
        measure_latch.figures(broken, VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        measure_latch.main(["--table", str(tmp_path / "none.txt"), "--vdd", "1.8"])
