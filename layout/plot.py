# ----------------------------------------------------------------------------
# plot.py    layout picture of the dead-time core
# ----------------------------------------------------------------------------
#
# usage: $PYTHON_EXE layout/plot.py IN.gds OUT.png

import os
import sys

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 540


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: plot.py IN.gds OUT.png\n")
        return 2
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.stderr.write(f"plot: no layout {source}\n")
        return 2

    # kit colours, all levels of the hierarchy, white ground
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)

    if not os.path.isfile(target):
        sys.stderr.write(f"plot: {target} was not written\n")
        return 1
    print(f"plot: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
