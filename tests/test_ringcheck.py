import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "ringcheck.py"
FAULT = ROOT / "tests" / "faults" / "open_ring.py"

TAP = (65, 44)
LI1 = (67, 20)
MET1 = (68, 20)
LICON = (66, 44)
MCON = (67, 44)
PSDM = (94, 20)
WIRES = {"tap": TAP, "li1": LI1, "met1": MET1}

WIDTH = 0.5
INNER = kdb.DBox(0, 0, 10, 8)
OFFSET = kdb.DCplxTrans(3.2, -1.7)
TURNED = kdb.DCplxTrans(1, 90, False, -20.0, 5.5)


def frame(layout, box=INNER, width=WIDTH):
    inner = kdb.Region(box.to_itype(layout.dbu))
    return inner.sized(round(width / layout.dbu)) - inner


def draw(layout, cell, spec, region):
    cell.shapes(layout.layer(*spec)).insert(region)


def contacts(layout, cell, spec, size=0.17, pitch=0.5):
    outer = INNER.enlarged(WIDTH, WIDTH)
    middle = INNER.enlarged(WIDTH / 2, WIDTH / 2)
    points = []
    x = outer.left + pitch
    while x < outer.right - pitch / 2:
        points += [kdb.DPoint(x, middle.bottom), kdb.DPoint(x, middle.top)]
        x += pitch
    y = outer.bottom + pitch
    while y < outer.top - pitch / 2:
        points += [kdb.DPoint(middle.left, y), kdb.DPoint(middle.right, y)]
        y += pitch
    shapes = cell.shapes(layout.layer(*spec))
    for point in points:
        shapes.insert(kdb.DBox(point, point).enlarged(size / 2, size / 2))


def ring_cell(layout, name, cuts=None, skip=()):
    cell = layout.create_cell(name)
    for wire, spec in WIRES.items():
        if wire in skip:
            continue
        region = frame(layout)
        for box in (cuts or {}).get(wire, []):
            region -= kdb.Region(box.to_itype(layout.dbu))
        draw(layout, cell, spec, region)
    contacts(layout, cell, LICON)
    contacts(layout, cell, MCON)
    draw(layout, cell, PSDM, frame(layout, INNER.enlarged(-0.1, -0.1), WIDTH + 0.2))
    return cell


def segment_ring(layout, name, skip=()):
    cell = layout.create_cell(name)
    outer = INNER.enlarged(WIDTH, WIDTH)
    sides = {
        "bottom": kdb.DBox(outer.left, outer.bottom, outer.right, INNER.bottom),
        "top": kdb.DBox(outer.left, INNER.top, outer.right, outer.top),
        "left": kdb.DBox(outer.left, INNER.bottom, INNER.left, INNER.top),
        "right": kdb.DBox(INNER.right, INNER.bottom, outer.right, INNER.top),
    }
    for side, box in sides.items():
        if side in skip:
            continue
        segment = layout.create_cell(f"{name}_{side}_segment")
        for spec in WIRES.values():
            segment.shapes(layout.layer(*spec)).insert(kdb.DBox(0, 0, box.width(), box.height()))
        cell.insert(kdb.DCellInstArray(segment.cell_index(), kdb.DTrans(box.p1 - kdb.DPoint())))
    return cell


def write(layout, path, rings, placement=OFFSET):
    top = layout.create_cell("top")
    top.shapes(layout.layer(*MET1)).insert(kdb.DBox(2, 2, 4, 3).transformed(placement))
    for ring in rings:
        top.insert(kdb.DCellInstArray(ring.cell_index(), placement))
    layout.write(str(path))
    return path


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def run(*args, script=CHECK):
    done = subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def lines(output, text):
    return [line for line in output.splitlines() if text in line]


def closed_lines(output):
    return [line for line in output.splitlines() if line.endswith(" closed")]


def gap_points(line):
    found = re.search(r"gap at (.*) um", line)
    assert found, line
    return [kdb.DPoint(float(x), float(y)) for x, y in re.findall(r"\((-?[\d.]+), (-?[\d.]+)\)", found.group(1))]


def assert_gap_near(line, expected, tolerance=0.1):
    points = gap_points(line)
    assert len(points) == 1 and points[0].distance(expected) <= tolerance, (line, expected)


@pytest.fixture
def closed(tmp_path):
    layout = new_layout()
    return write(layout, tmp_path / "closed.gds", [ring_cell(layout, "comparator_ring")])


# closed rings

