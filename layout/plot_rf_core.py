#!/usr/bin/env python3
"""Generates doc/rf_core_layout.png from build/layout/rf_core.gds (run make layout first)."""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/rf_core.gds"
PNG = ROOT / "doc/rf_core_layout.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(PNG), 900, 900)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
