# Layout picture of a cell

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 5):
        sys.stderr.write("usage: layout_picture.py CELL.gds OUT.png [WIDTH HEIGHT]\n")
        return 2
    gds, out = argv[1], argv[2]
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (460, 1000)
    if not os.path.isfile(gds):
        sys.stderr.write("layout_picture.py: no file %s\n" % gds)
        return 1
    pdk_root = os.environ.get("PDK_ROOT", "")
    lyp = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        sys.stderr.write("layout_picture.py: no layer properties at %s\n" % lyp)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)
    print("layout_picture.py: %s -> %s, %d x %d pixels" % (gds, out, width, height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
