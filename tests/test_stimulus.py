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


def deck_levels(deck, per):
    """node -> [(time in fs, level)] from the PWL sources of a deck, at the middle of each edge."""
    found = {}
    for source in re.findall(r"^V\S+ (\S+)_src 0 pwl\(\n(.*?)\n\+ \)", deck, re.M | re.S):
        node, body = source
        levels = [(0, int(re.match(r"\+ 0 \{(\d)\*vdd\}", body).group(1)))]
        for start, new in re.findall(r"^\+ \{(\S+?)\} \{\d\*vdd\} \{\S+\} \{(\d)\*vdd\}$", body, re.M):
            when = eval(start, {"__builtins__": {}}, {"per": per}) + stimulus.EDGE / 2
            levels.append((round(when * 1e15), int(new)))
        found[node] = levels
    return found


def event_levels(found):
    """node -> [(time in fs, level)] from model events, with each bus split into its bits."""
    levels = {}
    for t, name, value in found:
        width = stimulus.BUSES.get(name)
        bits = [(name, value)] if width is None else [(f"{name}{i}", value >> i & 1) for i in range(width)]
        for node, level in bits:
            series = levels.setdefault(node, [])
            if not series or series[-1][1] != level:
                series.append((t, level))
    return levels


@pytest.mark.parametrize("per", [5e-9, 4e-9])
def test_events_follow_the_search_deck(per):
    words, wake, keys = pattern.read(PATTERN)
    deck = stimulus.search_deck(words, wake, keys, 28)
    found = stimulus.search_events(words, wake, [k[0] for k in keys], 28, per)
    sources = deck_levels(deck, per)
    assert len(sources) == 4 + 16 + 4 * 8 + 8
    assert event_levels(found) == sources
    assert [e[0] for e in found] == sorted(e[0] for e in found)


def test_event_times_and_values():
    words, wake, keys = pattern.read(PATTERN)
    found = stimulus.search_events(words, wake, [k[0] for k in keys], 28, 5e-9)
    text = stimulus.event_text(found, ["test"])
    lines = text.splitlines()
    assert lines[0] == "# test" and lines[1] == "0.000000 rst_n 0"
    assert "26.025000 pd 0" in lines and "26.025000 search 1" in lines and "2.025000 rst_n 1" in lines
    rising = [float(l.split()[0]) for l in lines[1:] if l.endswith(" clk 1")]
    assert rising[:2] == [31.0, 36.0] and len(rising) == stimulus.first_key_edge(28) + len(keys) + 1
    falling = [float(l.split()[0]) for l in lines[1:] if l.endswith(" clk 0") and not l.startswith("0.0")]
    assert falling[0] == 33.0
    # key 0 changes 0.5 ns after the edge before its own, at the middle of its edge
    first = stimulus.first_key_edge(28)
    assert f"{26 + (first - 1) * 5 + 0.525:.6f} key {keys[0][0]}" in lines
    # word 0 is XXXXX0X1: blx holds bit 0 and bly bit 2 while wl0 is high
    assert "0.525000 blx 1" in lines and "0.525000 bly 4" in lines
    assert "0.775000 wl 1" in lines and "1.775000 wl 0" in lines


def test_record_of_random_keys():
    words, wake, _ = pattern.read(PATTERN)
    keys = stimulus.record_keys(500, 7)
    assert keys == stimulus.record_keys(500, 7) and keys != stimulus.record_keys(500, 8)
    record = stimulus.search_events(words, wake, keys, 28, 5e-9)
    pattern_run = stimulus.search_events(words, wake, [0] * 64, 28, 5e-9)
    first_key = (26 + (stimulus.first_key_edge(28) - 1) * 5 + 0.525) * 1e6
    assert [e for e in record if e[0] < first_key] == [e for e in pattern_run if e[0] < first_key]
    changes = [v for t, name, v in record if name == "key" and t >= first_key]
    assert len(changes) == sum(1 for a, b in zip([wake[0]] + keys, keys) if a != b)


def test_event_writer_cli(tmp_path):
    path = tmp_path / "events.txt"
    stimulus.main(["stimulus.py", "--events", str(path), "--period-ns", "4", "--random-keys", "20"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Events of the model") and "20 random keys with seed" in lines[0]
    assert all(len(l.split()) == 3 for l in lines[2:])
    with pytest.raises(SystemExit):
        stimulus.main(["stimulus.py", "--events", str(path), "--period-ns", "0"])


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
