# ----------------------------------------------------------------------------
# layout_image.py  picture of the routed tcr_counter for the datasheet
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/flow/results/sky130hd/tcr_counter/base/6_final.gds"
PNG = ROOT / "doc/tcr_counter_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Routing and its cuts, as GDS layer and datatype
SHOWN = {(66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20),
         (71, 44), (72, 20)}
HEIGHT = 800


def main():
    if not GDS.is_file():
        print(f"layout_image.py: {GDS} is missing, run flow/run.sh first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    view.save_image(str(PNG), round(HEIGHT * box.width() / box.height()), HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {PNG.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
