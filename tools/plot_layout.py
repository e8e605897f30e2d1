"""Draws doc/layout.png from build/layout/mdac_core.gds; run with KLayout's Python ($PYTHON_EXE)."""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "mdac_core.gds"
png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "layout.png"
if not gds.exists():
    sys.exit(f"no layout at {gds}: run make layout first")

view = lay.LayoutView()
view.load_layout(str(gds), True)
view.max_hier()
view.zoom_fit()
view.save_image(str(png), 900, 1100)
print(f"wrote {png}")