def test_closed_ring_passes(closed):
    code, output = run(closed)
    assert code == 0, output
    for wire, (layer, datatype) in WIRES.items():
        found = lines(output, f"comparator_ring at (3.200, -1.700) in top: {wire} {layer}/{datatype} closed")
        assert len(found) == 1, output
    assert len(output.splitlines()) == 3


def test_segment_ring_passes(tmp_path):
    layout = new_layout()
    path = write(layout, tmp_path / "segments.gds", [segment_ring(layout, "comparator_ring")])
    code, output = run(path)
    assert code == 0, output
    assert len(closed_lines(output)) == 3


def test_placement_below_top_passes(tmp_path):
    layout = new_layout()
    ring = ring_cell(layout, "comparator_ring")
    block = layout.create_cell("comparator")
    block.insert(kdb.DCellInstArray(ring.cell_index(), kdb.DCplxTrans()))
    path = write(layout, tmp_path / "nested.gds", [block])
    code, output = run(path)
    assert code == 0, output
    assert len(lines(output, "comparator_ring at (3.200, -1.700) in top")) == 3


# open rings

@pytest.mark.parametrize("placement", [OFFSET, TURNED], ids=["offset", "turned"])
def test_met1_gap_fails_at_gap(tmp_path, placement):
    gap = kdb.DBox(INNER.right, 4.0, INNER.right + WIDTH, 4.005)
    layout = new_layout()
    ring = ring_cell(layout, "comparator_ring", cuts={"met1": [gap]})
    path = write(layout, tmp_path / "gap.gds", [ring], placement)
    code, output = run(path)
    assert code == 1, output
    found = lines(output, "comparator_ring")
    failed = lines(output, "met1 68/20 open")
    assert len(failed) == 1 and "comparator_ring" in failed[0], output
    assert_gap_near(failed[0], placement * gap.center())
    assert len(closed_lines(output)) == 2 and len(found) == 3


def test_tap_gap_fails(tmp_path):
    gap = kdb.DBox(3.0, INNER.top, 3.2, INNER.top + WIDTH)
    layout = new_layout()
    ring = ring_cell(layout, "comparator_ring", cuts={"tap": [gap]})
    path = write(layout, tmp_path / "tap.gds", [ring])
    code, output = run(path)
    assert code == 1, output
    failed = lines(output, " open: ")
    assert len(failed) == 1 and "comparator_ring" in failed[0] and "tap 65/44" in failed[0], output
    assert_gap_near(failed[0], OFFSET * gap.center())
    assert len(lines(output, "li1 67/20 closed")) == 1
    assert len(lines(output, "met1 68/20 closed")) == 1


def test_missing_segment_fails(tmp_path):
    layout = new_layout()
    path = write(layout, tmp_path / "segments.gds", [segment_ring(layout, "comparator_ring", skip=("right",))])
    code, output = run(path)
    assert code == 1, output
    failed = lines(output, " open: ")
    assert len(failed) == 3 and all("comparator_ring" in line for line in failed), output
    expected = OFFSET * kdb.DPoint(INNER.right + WIDTH / 2, INNER.center().y)
    for line in failed:
        assert_gap_near(line, expected)


def test_one_open_ring_among_two_fails(tmp_path):
    gap = kdb.DBox(-WIDTH, 2.0, 0, 2.5)
    layout = new_layout()
    good = ring_cell(layout, "amp_ring")
    bad = ring_cell(layout, "bias_ring", cuts={wire: [gap] for wire in WIRES})
    top = layout.create_cell("top")
    top.insert(kdb.DCellInstArray(good.cell_index(), kdb.DCplxTrans()))
    top.insert(kdb.DCellInstArray(bad.cell_index(), kdb.DCplxTrans(20, 0)))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, output = run(path)
    assert code == 1, output
    assert len(lines(output, "amp_ring at (0.000, 0.000) in top")) == 3
    assert len(lines(output, "amp_ring")) == len(closed_lines(output)) == 3
    failed = lines(output, " open: ")
    assert len(failed) == 3 and all("bias_ring at (20.000, 0.000)" in line for line in failed), output
    for line in failed:
        assert_gap_near(line, kdb.DPoint(20 - WIDTH / 2, 2.25))


def test_every_file_is_checked(tmp_path, closed):
    gap = kdb.DBox(4.0, -WIDTH, 4.005, 0)
    layout = new_layout()
    path = write(layout, tmp_path / "open.gds", [ring_cell(layout, "comparator_ring", cuts={"li1": [gap]})])
    code, output = run(closed, path)
    assert code == 1, output
    assert len(lines(output, f"{closed}: comparator_ring")) == 3
    assert len(closed_lines(output)) == 5
    failed = lines(output, " open: ")
    assert len(failed) == 1 and failed[0].startswith(f"{path}: comparator_ring") and "li1 67/20" in failed[0]


