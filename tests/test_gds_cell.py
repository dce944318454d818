import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import gds_cell  # noqa: E402


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.cell.polygons if (p.layer, p.datatype) == layer]


def test_rect_orders_its_corners_and_snaps_on_a_grid():
    plain = gds_cell.Cell("plain")
    plain.rect(gds_cell.MET1, 1.0, 2.0, 0.0, 0.5)
    (x0, y0), (x1, y1) = boxes(plain, gds_cell.MET1)[0]
    assert (x0, y0, x1, y1) == pytest.approx((0.0, 0.5, 1.0, 2.0))
    gridded = gds_cell.Cell("gridded", grid=0.005)
    gridded.rect(gds_cell.MET2, 0.0012, 0.0, 0.1031, 0.2)
    (x0, _), (x1, _) = boxes(gridded, gds_cell.MET2)[0]
    assert (x0, x1) == pytest.approx((0.0, 0.105))


def test_contact_column_fills_the_edge():
    c = gds_cell.Cell("column")
    first, last = c.contact_column(0.0, 0.0, 1.0)
    licons = boxes(c, gds_cell.LICON)
    # 1.0 um of edge takes three licons at 0.34 um pitch, centred
    assert len(licons) == 3
    assert last - first == pytest.approx(0.68)
    assert (first + last) / 2 == pytest.approx(0.5)
    assert len(boxes(c, gds_cell.MCON)) == 2 and len(boxes(c, gds_cell.MET1)) == 1
    bare = gds_cell.Cell("bare")
    bare.contact_column(0.0, 0.0, 1.0, metal=False)
    assert boxes(bare, gds_cell.MCON) == [] and boxes(bare, gds_cell.MET1) == []


def test_labels_go_on_the_label_and_pin_purposes():
    c = gds_cell.Cell("ports")
    c.label("vdd", gds_cell.MET4, 1.0, 2.0)
    assert sorted((lab.text, lab.layer, lab.texttype) for lab in c.cell.labels) == [("vdd", 71, 5), ("vdd", 71, 16)]
