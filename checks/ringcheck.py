import os
import sys

import klayout.db as kdb

RING_LAYERS = (("tap", 65, 44), ("li1", 67, 20), ("met1", 68, 20))


def microns(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


def read_layout(path):
    if not os.path.isfile(path):
        raise ValueError("file not found")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"cannot read: {error}") from None
    return layout


def placements(layout, cell, target, transform, callers):
    for instance in cell.each_inst():
        if instance.cell_index != target and instance.cell_index not in callers:
            continue
        for member in instance.cell_inst.each_cplx_trans():
            child = transform * member
            if instance.cell_index == target:
                yield child
            else:
                yield from placements(layout, layout.cell(instance.cell_index), target, child, callers)


def ring_region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def gaps(region):
    # ring width from area and perimeter, exact for a closed frame and slightly under for an open one
    width = max(1, round(2 * region.area() / region.perimeter()))
    outer = region.bbox()
    frame = kdb.Region(outer) - kdb.Region(outer.enlarged(-width, -width))
    missing = (frame - region).merged(True, 0)
    return [polygon.bbox().center() for polygon in missing.each()]


def judge(layout, region):
    polygons = list(region.each())
    holes = sum(polygon.holes() for polygon in polygons)
    if len(polygons) == 1 and holes == 1:
        return True, "closed"
    shape = f"{len(polygons)} polygon(s), {holes} hole(s)"
    found = gaps(region)
    if not found:
        return False, f"open: {shape}, gap not located"
    where = "; ".join(microns(layout, point) for point in found)
    return False, f"open: {shape}, gap at {where} um"


def check_file(path):
    try:
        layout = read_layout(path)
    except ValueError as error:
        print(f"{path}: ERROR {error}")
        return False

    # find ring cells
    rings = [cell for cell in layout.each_cell() if cell.name.endswith("_ring")]
    if not rings:
        print(f"{path}: ERROR no _ring structure")
        return False
    tops = [cell for cell in layout.top_cells() if not cell.name.endswith("_ring")]

    passed = True
    for ring in rings:
        # find placements
        callers = set(ring.caller_cells())
        where = []
        for top in tops:
            if top.cell_index() in callers:
                found = placements(layout, top, ring.cell_index(), kdb.ICplxTrans(), callers)
                where += [(top, transform) for transform in found]
        if not where:
            print(f"{path}: ERROR {ring.name} is not placed in a top cell")
            passed = False
            continue

        # judge each layer per placement
        for name, layer, datatype in RING_LAYERS:
            # kissing corners stay apart, a corner contact does not close a ring
            merged = ring_region(layout, ring, layer, datatype).merged(True, 0)
            for top, transform in where:
                origin = microns(layout, transform.disp)
                label = f"{path}: {ring.name} at {origin} in {top.name}: {name} {layer}/{datatype}"
                if merged.is_empty():
                    print(f"{label} ERROR layer empty")
                    passed = False
                    continue
                closed, verdict = judge(layout, merged.transformed(transform))
                print(f"{label} {verdict}")
                passed = passed and closed
    return passed


def main(paths):
    if not paths:
        print("usage: ringcheck.py FILE.gds [FILE.gds ...]")
        return 1
    results = [check_file(path) for path in paths]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
