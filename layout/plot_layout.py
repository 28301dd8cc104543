"""Draws a GDS layout to a small PNG with the kit's KLayout layer colours.

Usage: $PYTHON_EXE layout/plot_layout.py build/layout/dac1_array.gds docs/dac1_array.png [width height]

Needs the klayout Python module ($PYTHON_EXE has it) and the sky130A kit under $PDK_ROOT.
Only the layers that the DAC array uses are shown (metal1 to metal5, the MIM cap and its
contact, and the vias), so the picture reads as the array's plan.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer/datatype pairs of sky130 shown in the picture.
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (68, 44), (69, 44),
         (70, 44), (71, 44), (68, 16), (69, 16), (70, 16), (71, 16), (72, 16)}


def main(argv):
    if len(argv) not in (3, 5):
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (900, 640)
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout: {gds} not found (run make layout)")
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv)
