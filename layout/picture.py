"""Writes doc/bp_core_layout.png from build/gds/bp_core.gds with the kit's layer colours (make picture)."""
import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bp_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/bp_core_layout.png"
if not os.path.isfile(source):
    raise SystemExit(f"{source}: no layout, run make layout first")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 320)
print(f"{target} written from {source}")
