import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import blocks  # noqa: E402
import measure_search  # noqa: E402
import search  # noqa: E402
from test_measure_search import FIRST, VDD, synthetic  # noqa: E402


# key results against the search figures
def test_key_results_agree_with_search_figures():
    words, wake, keys, table = synthetic(latency=2.2e-9, wrong=5)
    fig = measure_search.search_figures(table, words, wake, keys, VDD, FIRST)
    results = measure_search.key_results(table, VDD, FIRST, len(keys))
    errors = sum(not ready or got != k[1:] for k, (got, ready, _) in zip(keys, results))
    assert errors == fig["errors"] == 1
    assert max(r[2] for r in results) * 1e9 == pytest.approx(fig["latency_ns"], abs=1e-6)
    assert max(r[2] for r in results) == pytest.approx(2.2e-9, abs=0.05e-9)


def test_key_results_need_enough_edges():
    _, _, keys, table = synthetic()
    with pytest.raises(ValueError):
        measure_search.key_results(table, VDD, FIRST, len(keys) + 5)


# comparison
def result(addr, latency_ns):
    return ((addr, 1, 0), True, latency_ns * 1e-9)


def test_compare_counts_mismatches_and_latency_error():
    transistors = [result(3, 2.0), result(5, 3.0)]
    modelled = [result(3, 2.4), result(6, 2.7)]
    fig = search.compare(transistors, modelled)
    assert fig["model_mismatches"] == 1
    # worst 2.7 ns against worst 3.0 ns
    assert fig["model_latency_error_pct"] == pytest.approx(10.0)
    assert fig["model_latency_ns"] == pytest.approx(2.7)


def test_compare_takes_each_worst_in_either_order():
    transistors = [result(1, 3.0), result(1, 2.0)]
    modelled = [result(1, 2.0), result(1, 3.6)]
    assert search.compare(transistors, modelled)["model_latency_error_pct"] == pytest.approx(20.0)
    assert search.compare(modelled, transistors)["model_latency_error_pct"] == pytest.approx(100 * 0.6 / 3.6)


def test_compare_refuses_unequal_records():
    with pytest.raises(ValueError):
        search.compare([result(1, 2.0)], [])
    with pytest.raises(ValueError):
        search.compare([], [])


# block decks
SEQ = """clk_to_sl_en_ns = 0.41
clk_to_pre_n_ns = 0.45
ml_done_to_match_en_ns = 0.21
ml_done_to_pe_strobe_ns = 0.30
match_en_to_mmrst_ns = 0.08
done_to_sclk_ns = 0.35
stall_to_sclk_ns = 0.9
sclk_to_strobe_low_ns = 0.3
sclk_to_sl_en_low_ns = 0.13
sclk_to_pre_n_low_ns = 0.31
ml_done_low_to_fin_low_ns = 0.22
"""
ARRAY = "ml_done_ns = 0.86\nmiss_ns = 0.6\nmatch_ns = 0.1\nreplica_precharge_ns = 0.64\nerrors = 0\n"
PE = "pe_done_ns = 1.17\naddr_0_ns = 0.5\naddr_3_ns = 0.7\naddr_12_ns = 0.8\naddr_15_ns = 1.0\nout_ns = 0.36\n"
VRES = "vres_v = 1.096\nstart_ns = -2\nslew_v_per_ns = 0.03\ntau_ns = 10.7\n"
# the discrim deck's first four races; all 16 (1.0 ns) is faster than words 0 and 15 (1.1 ns)
DISCRIM = "\n".join(
    f"race {k} words {w}: multi {int(k > 1)}, race_done after {t}e-09 s, gap 1e-10 s, race_done at 1e-9 s, "
    f"match_en to race_done {t}e-09 s"
    for k, (w, t) in enumerate((("none", 0.7), ("15", 0.9), ("0+15", 1.1), ("all", 1.0))))


def logs():
    return {"seq": SEQ, "array": ARRAY, "pe": PE, "vres": VRES, "discrim": DISCRIM}


