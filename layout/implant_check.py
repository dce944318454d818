"""Implant enclosure of every diffusion and tap in a drawn block, flattened from its top cell.

python3 layout/implant_check.py build/layout/tcam_array.gds [more.gds ...]

The kit's rules nsd.5a and psd.5a ask nsdm and psdm to enclose the diffusion and tap of their
own type by 0.125 um, except at a butting edge, where the other type's diffusion or tap
shares the edge. The kit's KLayout manufacturing deck, which the sign-off runs, holds neither
rule, and its Magic rules pass a tap whose implant ends flush with it at a layout's edge
(the planted fault tests/faults/driver_tap_implant_flush.patch draws such taps). This script
holds every diffusion and tap to the 0.125 um, and reports area that no implant covers too.

Prints one line for each miss with its place, in the cell's own um, and a total a file.
Exit 0 with no miss, 1 with a miss, 2 for a file that can't be read or has no single top cell.
"""
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from gds_cell import DIFF, NSDM, PSDM, TAP  # noqa: E402  the kit's layer pairs, as drawn
ENCLOSURE = 0.125
RULES = (("nsd.5a", "nsdm", "min. enclosure of diffusion or tap by nsdm: 0.125 um"),
         ("psd.5a", "psdm", "min. enclosure of diffusion or tap by psdm: 0.125 um"))


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise ValueError(f"{path}: can't be read: {err}") from err
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")

    def region(key):
        index = layout.find_layer(*key)
        if index is None:
            return db.Region()
        return db.Region(tops[0].begin_shapes_rec(index)).merged()

    return layout.dbu, {name: region(key) for name, key in
                        (("diff", DIFF), ("tap", TAP), ("nsdm", NSDM), ("psdm", PSDM))}


def misses(dbu, layers):
    """(rule, message, x0, y0, x1, y1) of each region that lacks its implant, in um."""
    grow = int(round(ENCLOSURE / dbu))
    difftap = (layers["diff"] + layers["tap"]).merged()
    found = []
    for (rule, own, message), other in zip(RULES, ("psdm", "nsdm")):
        typed = difftap & layers[own]
        opposite = difftap & layers[other]
        # the band 0.125 um round each diffusion of this type that its implant must cover,
        # less the other type's diffusion and tap that butt it, with their own band
        band = typed.sized(grow) - typed
        bare = band - layers[own] - opposite.interacting(typed).sized(grow)
        found += [(rule, message, box) for box in (p.bbox() for p in bare.merged().each())]
    unimplanted = difftap - layers["nsdm"] - layers["psdm"]
    found += [("n/psd", "diffusion or tap under no implant", p.bbox()) for p in unimplanted.merged().each()]
    return [(rule, message, b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
            for rule, message, b in found]


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    status = 0
    for path in argv[1:]:
        try:
            dbu, layers = read(path)
        except ValueError as err:
            print(err)
            return 2
        found = misses(dbu, layers)
        for rule, message, x0, y0, x1, y1 in found:
            print(f"{path}: {rule}: {message} at ({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f}),"
                  f" {x1 - x0:.3f} by {y1 - y0:.3f} um")
        print(f"{path}: {len(found)} implant enclosure misses")
        status = max(status, 1 if found else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
