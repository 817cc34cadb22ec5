import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
# the longer side of a picture
PIXELS = 900

# test structures drawn in doc/library.rst, small and large of each tiler
CELLS = ('tile_diffpair_small', 'tile_diffpair', 'tile_ring_n', 'tile_mirror', 'tile_mirror_large',
         'tile_resarray', 'tile_resarray_large', 'tile_caparray_small', 'tile_caparray', 'tile_moscap')


def layer_properties():
    root = os.environ.get('PDK_ROOT')
    if not root:
        raise SystemExit('pictures: PDK_ROOT is not set')
    path = Path(root) / 'sky130A' / 'libs.tech' / 'klayout' / 'tech' / 'sky130A.lyp'
    if not path.is_file():
        raise SystemExit('pictures: no layer properties at %s' % path)
    return path


def draw(gds, png, properties):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    scale = PIXELS / max(box.width(), box.height())
    width, height = round(scale * box.width()), round(scale * box.height())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main(names):
    properties = layer_properties()
    folder = ROOT / 'doc' / 'pictures'
    for name in names or CELLS:
        gds = ROOT / 'build' / 'gds' / (name + '.gds')
        if not gds.is_file():
            raise SystemExit('pictures: %s not built; run make first' % gds)
        draw(gds, folder / (name + '.png'), properties)
        print('wrote doc/pictures/%s.png' % name)


if __name__ == '__main__':
    main(sys.argv[1:])