def test_parameters_map_each_figure():
    params = blocks.parameters(logs(), 1.62, 28)
    assert params["t_clk_sl_en"] == 0.41
    assert params["t_sl_en_ml_done"] == 0.86
    assert params["t_sl_en_miss"] == 0.6
    assert params["t_strobe_addr_12"] == 0.8
    assert params["t_race_0"] == pytest.approx(0.7)
    assert params["t_race_2"] == pytest.approx(1.1)
    assert params["t_race_16"] == pytest.approx(1.0)
    assert params["vres_final"] == 1.096
    # a fitted start before the release is taken as the release
    assert params["vres_delay"] == 0.0
    assert params["wake_cycles"] == 28 and params["vdd"] == 1.62
    assert set(params) == set(blocks.FROM_DECKS) | {"vdd", "wake_cycles"} | {
        f"t_race_{n}" for n in blocks.RACE_COUNTS}


def test_parameters_fail_on_a_missing_figure():
    broken = logs()
    broken["array"] = broken["array"].replace("miss_ns = 0.6\n", "")
    with pytest.raises(ValueError, match="miss_ns"):
        blocks.parameters(broken, 1.62, 28)


def test_parameters_fail_on_a_garbled_or_missing_race():
    broken = logs()
    broken["discrim"] = "\n".join(DISCRIM.splitlines()[:3])
    with pytest.raises(ValueError):
        blocks.parameters(broken, 1.62, 28)
    broken["discrim"] = DISCRIM.replace("race_done after 1.1e-09", "race_done after nan")
    with pytest.raises(ValueError):
        blocks.parameters(broken, 1.62, 28)
    broken["discrim"] = DISCRIM.replace("race_done after 1.1e-09", "race_done after -1.1e-09")
    with pytest.raises(ValueError):
        blocks.parameters(broken, 1.62, 28)
    # a count raced twice, or a count's words missing, fails
    broken["discrim"] = DISCRIM.replace("words all:", "words 0+15:")
    with pytest.raises(ValueError, match="twice"):
        blocks.parameters(broken, 1.62, 28)
    broken["discrim"] = DISCRIM.replace("words 15:", "words 14:")
    with pytest.raises(ValueError, match="words 15"):
        blocks.parameters(broken, 1.62, 28)


def test_races_are_read_by_words_not_order():
    # the all-16 and two-word races swapped in order keep their counts
    lines = DISCRIM.splitlines()
    swapped = "\n".join([lines[0], lines[1], lines[3], lines[2]])
    params = blocks.races(swapped)
    assert params["t_race_2"] == pytest.approx(1.1) and params["t_race_16"] == pytest.approx(1.0)
    # other words' races beside the four are not read
    more = DISCRIM + "\nrace 4 words 0: multi 0, race_done after 0.5e-09 s, gap 1e-10 s,"
    assert blocks.races(more) == blocks.races(DISCRIM)


