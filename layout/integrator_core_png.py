"""Render doc/integrator_core_layout.png, which is committed, from the GDS that layout/integrator_core.py writes.

Run with KLayout (make layout-png does):
    klayout -zz -r layout/integrator_core_png.py
$GDS and $PNG override the paths. The colours are the kit's layer properties.
"""

import os

import pya

GDS = os.environ.get("GDS", "build/layout/integrator_core.gds")
PNG = os.environ.get("PNG", "doc/integrator_core_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 1600, 860)
print(f"wrote {PNG}: {os.path.getsize(PNG) // 1024} kB")
