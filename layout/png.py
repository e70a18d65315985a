#!/usr/bin/env python3
"""Generates doc/con_core_layout.png and doc/frecon_analog_layout.png from their GDS files in build/layout."""

import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent

# Render each top cell, every level of the hierarchy
for cell in ("con_core", "frecon_analog"):
    gds = root / f"build/layout/{cell}.gds"
    png = root / f"doc/{cell}_layout.png"
    if not gds.exists():
        sys.exit(f"png: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)
    print(f"png: wrote {png} ({png.stat().st_size} bytes)")
