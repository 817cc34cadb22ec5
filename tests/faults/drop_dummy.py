# deliberate test bug: deletes one dummy finger from one input pair of the
# built comparator, so that pair has a dummy at one row end only.
# Usage: python3 tests/faults/drop_dummy.py build/gds/comparator.gds
import re
import sys

import klayout.db as db

FINGER = re.compile(r"^(nmos|pmos|pmoslvt)_w[0-9p]+_l[0-9p]+$")


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # the leftmost pair, which is the reference pair in the mirrored layout
    pairs = [inst for inst in top.each_inst() if inst.cell.name.startswith("diffpair_")]
    if not pairs:
        raise SystemExit(f"drop_dummy: {path} places no diffpair cell")
    target = min(pairs, key=lambda inst: inst.bbox().left)

    # its own copy, so the other pair of the same size keeps both dummies
    source = target.cell
    copy = layout.cell(layout.add_cell(source.name + "_fault"))
    copy.copy_shapes(source)
    copy.copy_instances(source)
    target.cell_index = copy.cell_index()

    fingers = [inst for inst in copy.each_inst() if FINGER.match(inst.cell.name)]
    if len(fingers) < 3:
        raise SystemExit(f"drop_dummy: {source.name} has no dummy fingers to drop")
    dummy = min(fingers, key=lambda inst: inst.bbox().left)
    dummy.delete()
    layout.write(path)
    print(f"drop_dummy: deleted the left dummy of {source.name} in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: drop_dummy.py FILE.gds")
    main(sys.argv[1])
