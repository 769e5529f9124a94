import os
import sys

import klayout.lay as lay

MAX_PIXELS = 900


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: layout_png.py CELL [OUTPUT.png]")
    cell = sys.argv[1]
    output = sys.argv[2] if len(sys.argv) == 3 else f"doc/{cell}_layout.png"
    gds = f"build/extracted/{cell}.gds"
    if not os.path.isfile(gds):
        sys.exit(f"{gds} not found: run signoff extract on the cell's configuration first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"{gds} holds no cell named {cell}")
    view.select_cell(top.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # Keep the longer side at MAX_PIXELS and the aspect of the cell
    box = top.dbbox()
    scale = MAX_PIXELS / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    view.save_image(output, width, height)
    print(f"wrote {output} ({os.path.getsize(output) // 1024} kB)")


if __name__ == "__main__":
    main()
