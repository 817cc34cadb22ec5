import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds" / "comparator.gds"
FINGER = "nmos_w"


def fingers(layout, name):
    cell = layout.cell(name)
    return sum(1 for inst in cell.each_inst() if inst.cell.name.startswith(FINGER))


@pytest.mark.sim
def test_drop_dummy_takes_one_finger_from_one_pair(tmp_path):
    assert BUILT.is_file(), "build the comparator first"
    copy = tmp_path / "comparator.gds"
    shutil.copy(BUILT, copy)
    done = subprocess.run([sys.executable, str(ROOT / "tests/faults/drop_dummy.py"), str(copy)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    before, after = db.Layout(), db.Layout()
    before.read(str(BUILT))
    after.read(str(copy))
    pairs = sorted(inst.cell.name for inst in after.top_cell().each_inst() if inst.cell.name.startswith("diffpair_"))
    original = pairs[0]
    assert pairs == [original, original + "_fault"]
    assert fingers(after, original + "_fault") == fingers(before, original) - 1
    assert fingers(after, original) == fingers(before, original)


def test_drop_dummy_refuses_a_layout_without_pairs(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("comparator")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    done = subprocess.run([sys.executable, str(ROOT / "tests/faults/drop_dummy.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "places no diffpair cell" in done.stdout + done.stderr


def test_drop_dummy_refuses_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tests/faults/drop_dummy.py"), str(tmp_path / "none.gds")],
                          capture_output=True, text=True)
    assert done.returncode != 0
