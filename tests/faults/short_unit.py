# deliberate test bug: shorts one resistor unit near the centre of the
# built tile_resarray with li1 over its whole length, so its string is one
# unit short. LVS does not compare resistor bodies; string_ratio must fail.
# Usage: python3 tests/faults/short_unit.py build/gds/tile_resarray.gds
import re
import sys

import klayout.db as db

UNIT = re.compile(r"^res_w[0-9p]+_l[0-9p]+$")
LI1 = (67, 20)
POLY = (66, 20)


# the poly of each unit, body and heads, without the implants around it

def units(layout, top):
    poly = layout.find_layer(*POLY)
    if poly is None:
        raise SystemExit("short_unit: the layout has no poly")
    found = []
    walk = top.begin_instances_rec()
    while not walk.at_end():
        element = walk.current_inst_element()
        cell = layout.cell(element.inst().cell_index)
        if UNIT.match(cell.name):
            found.append(cell.bbox(poly).transformed(walk.trans() * element.specific_trans()))
        walk.next()
    return found


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    boxes = units(layout, top)
    if not boxes:
        raise SystemExit(f"short_unit: {path} places no resistor unit")
    whole = db.Box()
    for box in boxes:
        whole += box
    centre = whole.center()
    target = min(boxes, key=lambda box: (box.center().distance(centre), box.left, box.bottom))
    top.shapes(layout.layer(*LI1)).insert(target)
    layout.write(path)
    print(f"short_unit: shorted the unit at {target.center().x * layout.dbu:.3f} {target.center().y * layout.dbu:.3f} um in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: short_unit.py FILE.gds")
    main(sys.argv[1])
