import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import keys as pattern  # noqa: E402
import stimulus  # noqa: E402
from test_measure_sleep import shadowed_words  # noqa: E402

PATTERN = ROOT / "tests" / "cases" / "pattern.txt"


def test_wake_count_comes_from_the_sequencer():
    text = (ROOT / "rtl" / "tcam_seq.sv").read_text()
    count = int(re.search(r"WakeCycles = (\d+);", text).group(1))
    assert stimulus.wake_cycles() == count
    assert stimulus.first_key_edge(count) == count + 5


def test_wake_count_read_from_a_copy(tmp_path):
    source = tmp_path / "seq.sv"
    source.write_text("module m;\n  localparam int WakeCycles = 27;\nendmodule\n")
    assert stimulus.wake_cycles(source) == 27


@pytest.mark.parametrize("body", ["  localparam WakeCycles = 27;\n",
                                  "  // localparam int WakeCycles = 27;\n",
                                  "  localparam int WakeCycles = 27;\n  localparam int WakeCycles = 28;\n",
                                  ""])
def test_missing_or_doubtful_wake_count_fails(tmp_path, body):
    source = tmp_path / "seq.sv"
    source.write_text("module m;\n" + body + "endmodule\n")
    with pytest.raises(ValueError):
        stimulus.wake_cycles(source)


def test_search_deck_timing():
    words, wake, keys = pattern.read(PATTERN)
    deck = stimulus.search_deck(words, wake, keys, 27)
    first = stimulus.first_key_edge(27)
    stop = re.search(r"t_stop=\{(\S+)\+(\d+)\*per\}", deck)
    assert int(stop.group(2)) == first + len(keys) + 1
    # key 0 changes 0.5 ns after the edge before its search, the clock is high for 40%
    assert f"{stimulus.RELEASE}+{first - 1}*per+{stimulus.KEY_DELAY}" in deck
    assert f"{stimulus.RELEASE}+1*per+0.4*per-2.5e-11" in deck
    assert stimulus.RELEASE > stimulus.WRITE_START + 15 * stimulus.WRITE_STEP + stimulus.WORD_LINE_OFF


def test_shadowed_table_is_accepted():
    words = shadowed_words()
    _, wake, _ = pattern.read(PATTERN)
    readback, unreachable = stimulus.readback_keys(words)
    assert unreachable == [5] and len(readback) == 15
    deck = stimulus.sleep_deck(words, wake, 27)
    assert "words no search reaches: 5\n" in deck


def test_sleep_op_holds_the_pattern():
    words, wake, _ = pattern.read(PATTERN)
    deck = stimulus.sleep_op_deck(words, wake)
    sets = dict(re.findall(r"v\((\S+)\)=\{(\d)\*vdd\}", deck))
    assert len(sets) == 16 * 8 * 4
    # word 0 is XXXXX0X1: bit 0 stores 1, bit 2 stores 0, bit 7 is X
    assert (sets["xdut.xarray.xc0_0.x"], sets["xdut.xarray.xc0_0.y"]) == ("1", "0")
    assert (sets["xdut.xarray.xc0_2.x"], sets["xdut.xarray.xc0_2.y"]) == ("0", "1")
    assert (sets["xdut.xarray.xc0_7.x"], sets["xdut.xarray.xc0_7.y"]) == ("0", "0")
    assert sets["xdut.xarray.xc0_0.xb"] == "0" and sets["xdut.xarray.xc0_7.yb"] == "1"
    assert "Vpd pd_src 0 {1*vdd}" in deck and "Vclk clk_src 0 {0*vdd}" in deck


def waveform(deck, name, per):
    """(time, level) points of one PWL source of a deck, at clock period per."""
    block = re.search(rf"^V{name} \S+ 0 pwl\(\n(.*?)\n\+ \)", deck, re.M | re.S).group(1)
    points = re.findall(r"\{([^}]*)\} \{(\d)\*vdd\}", block)
    return [(eval(time, {"per": per}), int(level)) for time, level in points]


def rising(points):
    return [(a + b) / 2 for (a, low), (b, high) in zip(points, points[1:]) if (low, high) == (0, 1)]


def parameter(deck, name, per):
    return eval(re.search(rf"\b{name}=\{{([^}}]*)\}}", deck).group(1), {"per": per})


def test_sleep_deck_with_clk_low_is_unchanged_by_the_option():
    words, wake, _ = pattern.read(PATTERN)
    assert stimulus.sleep_deck(words, wake, 28) == stimulus.sleep_deck(words, wake, 28, clk_running=False)
    deck = stimulus.sleep_deck(words, wake, 28)
    per = 5e-9
    pd_at, woken = parameter(deck, "t_pd", per), parameter(deck, "t_woken", per)
    assert not [t for t in rising(waveform(deck, "clk", per)) if pd_at < t < woken]


def test_sleep_deck_with_clk_running():
    words, wake, _ = pattern.read(PATTERN)
    readback, _ = stimulus.readback_keys(words)
    deck = stimulus.sleep_deck(words, wake, 28, clk_running=True)
    assert deck.startswith("* Stimulus of the sleep_clk bench")
    per = 5e-9
    edges = rising(waveform(deck, "clk", per))
    assert max(abs(b - a - per) for a, b in zip(edges, edges[1:])) < 1e-15

    # 8 whole cycles in the current window, every one inside power-down
    pd_at, woken = parameter(deck, "t_pd", per), parameter(deck, "t_woken", per)
    start, stop = parameter(deck, "t_idd_from", per), parameter(deck, "t_idd_to", per)
    assert stop - start == pytest.approx(8 * per)
    assert pd_at < start and stop < woken
    assert len([t for t in edges if start < t < stop]) == 8

    # pd released in the low phase, 0.3 of a period before the next rising edge
    after = [t for t in edges if t > woken]
    assert after[0] - woken == pytest.approx(0.3 * per)
    assert len(after) == stimulus.first_key_edge(28) + len(readback) + 1

    # the first read-back key changes 0.5 ns after edge first - 1 from the release
    first = stimulus.first_key_edge(28)
    key_change = after[first - 2] + stimulus.KEY_DELAY
    changes = [t for t, _ in waveform(deck, "key0", per)]
    assert min(abs(t - key_change) for t in changes) < 1e-12


def test_clk_running_option_writes_its_own_case(tmp_path):
    stimulus.main(["stimulus.py", str(tmp_path)])
    assert not (tmp_path / "sleep_clk.spice").exists()
    plain = (tmp_path / "sleep.spice").read_text()
    stimulus.main(["stimulus.py", str(tmp_path), "--clk-running"])
    assert (tmp_path / "sleep.spice").read_text() == plain
    assert "clk running" in (tmp_path / "sleep_clk.spice").read_text()
