# deliberate test bug: cuts one segment of a built guard ring
# usage: python3 tests/faults/open_ring.py build/gds/comparator.gds (edits the file in place)
import os
import sys

import klayout.db as kdb

WIRES = ((65, 44), (67, 20), (68, 20))
CUTS = ((66, 44), (67, 44))
LENGTH = 1.0


def fail(message):
    print(f"open_ring: {message}")
    return 1


def main(args):
    if len(args) != 1:
        return fail("usage: open_ring.py FILE.gds")
    path = args[0]
    if not os.path.isfile(path):
        return fail(f"{path}: file not found")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return fail(f"{path}: cannot read: {error}")

    ring = next((cell for cell in layout.each_cell() if cell.name.endswith("_ring")), None)
    if ring is None:
        return fail(f"{path}: no _ring structure")
    # flatten segments
    ring.flatten(True)

    # find ring outline
    layers = {spec: layout.find_layer(*spec) for spec in WIRES + CUTS}
    outline = kdb.Box()
    for spec in WIRES:
        if layers[spec] is not None:
            outline += ring.bbox(layers[spec])
    if outline.empty():
        return fail(f"{path}: {ring.name} has no tap, li1 or met1")

    # piece of the right side
    half = round(LENGTH / layout.dbu / 2)
    middle = outline.center().y
    piece = kdb.Box(outline.center().x, middle - half, outline.right, middle + half)

    # clip wires
    cut = kdb.Region(piece)
    removed = kdb.Box()
    for spec in WIRES:
        if layers[spec] is None:
            continue
        shapes = ring.shapes(layers[spec])
        present = kdb.Region(shapes)
        if (present & cut).is_empty():
            continue
        removed += (present & cut).bbox()
        shapes.clear()
        shapes.insert(present - cut)

    # drop whole contacts touching the piece
    for spec in CUTS:
        if layers[spec] is None:
            continue
        shapes = ring.shapes(layers[spec])
        contacts = kdb.Region(shapes)
        contacts.merged_semantics = False
        shapes.clear()
        shapes.insert(contacts.not_interacting(cut))

    if removed.empty():
        return fail(f"{path}: {ring.name} has nothing under the cut")
    layout.write(path)
    box = removed.to_dtype(layout.dbu)
    corners = f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"
    print(f"open_ring: cut {ring.name} in {path} over {corners} um, in {ring.name} coordinates")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
