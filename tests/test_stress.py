import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / 'blocks'))

import stress  # noqa: E402

DIFFUSION = (65, 20)
POLY = (66, 20)
POLY_LABEL = (66, 5)
NSDM = (93, 44)
LENGTH = 0.15
WIDTH = 1.0
ENDCAP = 0.13


def draw(path, left, gates, right, turn=None):
    """One nfet diffusion with gates labelled by name; gates holds (label, space
    before the gate) and the diffusion runs left um before the first and right
    um after the last."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('fingers')
    turn = turn or db.DCplxTrans()

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(turn * db.DBox(x0, y0, x1, y1))

    x = left
    for index, (label, space) in enumerate(gates):
        if index:
            x += space
        box(POLY, x, -ENDCAP, x + LENGTH, WIDTH + ENDCAP)
        top.shapes(layout.layer(*POLY_LABEL)).insert(
            turn * db.DText(label, db.DTrans(x + LENGTH / 2, WIDTH + ENDCAP / 2)))
        x += LENGTH
    end = x + right
    box(DIFFUSION, 0, 0, end, WIDTH)
    box(NSDM, -ENDCAP, -ENDCAP, end + ENDCAP, WIDTH + ENDCAP)
    layout.write(str(path))
    return path


def netlist(*lines):
    return '\n'.join(['.subckt fingers A B C G1 G2 VSUBS'] + list(lines) + ['.ends']) + '\n'


def values(text):
    """sa and sb of each MOS line, by its gate net."""
    found = {}
    for line in text.splitlines():
        if 'nfet' in line:
            tokens = line.split()
            fields = dict(token.split('=') for token in tokens if '=' in token)
            found[tokens[2]] = (float(fields['sa']), float(fields['sb']))
    return found


def test_single_finger_gives_the_drawn_extensions(tmp_path):
    gds = draw(tmp_path / 'one.gds', 0.6, [('G1', 0)], 1.1)
    text, _ = stress.annotate(gds, netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15'), tmp_path / 'work')
    assert values(text) == {'G1': pytest.approx((0.6, 1.1))}
    assert 'sd=0' in text


def test_swapped_sides_swap_sa_and_sb(tmp_path):
    gds = draw(tmp_path / 'one.gds', 1.1, [('G1', 0)], 0.6)
    text, _ = stress.annotate(gds, netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15'), tmp_path / 'work')
    assert values(text) == {'G1': pytest.approx((1.1, 0.6))}


def test_channel_along_y_measures_from_the_bottom(tmp_path):
    turned = db.DCplxTrans(1, 90, False, 5.0, 2.0)
    gds = draw(tmp_path / 'one.gds', 0.6, [('G1', 0)], 1.1, turned)
    text, _ = stress.annotate(gds, netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15'), tmp_path / 'work')
    assert values(text) == {'G1': pytest.approx((0.6, 1.1))}


@pytest.mark.parametrize('order', [(0, 1), (1, 0)])
def test_two_fingers_in_either_line_order(tmp_path, order):
    gds = draw(tmp_path / 'two.gds', 0.5, [('G1', 0), ('G2', 0.4)], 0.9)
    lines = ['X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15',
             'X1 B G2 C VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15']
    text, _ = stress.annotate(gds, netlist(*(lines[index] for index in order)), tmp_path / 'work')

    # across the shared diffusion and the other gate
    assert values(text) == {'G1': pytest.approx((0.5, 0.4 + LENGTH + 0.9)),
                            'G2': pytest.approx((0.5 + LENGTH + 0.4, 0.9))}


def test_pieces_of_a_resistance_extraction_keep_their_net(tmp_path):
    gds = draw(tmp_path / 'two.gds', 0.5, [('G1', 0), ('G2', 0.4)], 0.9)
    lines = ['X0 A__label0xt1 G1__label3xt0 B__label1xt4 VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15',
             'X1 B__label1xt2 G2 C VSUBS__label5xt1 sky130_fd_pr__nfet_01v8 w=1 l=0.15',
             'R0 B__label1xt2 B__label1xt4 12.5']
    text, _ = stress.annotate(gds, netlist(*lines), tmp_path / 'work')
    found = {line.split()[0]: line.split()[-3:] for line in text.splitlines() if 'nfet' in line}
    assert found == {'X0': ['sa=0.5', 'sb=1.45', 'sd=0'], 'X1': ['sa=1.05', 'sb=0.9', 'sd=0']}
    assert 'R0 B__label1xt2 B__label1xt4 12.5' in text


def test_uneven_diffusion_end_is_averaged_as_bsim4_does(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('notch')
    diffusion = db.Region(db.DBox(0, 0, 2.35, 0.5).to_itype(layout.dbu))
    diffusion += db.Region(db.DBox(1.0, 0.5, 2.35, 1.0).to_itype(layout.dbu))
    top.shapes(layout.layer(*DIFFUSION)).insert(diffusion.merged())
    top.shapes(layout.layer(*POLY)).insert(db.DBox(1.6, -ENDCAP, 1.75, 1.0 + ENDCAP).to_itype(layout.dbu))
    [gate] = stress.gates(layout)

    # half the width ends 1.6 um before the gate, half 0.6 um
    inverse = 0.5 / (1.6 + LENGTH / 2) + 0.5 / (0.6 + LENGTH / 2)
    assert gate['sa'] == pytest.approx(1 / inverse - LENGTH / 2, abs=1e-6)
    assert gate['sb'] == pytest.approx(0.6, abs=1e-6)


def one_gate(tmp_path):
    layout = stress.read_layout(draw(tmp_path / 'one.gds', 0.6, [('G1', 0)], 1.1))
    return layout, stress.gates(layout)


def device_at(x, y):
    return {'model': 'sky130_fd_pr__nfet_01v8', 'x': x, 'y': y, 'l': LENGTH, 'w': WIDTH,
            'g': 'G1', 'b': 'VSUBS', 'd': 'A', 's': 'B'}


def test_device_inside_its_gate_is_paired(tmp_path):
    layout, found = one_gate(tmp_path)
    box = found[0]['box']
    [device] = stress.pair([device_at(box.left * layout.dbu, 0.5)], found, layout.dbu)
    assert (device['sa'], device['sb']) == pytest.approx((0.6, 1.1))


def test_device_just_outside_its_gate_fails(tmp_path):
    layout, found = one_gate(tmp_path)
    box = found[0]['box']
    with pytest.raises(stress.StressError, match='cannot be paired'):
        stress.pair([device_at((box.left - 1) * layout.dbu, 0.5)], found, layout.dbu)


def test_gate_without_device_fails(tmp_path):
    layout, found = one_gate(tmp_path)
    with pytest.raises(stress.StressError, match='has no device'):
        stress.pair([], found, layout.dbu)


def test_device_of_another_size_fails(tmp_path):
    layout, found = one_gate(tmp_path)
    device = dict(device_at(found[0]['box'].left * layout.dbu, 0.5), w=2 * WIDTH)
    with pytest.raises(stress.StressError, match='its gate'):
        stress.pair([device], found, layout.dbu)


@pytest.mark.parametrize('extra, paired', [(0.0009, True), (0.0011, False)])
def test_device_width_within_a_nanometre_of_its_gate(tmp_path, extra, paired):
    layout, found = one_gate(tmp_path)
    device = dict(device_at(found[0]['box'].left * layout.dbu, 0.5), w=WIDTH + extra)
    if paired:
        assert stress.pair([device], found, layout.dbu)[0]['sa'] == pytest.approx(0.6)
    else:
        with pytest.raises(stress.StressError, match='its gate'):
            stress.pair([device], found, layout.dbu)


def test_netlist_device_missing_from_the_layout_fails(tmp_path):
    gds = draw(tmp_path / 'one.gds', 0.6, [('G1', 0)], 1.1)
    text = netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15',
                   'X1 A G2 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15')
    with pytest.raises(stress.StressError, match='no device of its kind'):
        stress.annotate(gds, text, tmp_path / 'work')


def test_layout_device_missing_from_the_netlist_fails(tmp_path):
    gds = draw(tmp_path / 'two.gds', 0.5, [('G1', 0), ('G2', 0.4)], 0.9)
    with pytest.raises(stress.StressError, match='no counterpart'):
        stress.annotate(gds, netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15'), tmp_path / 'work')


def test_missing_layout_fails(tmp_path):
    with pytest.raises(stress.StressError, match='no such layout'):
        stress.read_layout(tmp_path / 'none.gds')


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / 'junk.gds'
    path.write_bytes(b'not a stream file\n' * 8)
    with pytest.raises(stress.StressError, match='unreadable GDS'):
        stress.read_layout(path)


@pytest.mark.parametrize('text, message', [
    ('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n', 'no .subckt'),
    (netlist('X0 A G1 B sky130_fd_pr__nfet_01v8 w=1 l=0.15'), 'garbled'),
    (netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1'), 'w and l'),
    (netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=x'), 'w and l'),
    (netlist('X0 A G1 B VSUBS sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=1'), 'already carries'),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(stress.StressError, match=message):
        stress.parse_netlist(text)


@pytest.mark.parametrize('line', [
    'device msubckt sky130_fd_pr__nfet_01v8 12 x 13 1 l=30 w=200 "VSUBS" "G" 60 0 "A" 200 0,0 "B" 200 0,0',
    'device msubckt sky130_fd_pr__nfet_01v8 12 0 13 1 w=200 "VSUBS" "G" 60 0 "A" 200 0,0 "B" 200 0,0',
    'device msubckt sky130_fd_pr__nfet_01v8 12 0 13 1 l=30 w=200 "VSUBS" "G" 60 0 "A" 200 0,0 "B" 200 0,0 "C" 200 0,0',
])
def test_garbled_ext_line_fails(line):
    with pytest.raises(stress.StressError):
        stress.parse_ext(line + '\n', 0.005)


def test_command_line_fails_without_its_netlist(tmp_path):
    gds = draw(tmp_path / 'one.gds', 0.6, [('G1', 0)], 1.1)
    done = subprocess.run([sys.executable, str(ROOT / 'blocks' / 'stress.py'), str(gds),
                           str(tmp_path / 'none.spice'), str(tmp_path / 'out.spice')],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert 'no such netlist' in done.stderr
    assert not (tmp_path / 'out.spice').exists()


# the comparator's pair rows, by hand from the finger leaf: 0.43 um of diffusion on
# either side of each 0.8 um gate, shared between neighbours, 12 fingers and 2 dummies

SIDE = 0.43
GATE = 0.8
FINGERS = 12
BUILT = ROOT / 'build' / 'gds' / 'comparator.gds'
EXTRACTED = ROOT / 'build' / 'extracted' / 'comparator.spice'


def row_length(gates):
    return gates * GATE + (gates + 1) * SIDE


def pair_rows(table):
    """The devices of each pair's diffusion, left to right."""
    fingers = sorted((device for _, device in table if (device['w'], device['l']) == (3, GATE)),
                     key=lambda device: device['x'])
    rows = [[fingers[0]]]
    for device in fingers[1:]:
        if device['x'] - rows[-1][-1]['x'] > GATE + SIDE + 0.01:
            rows.append([])
        rows[-1].append(device)
    return rows