# files the check cannot judge

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    code, output = run(path)
    assert code == 1
    assert f"{path}: ERROR file not found" in output


def test_missing_file_among_good_fails(tmp_path, closed):
    path = tmp_path / "absent.gds"
    code, output = run(closed, path)
    assert code == 1
    assert len(closed_lines(output)) == 3
    assert f"{path}: ERROR file not found" in output


def test_no_arguments_fails():
    code, output = run()
    assert code == 1
    assert "usage" in output


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "random.gds"
    path.write_bytes(os.urandom(4096))
    code, output = run(path)
    assert code == 1
    assert f"{path}: ERROR cannot read" in output


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, output = run(path)
    assert code == 1
    assert f"{path}: ERROR cannot read" in output


@pytest.mark.parametrize("keep", [0.25, 0.5, 0.9, 0.999], ids=["quarter", "half", "most", "tail"])
def test_truncated_file_fails(tmp_path, closed, keep):
    data = closed.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: int(len(data) * keep)])
    code, output = run(path)
    assert code == 1
    assert f"{path}: ERROR cannot read" in output


def test_no_ring_fails(tmp_path):
    layout = new_layout()
    top = layout.create_cell("top")
    top.shapes(layout.layer(*MET1)).insert(frame(layout))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    code, output = run(path)
    assert code == 1
    assert f"{path}: ERROR no _ring structure" in output


def test_unplaced_ring_fails(tmp_path):
    layout = new_layout()
    ring_cell(layout, "comparator_ring")
    layout.create_cell("top").shapes(layout.layer(*MET1)).insert(kdb.DBox(0, 0, 1, 1))
    path = tmp_path / "unplaced.gds"
    layout.write(str(path))
    code, output = run(path)
    assert code == 1
    assert f"{path}: ERROR comparator_ring is not placed in a top cell" in output


def test_empty_layer_fails(tmp_path):
    layout = new_layout()
    path = write(layout, tmp_path / "noli.gds", [ring_cell(layout, "comparator_ring", skip=("li1",))])
    code, output = run(path)
    assert code == 1
    failed = lines(output, "ERROR")
    assert len(failed) == 1 and "comparator_ring" in failed[0] and "li1 67/20 ERROR layer empty" in failed[0]
    assert len(closed_lines(output)) == 2


# planted fault

def test_open_ring_fault_opens_ring(tmp_path, closed):
    path = tmp_path / "comparator.gds"
    shutil.copy(closed, path)
    code, output = run(path, script=FAULT)
    assert code == 0, output
    assert "cut comparator_ring" in output

    code, output = run(path)
    assert code == 1, output
    failed = lines(output, " open: ")
    assert len(failed) == 3 and all("comparator_ring" in line for line in failed), output
    expected = OFFSET * kdb.DPoint(INNER.right + WIDTH / 2, INNER.center().y)
    for line in failed:
        assert_gap_near(line, expected)

    layout = kdb.Layout()
    layout.read(str(path))
    ring = layout.cell("comparator_ring")
    piece = kdb.DBox(INNER.right, INNER.center().y - 0.5, INNER.right + WIDTH, INNER.center().y + 0.5)
    for spec in (TAP, LI1, MET1, LICON, MCON):
        shapes = kdb.Region(ring.begin_shapes_rec(layout.layer(*spec)))
        assert not shapes.is_empty()
        assert (shapes & kdb.Region(piece.to_itype(layout.dbu))).is_empty(), spec


def test_open_ring_fault_cuts_segments(tmp_path):
    layout = new_layout()
    path = write(layout, tmp_path / "segments.gds", [segment_ring(layout, "comparator_ring")])
    code, output = run(path, script=FAULT)
    assert code == 0, output
    code, output = run(path)
    assert code == 1, output
    assert len(lines(output, "comparator_ring")) == len(lines(output, " open: ")) == 3


def test_open_ring_fault_needs_ring(tmp_path):
    layout = new_layout()
    layout.create_cell("top").shapes(layout.layer(*MET1)).insert(frame(layout))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    code, output = run(path, script=FAULT)
    assert code == 1
    assert "no _ring structure" in output


def test_open_ring_fault_needs_file(tmp_path):
    code, output = run(tmp_path / "absent.gds", script=FAULT)
    assert code == 1
    assert "file not found" in output
