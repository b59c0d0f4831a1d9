import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "trigger_core.gds")
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
PNG = os.path.join(ROOT, "doc", "plots", "trigger_core_layout.png")


def main():
    for path in (GDS, LAYERS):
        if not os.path.isfile(path):
            print(f"missing {path}; run make layout first", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(PNG, 1200, round(1200 * box.height() / box.width()) + 60)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
