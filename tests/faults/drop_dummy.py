# deliberate test bug: deletes one dummy finger from one input pair of the
# built comparator, so that pair has a dummy at one row end only.
# Given the built library and the comparator's schematic as well, it deletes the
# same dummy there, so the layout still matches and only the rows can see it.
# Usage: python3 tests/faults/drop_dummy.py build/gds/comparator.gds
#        [build/spice/nevis.spice blocks/comparator/comparator.spice]
import re
import sys
from pathlib import Path

import klayout.db as db

FINGER = re.compile(r"^(nmos|pmos|pmoslvt)_w[0-9p]+_l[0-9p]+$")

# the pair that the leftmost layout pair draws, in the comparator's schematic
INSTANCE = "Xreference"


def drop_from_layout(path):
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
    return source.name


def drop_from_schematic(pair, library, block):
    text = Path(library).read_text()
    body = re.search(r"^\.subckt %s .*?^\.ends.*?$" % re.escape(pair), text, re.M | re.S)
    if not body:
        raise SystemExit(f"drop_dummy: {library} has no subcircuit {pair}")
    lines = body.group(0).splitlines()

    # a dummy has its gate and one diffusion on the bulk port b
    dummies = [index for index, line in enumerate(lines) if re.match(r"^XM\S+ b b \S+ b ", line)]
    if not dummies:
        raise SystemExit(f"drop_dummy: {pair} in {library} has no dummy")
    del lines[dummies[0]]
    faulty = "\n".join(lines).replace(pair, pair + "_fault")
    Path(library).write_text(text + "\n" + faulty + "\n")

    schematic = Path(block).read_text()
    pattern = re.compile(r"^(%s\s.*\s)%s\s*$" % (INSTANCE, re.escape(pair)), re.M)
    if len(pattern.findall(schematic)) != 1:
        raise SystemExit(f"drop_dummy: {block} has no single {INSTANCE} of {pair}")
    Path(block).write_text(pattern.sub(r"\g<1>%s_fault" % pair, schematic))
    print(f"drop_dummy: deleted a dummy of {pair} for {INSTANCE} in {library} and {block}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 4):
        raise SystemExit("usage: drop_dummy.py FILE.gds [LIBRARY.spice BLOCK.spice]")
    pair = drop_from_layout(sys.argv[1])
    if len(sys.argv) == 4:
        drop_from_schematic(pair, sys.argv[2], sys.argv[3])
