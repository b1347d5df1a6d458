import os
import sys

import klayout.lay as lay

from blocks import save


def main(gds, out):
    if not os.path.exists(gds):
        sys.exit("doc/plots/ota.py: %s is missing; run make ota" % gds)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    save(view, out, 1200, 850)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds", sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ota.png")
