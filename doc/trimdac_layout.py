# Writes doc/trimdac_layout.png from build/gds/trimdac.gds (make layout first), headless, in the kit's colours.

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "trimdac.gds"
PICTURE = ROOT / "doc" / "trimdac_layout.png"
# the layers a reader follows, so the picture stays small: wells, diffusion, poly, li1, met1, met2, labels
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (68, 5), (69, 20)}
WIDTH = 1000


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing: run make layout first")
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.exists():
        sys.exit(f"{properties} is missing: set PDK_ROOT to the kit's folder")
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    settings = {"background-color": "#ffffff", "grid-visible": "false", "text-font": "1", "text-color": "#000000",
                "default-text-size": "0.6", "text-lazy-rendering": "false"}
    for key, value in settings.items():
        view.set_config(key, value)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(str(PICTURE), WIDTH, height)
    size = PICTURE.stat().st_size // 1024
    print(f"{PICTURE.relative_to(ROOT)}: {size} kB, the cell {box.width() - 1:.1f} x {box.height() - 1:.1f} um")


if __name__ == "__main__":
    main()
