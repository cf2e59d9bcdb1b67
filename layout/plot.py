# Layout plot

import sys
from pathlib import Path

import klayout.lay as lay

# Draw every layer with the kit's colours, fitted to the cell
gds, png = sys.argv[1], sys.argv[2]
properties = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
view = lay.LayoutView()
view.load_layout(gds, True)
if properties.exists():
    view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()
print(f"plot: {gds} -> {png}")
Path(png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(png, 1800, 720)
