import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import phase_cost  # noqa: E402

DECK = """* deck
V1 a 0 1
.tran 0.1n 10n
.control
run
wrdata out.txt v(a)
.endc
.end
"""


def counters(points, iterations, elapsed, load):
    return (f"Total elapsed time (seconds) = {elapsed} \n"
            f"Transient iterations = {iterations}\nTransient timepoints = {points}\n"
            "Rejected timepoints = 2\nMatrix load time = {load}\nMatrix factor time = 0.5\n"
            "Matrix solve time = 0.25\nTransient analysis time = {elapsed}\n").replace(
                "{load}", str(load)).replace("{elapsed}", str(elapsed))


def test_stops_replace_the_run():
    text = phase_cost.profiled(DECK, phase_cost.parse_stops(["writes=2e-9", "wake=5e-9"]))
    lines = text.splitlines()
    assert lines.count("run") == 1 and lines.count("resume") == 2
    assert lines.index("stop when time > 2e-09") < lines.index("run") < lines.index("stop when time > 5e-09")
    assert lines[-3] == "wrdata out.txt v(a)"


@pytest.mark.parametrize("stops", [["a=2e-9", "b=1e-9"], ["a2e-9"], ["a=soon"]])
def test_bad_stops_fail(stops):
    with pytest.raises(ValueError):
        phase_cost.parse_stops(stops)


def test_phases_are_differences():
    log = ("phase_end writes 2e-09\n" + counters(100, 300, 10.0, 8.0)
           + "phase_end end\n" + counters(160, 420, 25.0, 20.0))
    rows = dict(phase_cost.per_phase(phase_cost.read_counters(log)[0]))
    assert rows["writes"]["timepoints"] == 100 and rows["end"]["timepoints"] == 60
    assert rows["end"]["iterations"] == 120
    assert rows["end"]["load_s"] == pytest.approx(12.0)
    assert rows["end"]["elapsed_s"] == pytest.approx(15.0)


def test_missing_counter_fails():
    log = "phase_end writes 2e-09\nTransient timepoints = 5\n"
    with pytest.raises(ValueError):
        phase_cost.read_counters(log)
    with pytest.raises(ValueError):
        phase_cost.read_counters("no marks here\n")


