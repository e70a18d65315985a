#!/usr/bin/env python3
"""Generates doc/con_core_layout.png from build/layout/con_core.gds."""

import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
gds = root / "build/layout/con_core.gds"
png = root / "doc/con_core_layout.png"

# Render the top cell, every level of the hierarchy
if not gds.exists():
    sys.exit(f"png: {gds} is missing; run make layout first")
view = lay.LayoutView()
view.load_layout(str(gds), True)
view.max_hier()
view.zoom_fit()
view.save_image(str(png), 900, 900)
print(f"png: wrote {png} ({png.stat().st_size} bytes)")