def test_model_block_run_stops_the_discrim_deck_after_four_races(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    own = {f"SIGNOFF_{k.upper()}": v for k, v in blocks.DECK_PARAMS["discrim"].items()}
    text = blocks.assemble(ROOT / "benches" / "discrim.sp", tmp_path / "header.spice", netlist, own)
    assert ".param races=4" in text.splitlines()
    assert ".param races = 38" in blocks.assemble(ROOT / "benches" / "discrim.sp", tmp_path / "header.spice",
                                                  netlist, {}).splitlines()


def test_parameters_fail_on_a_non_positive_delay():
    broken = logs()
    broken["seq"] = broken["seq"].replace("clk_to_sl_en_ns = 0.41", "clk_to_sl_en_ns = -0.41")
    with pytest.raises(ValueError, match="t_clk_sl_en"):
        blocks.parameters(broken, 1.62, 28)


def test_assemble_drops_listed_cells_only(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('* title\n.include "$ROOT/spice/pe_cell.spice"\n.include "$ROOT/spice/pe.spice"\nR1 a 0 1k\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pe_cell a b\n.ends\n")
    text = blocks.assemble(deck, tmp_path / "header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1].endswith("header.spice") and lines[2].endswith("cells.spice")
    assert "pe_cell.spice" not in text
    assert f'.include "{ROOT}/spice/pe.spice"' in text


def test_assemble_takes_the_runs_parameter(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param out_load_ff=20\n.param tp=5n\nC1 q 0 {out_load_ff*1e-15}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    swept = blocks.assemble(deck, tmp_path / "header.spice", netlist, {"SIGNOFF_OUT_LOAD_FF": "5.0"})
    assert ".param out_load_ff=5.0" in swept.splitlines()
    assert ".param out_load_ff=20" not in swept
    assert ".param tp=5n" in swept.splitlines()
    plain = blocks.assemble(deck, tmp_path / "header.spice", netlist, {})
    assert ".param out_load_ff=20" in plain.splitlines()


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        blocks.environment()


def fake_ngspice(tmp_path, monkeypatch, printed, status=0):
    """An ngspice on PATH that prints the given log and exits with the given status; a
    second call replaces the first one's."""
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    tool = tools / "ngspice"
    tool.write_text(f"#!/bin/sh\ncat <<'LOG'\n{printed}\nLOG\nexit {status}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def test_simulate_writes_no_start_up_file_and_returns_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "\nNote: Compatibility modes selected: hs a\n\nt_ns = 1.5")
    log = blocks.simulate("* deck\n.end\n", tmp_path / "runs", "deck")
    assert blocks.figures(log) == {"t_ns": 1.5}
    assert not (tmp_path / "runs" / "deck" / ".spiceinit").exists()
    assert (tmp_path / "runs" / "deck" / "run.sp").read_text() == "* deck\n.end\n"


def test_simulate_fails_without_the_kits_compatibility_mode(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "\nNote: No compatibility mode selected!\n\nt_ns = 1.5")
    with pytest.raises(RuntimeError, match="compatibility mode"):
        blocks.simulate("* deck\n.end\n", tmp_path / "runs", "deck")


def test_simulate_fails_on_an_error_or_a_failed_exit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Compatibility modes selected: hs a\nError: no such vector", 0)
    with pytest.raises(RuntimeError, match="reported an error"):
        blocks.simulate("* deck\n.end\n", tmp_path / "a", "deck")
    fake_ngspice(tmp_path, monkeypatch, "Note: Compatibility modes selected: hs a", 1)
    with pytest.raises(RuntimeError, match="exit 1"):
        blocks.simulate("* deck\n.end\n", tmp_path / "b", "deck")


# the deck cache shared by the search bench and the model bench at one corner
def counting_ngspice(tmp_path, monkeypatch, printed, status=0):
    """An ngspice that adds a line to calls.txt, writes out.txt beside the deck, prints the
    given log and exits with the given status."""
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    tool = tools / "ngspice"
    calls = tmp_path / "calls.txt"
    tool.write_text(f"#!/bin/sh\necho run >> {calls}\necho 1 2 > out.txt\n"
                    f"cat <<'LOG'\n{printed}\nLOG\nexit {status}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return calls


GOOD_LOG = "Note: Compatibility modes selected: hs a\nt_ns = 1.5"


def deck_with(tmp_path, included, title="* deck"):
    """A deck that includes one file, written with the given text."""
    (tmp_path / "part.spice").write_text(included)
    return f"{title}\n.include {tmp_path / 'part.spice'}\n.end\n"


def test_a_second_run_of_one_deck_copies_the_first(tmp_path, monkeypatch):
    calls = counting_ngspice(tmp_path, monkeypatch, GOOD_LOG)
    cache = tmp_path / "cache"
    deck = deck_with(tmp_path, "R1 a 0 1k\n")
    first = blocks.simulate_once(deck, tmp_path / "search", "array", cache)
    second = blocks.simulate_once(deck, tmp_path / "model", "array", cache)
    assert first == second and blocks.figures(second) == {"t_ns": 1.5}
    assert calls.read_text().count("run") == 1
    assert (tmp_path / "model" / "array" / "out.txt").read_text() == "1 2\n"
    assert (tmp_path / "model" / "array" / "run.sp").read_text() == deck
    assert "not simulated here" in (tmp_path / "model" / "array" / "cached.txt").read_text()
    assert not (tmp_path / "search" / "array" / "cached.txt").exists()


def test_a_changed_included_file_runs_again(tmp_path, monkeypatch):
    calls = counting_ngspice(tmp_path, monkeypatch, GOOD_LOG)
    cache = tmp_path / "cache"
    blocks.simulate_once(deck_with(tmp_path, "R1 a 0 1k\n"), tmp_path / "a", "array", cache)
    blocks.simulate_once(deck_with(tmp_path, "R1 a 0 2k\n"), tmp_path / "b", "array", cache)
    assert calls.read_text().count("run") == 2


def test_comments_change_no_key_and_a_value_does():
    included = "* cells of bench search\nR1 a 0 1k\n"
    key = blocks._netlist_digest(included)
    assert blocks._netlist_digest("* cells of bench model\nR1 a 0 1k\n") == key
    assert blocks._netlist_digest("* cells of bench search\nR1 a 0 1.1k\n") != key
    assert blocks._netlist_digest(included.replace("1k", "1k\nC1 a 0 1f")) != key


def test_the_projects_folder_changes_no_key():
    text = f".param f=1\n* {blocks.ROOT}/x\nR1 a 0 1k $ {blocks.ROOT}\n"
    assert blocks._netlist_digest(text) == blocks._netlist_digest(text.replace(str(blocks.ROOT), "$ROOT"))


LIBRARY = """* the cells of a bench
.subckt cell a b
R1 a b 1k
.ends
.subckt row a b
X1 a m cell
X2 m b cell
.ends
.subckt other a b
C1 a b 1f
.ends
"""


def library_deck(tmp_path, library, top="X1 in 0 row\n"):
    (tmp_path / "cells.spice").write_text(library)
    return f"* deck\n.include {tmp_path / 'cells.spice'}\n{top}.end\n"


def test_only_the_subcircuits_that_a_deck_reaches_make_its_key(tmp_path):
    key = blocks._netlist_digest(library_deck(tmp_path, LIBRARY))
    # a cell that the deck does not place
    assert blocks._netlist_digest(library_deck(tmp_path, LIBRARY.replace("1f", "2f"))) == key
    # the placed cell, and a cell that it places in turn
    assert blocks._netlist_digest(library_deck(tmp_path, LIBRARY.replace("X2 m b cell", "X2 b m cell"))) != key
    assert blocks._netlist_digest(library_deck(tmp_path, LIBRARY.replace("1k", "2k"))) != key
    # another top cell, and a line outside every definition
    assert blocks._netlist_digest(library_deck(tmp_path, LIBRARY, "X1 in 0 other\n")) != key
    assert blocks._netlist_digest(library_deck(tmp_path, LIBRARY + ".param p=1\n")) != key


def test_a_file_that_includes_itself_fails(tmp_path):
    (tmp_path / "loop.spice").write_text(f".include {tmp_path / 'loop.spice'}\n")
    with pytest.raises(ValueError, match="includes itself"):
        blocks._netlist_digest(f"* deck\n.include {tmp_path / 'loop.spice'}\n")


def test_a_failed_run_files_nothing(tmp_path, monkeypatch):
    calls = counting_ngspice(tmp_path, monkeypatch, "Note: Compatibility modes selected: hs a", 1)
    cache = tmp_path / "cache"
    deck = deck_with(tmp_path, "R1 a 0 1k\n")
    for folder in ("a", "b"):
        with pytest.raises(RuntimeError, match="exit 1"):
            blocks.simulate_once(deck, tmp_path / folder, "array", cache)
    assert calls.read_text().count("run") == 2


def test_a_missing_included_file_fails(tmp_path, monkeypatch):
    counting_ngspice(tmp_path, monkeypatch, GOOD_LOG)
    with pytest.raises(FileNotFoundError):
        blocks.simulate_once(f"* deck\n.include {tmp_path / 'none.spice'}\n.end\n", tmp_path / "a",
                             "array", tmp_path / "cache")


def test_the_start_up_file_makes_the_key_but_not_the_projects_folder_in_it(tmp_path, monkeypatch):
    counting_ngspice(tmp_path, monkeypatch, GOOD_LOG)
    keys = []
    for folder, line in (("a", blocks.ROOT), ("b", "$ROOT"), ("c", "elsewhere")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( '{line}' )\n")
        keys.append(blocks.deck_key("* deck\n.end\n", tmp_path, {**os.environ, "SPICE_USERINIT_DIR": str(tmp_path / folder)}))
    assert keys[0] == keys[1] != keys[2]