@pytest.mark.sim
def test_comparator_outer_fingers_against_the_layout_by_hand(tmp_path):
    assert BUILT.is_file() and EXTRACTED.is_file(), 'make extract first'
    _, table = stress.annotate(BUILT, EXTRACTED.read_text(), tmp_path / 'work', str(EXTRACTED))
    rows = pair_rows(table)
    assert len(rows) == 2
    near = 2 * SIDE + GATE
    far = row_length(FINGERS + 2) - near - GATE
    for row in rows:
        assert len(row) == FINGERS + 2
        assert row[0]['g'] == row[-1]['g'] == 'VSS'
        assert (row[1]['sa'], row[1]['sb']) == pytest.approx((near, far), abs=1e-3)
        assert (row[-2]['sa'], row[-2]['sb']) == pytest.approx((far, near), abs=1e-3)
    print('outer fingers with both dummies: %.3f and %.3f um' % (near, far))

    # one dummy deleted from the layout and its line from the netlist
    copy = tmp_path / 'comparator.gds'
    shutil.copy(BUILT, copy)
    subprocess.run([sys.executable, str(ROOT / 'tests' / 'faults' / 'drop_dummy.py'), str(copy)],
                   check=True, capture_output=True)
    lines = EXTRACTED.read_text().splitlines()
    dummy = next(index for index, line in enumerate(lines)
                 if line.split()[1:5] in (['y', 'VSS', 'VSS', 'VSS'], ['VSS', 'VSS', 'y', 'VSS']))
    del lines[dummy]
    _, table = stress.annotate(copy, '\n'.join(lines) + '\n', tmp_path / 'fault', 'faulted')

    short = [row for row in pair_rows(table) if len(row) == FINGERS + 1]
    assert len(short) == 1
    row = short[0]
    length = row_length(FINGERS + 1)
    if row[0]['g'] == 'VSS':
        outer, kept = row[-1], row[1]
        assert (outer['sa'], outer['sb']) == pytest.approx((length - SIDE - GATE, SIDE), abs=1e-3)
        assert (kept['sa'], kept['sb']) == pytest.approx((near, length - near - GATE), abs=1e-3)
    else:
        outer, kept = row[0], row[-2]
        assert (outer['sa'], outer['sb']) == pytest.approx((SIDE, length - SIDE - GATE), abs=1e-3)
        assert (kept['sa'], kept['sb']) == pytest.approx((length - near - GATE, near), abs=1e-3)
    print('outer finger without its dummy: %.3f and %.3f um' % (outer['sa'], outer['sb']))


