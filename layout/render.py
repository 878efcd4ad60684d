# Layout pictures

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ota1", "int1_sc"]
WIDTH = 900
LARGEST = 150_000

# Hide implants and markers, which cover the devices in a still picture
HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44), (64, 20), (235, 4)}


def render(cell, folder):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(1, 1))
    target = folder / f"{cell}_layout.png"
    view.save_image(str(target), WIDTH, height)
    size = target.stat().st_size
    if size > LARGEST:
        raise ValueError(f"{target} is {size} bytes, more than {LARGEST}")
    print(f"{target.relative_to(ROOT)}: {WIDTH} x {height} px, {size // 1000} kB")


def main():
    folder = ROOT / "doc" / "img"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        render(cell, folder)


if __name__ == "__main__":
    sys.exit(main())
