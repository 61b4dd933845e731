# Layout view of a drawn cell

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LIMIT_BYTES = 400_000


def main():
    parser = argparse.ArgumentParser(description="Write a PNG view of a drawn cell from its GDS.")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/layout/CELL.gds")
    parser.add_argument("--out", help="default doc/layout_CELL.png")
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    args = parser.parse_args()

    gds = args.gds or f"build/layout/{args.cell}.gds"
    out = args.out or f"doc/layout_{args.cell}.png"
    if not os.path.isfile(gds):
        sys.exit(f"view: {gds} not found, run make layout first")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"view: no layer properties at {layers}, set PDK_ROOT")

    # load the cell with the kit's colours
    print(f"view: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"view: {gds} holds no cell {args.cell}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    view.zoom_fit()

    # write the picture and hold it to its size limit
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    size = args.size
    for _ in range(4):
        view.save_image(out, size, size)
        written = os.path.getsize(out)
        if written <= LIMIT_BYTES:
            break
        size = int(size * 0.7)
    else:
        sys.exit(f"view: {out} is {written} bytes, over {LIMIT_BYTES}")
    print(f"view: wrote {out} ({size} px, {written} bytes)")


if __name__ == "__main__":
    main()
