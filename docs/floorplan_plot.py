# Generates docs/BLOCK/floorplan.png from build/gds/BLOCK.gds (`make`), with KLayout's Python
# module: run from the repository root as `$PYTHON_EXE docs/floorplan_plot.py [BLOCK]`
# (lowpass1 when no block is named).
# The PNG is generated: do not edit it by hand; rerun this script after the layout changes.
import sys

import klayout.db as db
import klayout.lay as lay

BLOCK = sys.argv[1] if len(sys.argv) > 1 else "lowpass1"
GDS = f"build/gds/{BLOCK}.gds"
PNG = f"docs/{BLOCK}/floorplan.png"

# layer, datatype, name, fill colour, outline only
LAYERS = [
    (32, 0, "nBuLay", 0x9999CC, False),
    (31, 0, "NWell", 0xCCCC66, False),
    (1, 0, "Activ", 0x33AA33, False),
    (5, 0, "GatPoly", 0xDD3333, False),
    (30, 0, "Metal3", 0x3366FF, False),
    (50, 0, "Metal4", 0xFF9900, False),
    (36, 0, "MIM", 0x000000, True),
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, True)
    for layer, datatype, name, colour, outline in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if outline else 0
        props.width = 2 if outline else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 900, 700)
    box = view.cellview(0).layout().top_cell().dbbox()
    print(f"wrote {PNG}: {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
