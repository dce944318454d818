"""The implant enclosure check: known shapes, the drawn blocks, a planted fault and bad input."""
import pathlib
import shutil
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "layout" / "implant_check.py"
sys.path.insert(0, str(ROOT / "layout"))
from gds_cell import DIFF, NSDM, PSDM, TAP  # noqa: E402


def run(*paths):
    return subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True)


def write(path, shapes, extra_top=False):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("top")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    if extra_top:
        lib.new_cell("other").add(gdstk.rectangle((5, 5), (6, 6), layer=68, datatype=20))
    lib.write_gds(str(path))
    return path


def misses(result):
    """(rule, x, y, width, height) of each reported miss."""
    found = []
    for line in result.stdout.splitlines():
        if " at (" not in line:
            continue
        rule = line.split(": ")[1]
        place, size = line.split(" at (")[1].split("), ")
        x, y = (float(v) for v in place.split(", "))
        w, h = (float(v) for v in size.removesuffix(" um").split(" by "))
        found.append((rule, x, y, w, h))
    return found


def test_enclosed_diffusion_passes(tmp_path):
    gds = write(tmp_path / "a.gds", [(DIFF, (0, 0, 1, 1)), (NSDM, (-0.125, -0.125, 1.125, 1.125))])
    result = run(gds)
    assert result.returncode == 0, result.stdout
    assert "0 implant enclosure misses" in result.stdout


def test_flush_edge_reported_on_its_own_side(tmp_path):
    gds = write(tmp_path / "a.gds", [(DIFF, (0, 0, 1, 1)), (NSDM, (-0.125, -0.125, 1.0, 1.125))])
    result = run(gds)
    assert result.returncode == 1
    ((rule, x, y, w, h),) = misses(result)
    assert rule == "nsd.5a"
    assert (x, y) == pytest.approx((1.0625, 0.5), abs=0.002)
    assert w == pytest.approx(0.125, abs=0.002)


def test_half_the_enclosure_is_a_miss(tmp_path):
    gds = write(tmp_path / "a.gds", [(DIFF, (0, 0, 1, 1)), (NSDM, (-0.0625, -0.125, 1.125, 1.125))])
    ((rule, x, _, w, _),) = misses(run(gds))
    assert rule == "nsd.5a"
    assert x == pytest.approx(-0.094, abs=0.002)
    assert w == pytest.approx(0.0625, abs=0.002)


def test_p_tap_flush_at_the_bottom(tmp_path):
    gds = write(tmp_path / "a.gds", [(TAP, (0, 0, 0.41, 1)), (PSDM, (-0.125, 0, 0.535, 1.125))])
    ((rule, x, y, _, h),) = misses(run(gds))
    assert rule == "psd.5a"
    assert (x, y) == pytest.approx((0.205, -0.0625), abs=0.002)
    assert h == pytest.approx(0.125, abs=0.002)


def test_butting_edge_passes(tmp_path):
    gds = write(tmp_path / "a.gds", [(DIFF, (0, 0, 1, 1)), (NSDM, (-0.125, -0.125, 1.0, 1.125)),
                                     (TAP, (1.0, 0, 1.41, 1)), (PSDM, (1.0, -0.125, 1.535, 1.125))])
    result = run(gds)
    assert result.returncode == 0, result.stdout


def test_other_implant_without_a_butting_tap_is_a_miss(tmp_path):
    gds = write(tmp_path / "a.gds", [(DIFF, (0, 0, 1, 1)), (NSDM, (-0.125, -0.125, 1.0, 1.125)),
                                     (PSDM, (1.0, -0.125, 1.535, 1.125))])
    ((rule, x, _, _, _),) = misses(run(gds))
    assert (rule, round(x, 3)) == ("nsd.5a", 1.062)


def test_diffusion_under_no_implant(tmp_path):
    gds = write(tmp_path / "a.gds", [(DIFF, (0, 0, 1, 1))])
    result = run(gds)
    assert result.returncode == 1
    assert [m[0] for m in misses(result)] == ["n/psd"]


@pytest.mark.parametrize("script", ["mmd_core", "tcam_array", "vres_block"])
def test_drawn_blocks_have_no_miss(tmp_path, script):
    gds = tmp_path / f"{script}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{script}.py"), str(gds)], check=True)
    result = run(gds)
    assert result.returncode == 0, result.stdout


def test_planted_flush_driver_taps_are_found(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "driver_tap_implant_flush.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "tcam_array.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "tcam_array.py"), str(gds)], check=True)
    found = misses(run(gds))
    assert sorted(m[0] for m in found) == ["nsd.5a"] + ["psd.5a"] * 4
    # at the array's two ends only: left of x = 0 and right of the last driver
    assert {round(m[1], 2) for m in found} == {-0.06, 75.66}


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(tmp_path / "none.gds").returncode == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert run(garbled).returncode == 2
    assert run().returncode != 0


def test_two_top_cells_fail(tmp_path):
    gds = write(tmp_path / "a.gds", [(DIFF, (0, 0, 1, 1)), (NSDM, (-0.125, -0.125, 1.125, 1.125))],
                extra_top=True)
    result = run(gds)
    assert result.returncode == 2
    assert "2 top cells" in result.stdout
