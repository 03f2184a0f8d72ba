#-------------------------------------------------------------------------------
# revramp_core_png.py  renders the core layout for the design notes
#-------------------------------------------------------------------------------
# Generates doc/revramp_core_layout.png from build/layout/revramp_core.gds
# (make layout first). Run from the project root with $PYTHON_EXE, which has
# KLayout's Python module.
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
GDS      = "build/layout/revramp_core.gds"
LAYERS   = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
PNG      = "doc/revramp_core_layout.png"
WIDTH    = 2400
HEIGHT   = 460


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
