import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {"nwell", "li1", "met1", "met2", "met3", "met4", "met5", "mcon", "via", "via2", "via3", "via4"}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot_layout.py WORK_FOLDER")
    gds = Path(sys.argv[1]) / "results/sky130hd/cal_ctrl/base/6_final.gds"
    layers = Path(os.environ["FLOW_HOME"]) / "platforms/sky130hd/sky130hd.lyp"
    target = ROOT / "doc/plots/cal_ctrl_layout.png"
    for path in (gds, layers):
        if not path.is_file():
            sys.exit(f"plot_layout: missing {path}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # Only wells, metals and vias are drawn, to keep the image small.
    for layer in view.each_layer():
        layer.visible = layer.name.split(".")[0] in SHOWN and ".drawing" in layer.name

    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), 640, 640)
    print(f"wrote {target} ({target.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
