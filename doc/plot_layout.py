import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
CELLS = {"trigger_core": 1200, "vdd5_clamp": 900}     # picture width in pixels


def draw(cell, width):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", "plots", f"{cell}_layout.png")
    if not os.path.isfile(gds):
        print(f"missing {gds}; run make layout first", file=sys.stderr)
        return False
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, round(width * box.height() / box.width()) + 60)
    print(f"wrote {png}")
    return True


def main():
    if not os.path.isfile(LAYERS):
        print(f"missing {LAYERS}", file=sys.stderr)
        return 1
    done = [draw(cell, width) for cell, width in CELLS.items()]
    return 0 if all(done) else 1


if __name__ == "__main__":
    sys.exit(main())