def test_child_labels_take_their_instance_name_and_deeper_ones_go(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('top')
    child = layout.create_cell('child')
    grandchild = layout.create_cell('grandchild')
    label = layout.layer(*POLY_LABEL)
    top.shapes(label).insert(db.DText('OUT', db.DTrans(0, 0)))
    child.shapes(label).insert(db.DText('x', db.DTrans(db.DVector(1, 2))))
    grandchild.shapes(label).insert(db.DText('mid', db.DTrans(db.DVector(3, 4))))
    inner = child.insert(db.CellInstArray(grandchild.cell_index(), db.Trans()))
    inner.set_property(61, 'Xgate')
    outer = top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(10000, 0))))
    outer.set_property(61, 'Xcompare1')
    flat = tmp_path / 'flat.gds'
    assert stress.flatten(layout, flat) == 'top'

    read = db.Layout()
    read.read(str(flat))
    texts = {(shape.text.string, shape.text.x, shape.text.y)
             for shape in read.top_cell().shapes(read.layer(*POLY_LABEL)).each(db.Shapes.STexts)}
    assert texts == {('OUT', 0, 0), ('Xcompare1/x', 11000, 2000)}


@pytest.mark.parametrize('net, name', [('Xcompare1/latx', 'xcompare1_latx'), ('OUTP1', 'OUTP1'), ('a_10_20#', 'a_10_20#')])
def test_layout_names_are_spelled_as_the_netlist_spells_them(net, name):
    assert stress.netlist_name(net) == name
