import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main(gds, png, size):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # Only wells, diffusion, poly and the routing layers, so that the devices and their wiring read.
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    box = box.enlarged(box.width() * 0.02, box.height() * 0.02)
    scale = size / max(box.width(), box.height())
    view.save_image_with_options(str(png), round(box.width() * scale), round(box.height() * scale), 0, 0, 0, box, False)


if __name__ == "__main__":
    for block in sys.argv[1:]:
        main(ROOT / "build" / "gds" / f"{block}.gds", ROOT / "doc" / "plots" / f"{block}_layout.png", 900)
