"""Wiring capacitance read from an extracted netlist."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import net_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_caps.spice"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "net_caps.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_known_answer():
    totals = net_caps.net_caps(CASE.read_text())
    # coupling counts on both nets, ground capacitance on one
    assert totals["ml0"] == pytest.approx(12e-15)
    assert totals["ml1"] == pytest.approx(3.75e-15)
    assert totals["match0"] == pytest.approx(1.05e-15)


def test_printed_in_ff_and_ranges():
    result = run(CASE, "ml0", "ml*", "match0")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["ml0 = 12.00", "ml* = 3.75 to 12.00 (2 nets)", "match0 = 1.05"]


def test_units():
    assert net_caps.parse_value("2e-15") == pytest.approx(2e-15)
    assert net_caps.parse_value("800a") == pytest.approx(8e-16)
    assert net_caps.parse_value("1.5p") == pytest.approx(1.5e-12)


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice", "ml0")
    assert result.returncode != 0


def test_unknown_net_fails():
    result = run(CASE, "ml9")
    assert result.returncode != 0
    assert "ml9" in result.stderr


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 ml0 vss ten\n")
    result = run(bad, "ml0")
    assert result.returncode != 0
    bad.write_text("C0 ml0 vss\n")
    assert run(bad, "ml0").returncode != 0
