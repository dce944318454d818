"""The drawn array's ports and its equal-length match wires."""
import pathlib
import subprocess
import sys

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import tcam_array  # noqa: E402


def schematic_ports():
    ports, inside = [], False
    for line in (ROOT / "spice" / "tcam_array.spice").read_text().splitlines():
        if line.startswith(".subckt tcam_array"):
            ports, inside = line.split()[2:], True
        elif inside and line.startswith("+"):
            ports += line[1:].split()
        elif inside:
            break
    return ports


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "tcam_array.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "tcam_array.py"), str(out)], check=True)
    lib = gdstk.read_gds(str(out))
    return {cell.name: cell for cell in lib.cells}["tcam_array"]


def test_every_port_labelled_at_an_edge(drawn):
    (x0, y0), (x1, y1) = drawn.bounding_box()
    labels = {}
    for label in drawn.labels:
        labels.setdefault(label.text, []).append(label.origin)
    ports = schematic_ports()
    assert len(ports) == 79
    for port in ports:
        assert port in labels, port
        x, y = labels[port][0]
        assert min(x - x0, x1 - x, y - y0, y1 - y) < 0.3, port


def test_match_wires_routed_to_one_length():
    cell = tcam_array.Cell("scratch")
    _, lengths = tcam_array.match_wires(cell, 0.0)
    assert len(lengths) == tcam_array.WORDS
    # the serpentines' legs sit on the 5 nm grid
    assert max(lengths) - min(lengths) < 0.05
    # the longest climb sets the length: word 0 from its row to the lowest port
    climb = abs(tcam_array.Y_PORTS - 7.5 * 1.7 - tcam_array.S_MATCH)
    assert lengths[0] == pytest.approx(max(lengths), abs=0.05)
    assert lengths[0] - climb > 0


def test_missing_output_name_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "tcam_array.py")], capture_output=True)
    assert result.returncode != 0
