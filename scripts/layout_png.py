# Layout pictures of the drawn cells

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# colour the drawn layers, bottom to top
# The numbers after the colour are KLayout's stipple indices (0 solid, 1 hollow).
LAYERS = [
    ((64, 20), 0xd8efd9, 0, "nwell"),
    ((65, 20), 0x4caf50, 0, "diff"),
    ((65, 44), 0x8d6e63, 0, "tap"),
    ((66, 20), 0xe53935, 0, "poly"),
    ((67, 20), 0x8e24aa, 5, "li1"),
    ((68, 20), 0x1e88e5, 2, "met1"),
    ((69, 20), 0xfb8c00, 3, "met2"),
    ((68, 44), 0x263238, 0, "via1"),
    ((86, 20), 0xf06292, 1, "rpm"),
    ((70, 20), 0x00897b, 3, "met3"),
    ((89, 44), 0x5e35b1, 2, "capm"),
    ((71, 20), 0xfdd835, 1, "met4"),
    ((72, 20), 0x6d4c41, 1, "met5"),
]
MAX_ASPECT = 6


def render(gds, png, size):
    # read and check the GDS
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"layout_png: cannot read {gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"layout_png: {gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise SystemExit(f"layout_png: {gds} holds an empty cell {top.name}")

    # show the listed layers only
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # show only the lower or left end of a very slender cell
    # Its devices would otherwise be narrower than a pixel.
    box = top.dbbox()
    end = ""
    if box.height() > MAX_ASPECT * box.width():
        box = db.DBox(box.left, box.bottom, box.right, box.bottom + MAX_ASPECT * box.width())
        end = ", lower end"
    elif box.width() > MAX_ASPECT * box.height():
        box = db.DBox(box.left, box.bottom, box.left + MAX_ASPECT * box.height(), box.top)
        end = ", left end"
    view.zoom_box(box)

    # size the picture by its longer side
    scale = size / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"layout_png: {gds} -> {png} ({width} x {height}{end})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a PNG of each drawn cell.")
    parser.add_argument("--gds-dir", default="build/layout", type=pathlib.Path)
    parser.add_argument("--out-dir", default="doc", type=pathlib.Path)
    parser.add_argument("--size", default=480, type=int, help="longer side in pixels")
    parser.add_argument("cells", nargs="*", help="cell names; default every GDS in --gds-dir")
    args = parser.parse_args(argv)

    # pick the cells
    if args.cells:
        files = [args.gds_dir / f"{cell}.gds" for cell in args.cells]
    else:
        files = sorted(args.gds_dir.glob("*.gds"))
        if not files:
            raise SystemExit(f"layout_png: no GDS in {args.gds_dir}")
    for gds in files:
        if not gds.is_file() or gds.stat().st_size == 0:
            raise SystemExit(f"layout_png: missing or empty {gds}")

    # draw each cell
    for gds in files:
        render(gds, args.out_dir / f"layout_{gds.stem}.png", args.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
