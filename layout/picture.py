import glob
import os
import sys

import klayout.lay as lay

WIDTH = 600


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py IN.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: no such GDS: {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)

    # the kit's colours where they load, KLayout's own otherwise
    for lyp in sorted(glob.glob(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/*.lyp")))[:1]:
        try:
            view.load_layer_props(lyp, index, True)
        except RuntimeError as error:
            print(f"picture.py: {lyp} not loaded: {error}", file=sys.stderr)

    top = view.cellview(index).layout().top_cell()
    view.select_cell(top.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(100, min(2 * WIDTH, round(WIDTH * box.height() / max(box.width(), 1e-3))))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, WIDTH, height)
    print(f"{png}: {top.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv)
