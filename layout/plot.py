"""PNG of the drawn detector core, from its GDS, with KLayout's Python module.

python3 layout/plot.py build/layout/mmd_core.gds doc/mmd_core.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

COLOURS = {(64, 20): 0xc0c0ff, (65, 20): 0x40c040, (65, 44): 0x208020, (66, 20): 0xd04040,
           (67, 20): 0x9060c0, (68, 20): 0x4080ff, (69, 20): 0xe0a020, (70, 20): 0x40b0b0,
           (71, 20): 0xa0a0a0, (89, 44): 0xff60a0}


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[1], True)
    view.max_hier()
    for props in list(view.each_layer()):
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if props.visible:
            props.fill_color = COLOURS[key]
            props.frame_color = COLOURS[key]
            props.dither_pattern = 5
    view.zoom_fit()
    view.save_image(argv[2], 900, 900)


if __name__ == "__main__":
    main(sys.argv)
