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
