# =============================================================================
#  layout_plot.py      picture of the drawn core for the datasheet
# =============================================================================
"""Renders build/layout/felpre_core.gds to doc/plots/felpre_core_layout.png.

Run with the Python that carries the klayout module ($PYTHON_EXE).
"""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build/layout/felpre_core.gds"
PICTURE = ROOT / "doc/plots/felpre_core_layout.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    if not LAYOUT.is_file():
        print(f"layout_plot: no layout at {LAYOUT}; run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(LAYOUT), True)
    if LAYERS.is_file():
        view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    width = 900
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(str(PICTURE), width, height)
    print(f"felpre_core: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
