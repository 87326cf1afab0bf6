# Source array picture

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/array.gds"
PNG = ROOT / "doc/array_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# show the drawing layers up to Metal3, without the kit's labels and markers
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}

view = lay.LayoutView()
view.load_layout(str(GDS))
view.load_layer_props(str(LAYERS))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), 1600, 420)
print(f"wrote {PNG.relative_to(ROOT)}, {PNG.stat().st_size // 1024} kB")