def test_prepare_copies_the_run_settings(tmp_path):
    run = tmp_path / "sim" / "spec" / "search" / "slow"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(DECK)
    (run / "cells.spice").write_text("* cells\n")
    with pytest.raises(FileNotFoundError):
        phase_cost.prepare(run / "run.sp", tmp_path / "out", [("a", 1e-9)])
    (tmp_path / "sim" / "spice").mkdir()
    (tmp_path / "sim" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    phase_cost.prepare(run / "run.sp", tmp_path / "out", [("a", 1e-9)])
    assert (tmp_path / "out" / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    assert "stop when time > 1e-09" in (tmp_path / "out" / "run.sp").read_text()


def test_prepare_finds_the_cells_of_a_command_bench(tmp_path):
    run = tmp_path / "sim" / "spec" / "search" / "slow"
    (run / "transistors").mkdir(parents=True)
    (tmp_path / "sim" / "spice").mkdir()
    (tmp_path / "sim" / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (run / "transistors" / "run.sp").write_text(DECK)
    with pytest.raises(FileNotFoundError):
        phase_cost.prepare(run / "transistors" / "run.sp", tmp_path / "out", [("a", 1e-9)])
    (run / "cells.spice").write_text("* cells one folder up\n")
    phase_cost.prepare(run / "transistors" / "run.sp", tmp_path / "out", [("a", 1e-9)])
    assert (tmp_path / "out" / "cells.spice").read_text() == "* cells one folder up\n"


LIMITS = """
[[spec]]
name = "search_tt"
figure = "search.errors"
max = 0
[[spec]]
name = "wakeup_vres"
figure = "search.vres_error_mv"
max = 10
[[spec]]
name = "latency"
figure = "search.latency_ns"
max = 3.5
[[spec]]
name = "latency_250"
figure = "search.latency_ns"
max = 2.0
at = {period_ns = 4}
[[spec]]
name = "power"
figure = "power.avg_mw"
max = 4
"""


def judged(before, after, limits_text=LIMITS):
    limits = phase_cost.row_limits(limits_text, "search")
    return {row[0]: row for row in phase_cost.compare(before, after, limits)}


def test_printed_figures_are_read():
    log = "ngspice done\nerrors = 0\nlatency_ns = 3.4538\nvres_error_mv = 2.5e+00\nnote: x = y\n"
    assert phase_cost.printed_figures(log) == {"errors": 0.0, "latency_ns": 3.4538, "vres_error_mv": 2.5}


def test_limits_keep_the_bench_rows_at_their_own_conditions():
    limits = phase_cost.row_limits(LIMITS, "search")
    assert limits == {"errors": ("max", 0.0), "vres_error_mv": ("max", 10.0), "latency_ns": ("max", 3.5)}


@pytest.mark.parametrize("order", [(3.5, 3.6), (3.6, 3.5)])
def test_the_tighter_of_two_rows_is_taken(order):
    text = "".join(f'[[spec]]\nfigure = "search.latency_ns"\nmax = {bound}\n' for bound in order)
    assert phase_cost.row_limits(text, "search")["latency_ns"] == ("max", 3.5)


def test_row_figure_may_move_by_its_margin_share():
    # vres_error_mv 2.5 against 10: 5% of the margin is 0.375 mV, 1% of itself 0.025 mV
    rows = judged({"vres_error_mv": 2.5}, {"vres_error_mv": 2.85})
    assert rows["vres_error_mv"][4] == pytest.approx(0.375) and rows["vres_error_mv"][5]
    assert not judged({"vres_error_mv": 2.5}, {"vres_error_mv": 2.1})["vres_error_mv"][5]


def test_row_figure_near_its_limit_may_move_by_one_percent():
    # latency 3.454 against 3.5: 1% is 34.5 ps, 5% of the margin only 2.3 ps
    rows = judged({"latency_ns": 3.454}, {"latency_ns": 3.48})
    assert rows["latency_ns"][4] == pytest.approx(0.03454) and rows["latency_ns"][5]
    assert not judged({"latency_ns": 3.454}, {"latency_ns": 3.49})["latency_ns"][5]


def test_segments_may_move_by_ten_ps_either_way():
    assert judged({"seg_sclk_ns": 0.30}, {"seg_sclk_ns": 0.309})["seg_sclk_ns"][5]
    assert not judged({"seg_sclk_ns": 0.30}, {"seg_sclk_ns": 0.311})["seg_sclk_ns"][5]
    assert not judged({"seg_sclk_ns": 0.311}, {"seg_sclk_ns": 0.30})["seg_sclk_ns"][5]


def test_a_changed_search_result_fails():
    assert judged({"errors": 0}, {"errors": 0})["errors"][5]
    assert not judged({"errors": 0}, {"errors": 1})["errors"][5]


def test_other_figures_may_move_by_one_percent():
    assert judged({"ml_min_at_pre_v": 1.6}, {"ml_min_at_pre_v": 1.61})["ml_min_at_pre_v"][5]
    assert not judged({"ml_min_at_pre_v": 1.6}, {"ml_min_at_pre_v": 1.62})["ml_min_at_pre_v"][5]


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ValueError):
        judged({"errors": 0, "latency_ns": 3.4}, {"errors": 0})
    with pytest.raises(ValueError):
        phase_cost.printed_figures("Traceback (most recent call last):\nerrors: none\n")


def test_comparison_verdict(capsys):
    rows = phase_cost.compare({"seg_sclk_ns": 0.3}, {"seg_sclk_ns": 0.32}, {})
    assert not phase_cost.print_comparison(rows)
    assert "outside the rule: seg_sclk_ns" in capsys.readouterr().out
