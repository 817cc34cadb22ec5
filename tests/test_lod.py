import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import benchdecks
from system import files, kit, lod

NEAR_UM, FAR_UM = 0.3, 3.0
TOLERANCE = 0.2
LIBRARIES = ('combined', 'ngspice')
FIGURES = ('id', 'gm', 'vth')

# pair fingers at the design's own bias, both in weak inversion and saturated. The comparator's
# is taken 8 ns into a decision at the 0.9 V common mode (tail 0.26 V, drain 1.2 V, bulk on VSS),
# ota1's at its bench operating point with the well on the tail.
PAIRS = {
    'comparator': {'gate': 0.9, 'source': 0.26, 'drain': 1.2, 'bulk': 0.0},
    'ota1': {'gate': -0.388, 'source': 0.0, 'drain': -0.697, 'bulk': 0.0},
}

TWO_BINS = '''* two bins sharing W = 3 um
.subckt  test_fet  d g s b  mult=1
.param  l = 1 w = 1 sa = 0 sb = 0 sd = 0
Mtest_fet  d g s b test_model l = {l} w = {w} sa = {sa} sb = {sb} sd = {sd}
.ends
.model test_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 3E-6
+ wmax = 5E-6 version = 4.5
+ saref = 3E-6 sbref = 3E-6 kvth0 = 1E-8 ku0 = -2E-8
.model test_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ saref = 2E-6 sbref = 2E-6 kvth0 = {0+shared_kvth0} ku0 = -2E-8
'''

# a card with ku0 alone, so that any change of current with sa and sb is the mobility factor
KU0_ALONE = '''* ku0 alone at two BSIM4 versions
.model alone45 nmos level=54 version=4.5 ku0=-2.7e-8 saref=3e-6 sbref=3e-6
.model alone48 nmos level=54 version=4.8 ku0=-2.7e-8 saref=3e-6 sbref=3e-6
vgate gate 0 1.8
vdrain drain 0 0.05
mnear45 drain gate 0 0 alone45 w=3e-6 l=0.8e-6 sa=0.3e-6 sb=0.3e-6
mfar45 drain gate 0 0 alone45 w=3e-6 l=0.8e-6 sa=3e-6 sb=3e-6
mnear48 drain gate 0 0 alone48 w=3e-6 l=0.8e-6 sa=0.3e-6 sb=0.3e-6
mfar48 drain gate 0 0 alone48 w=3e-6 l=0.8e-6 sa=3e-6 sb=3e-6
.control
set numdgt=12
op
let near45 = @mnear45[id]
let far45 = @mfar45[id]
let near48 = @mnear48[id]
let far48 = @mfar48[id]
print near45 far45 near48 far48
.endc
.end
'''


def fake_kit(folder, cards, parameters=None):
    """A sky130A tree under folder with cards in place of both libraries' fet models."""
    root = folder / 'sky130A'
    (root / 'libs.tech' / 'combined' / 'continuous').mkdir(parents=True)
    (root / 'libs.tech' / 'combined' / 'sky130.lib.spice').write_text('* empty\n')
    if cards is not None:
        (root / 'libs.tech' / 'combined' / 'continuous' / 'models_fet.spice').write_text(cards)
        spice = root / 'libs.ref' / 'sky130_fd_pr' / 'spice'
        spice.mkdir(parents=True)
        (spice / 'test_fet__tt.pm3.spice').write_text(cards)
    if parameters is not None:
        (root / 'libs.tech' / 'ngspice' / 'parameters').mkdir(parents=True)
        (root / 'libs.tech' / 'ngspice' / 'parameters' / 'lod.spice').write_text(parameters)
    return folder


def card_of(polarity, **values):
    return lod.Card('hand', polarity, dict(lod.DEFAULTS, **values), None)


def test_missing_model_file_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv('PDK_ROOT', str(fake_kit(tmp_path, None)))
    with pytest.raises(RuntimeError, match='no model file for test_fet at .*models_fet.spice'):
        lod.stress_card('test_fet', 3, 0.8)


def test_missing_subcircuit_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv('PDK_ROOT', str(fake_kit(tmp_path, TWO_BINS)))
    with pytest.raises(ValueError, match='no subcircuit other_fet'):
        lod.stress_card('other_fet', 3, 0.8)


@pytest.mark.parametrize('garbled, message', [
    ('kvth0 = 1E-8 ku0', 'garbled near .ku0'),
    ('kvth0 = 1E-8x', "cannot read '1E-8x'"),
    ('kvth0 = {1E-8*2}', r"cannot read '\{1E-8\*2\}'"),
    ('kvth0 = {0+unknown_kvth0}', 'unknown_kvth0 is not among the parameters read'),
])
def test_garbled_card_is_refused(tmp_path, monkeypatch, garbled, message):
    cards = TWO_BINS.replace('kvth0 = 1E-8', garbled)
    monkeypatch.setenv('PDK_ROOT', str(fake_kit(tmp_path, cards)))
    with pytest.raises(ValueError, match=message):
        lod.stress_card('test_fet', 4, 0.8)


def test_card_without_bin_limits_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv('PDK_ROOT', str(fake_kit(tmp_path, TWO_BINS.replace('wmin = 3E-6', ''))))
    with pytest.raises(ValueError, match='card test_model.1 in .* has no wmin'):
        lod.stress_card('test_fet', 4, 0.8)


@pytest.mark.parametrize('width, length', [(6, 0.8), (0.5, 0.8), (4, 0.4), (4, 1.2)])
def test_size_outside_every_bin_is_refused(tmp_path, monkeypatch, width, length):
    monkeypatch.setenv('PDK_ROOT', str(fake_kit(tmp_path, TWO_BINS)))
    with pytest.raises(ValueError, match='no bin of test_model .* holds W %g um, L %g um' % (width, length)):
        lod.stress_card('test_fet', width, length)


@pytest.mark.parametrize('width, expected', [(3.0, 'test_model.2'), (3.0005, 'test_model.2'),
                                             (3.002, 'test_model.1'), (5.0005, 'test_model.1')])
def test_size_on_a_shared_limit_takes_the_bin_defined_last(tmp_path, monkeypatch, width, expected):
    parameters = '* shared\n.param\n+ shared_kvth0 = 2e-8\n'
    monkeypatch.setenv('PDK_ROOT', str(fake_kit(tmp_path, TWO_BINS, parameters)))
    card = lod.stress_card('test_fet', width, 0.8, 'ngspice')
    assert card.name == expected
    assert card.values['kvth0'] == (2e-8 if expected == 'test_model.2' else 1e-8)


def test_unknown_library_is_refused():
    with pytest.raises(ValueError, match="unknown model library 'hspice'"):
        lod.library_file('hspice')


@pytest.mark.parametrize('polarity', [1, -1])
def test_threshold_and_mobility_follow_the_inverse_distances(polarity):
    # L 1 um, sa = sb = 0.5 um against a reference of 1 um: 1/od moves from 1.333 to 2 per um
    card = card_of(polarity, saref=1e-6, sbref=1e-6, kvth0=1e-8, ku0=3e-8)
    shift = lod.shift(card, 2, 1, 0.5, 0.5)
    offset = 2e6 - 2e6 / 1.5
    assert shift.threshold == pytest.approx(polarity * 1e-8 * offset, rel=1e-6)
    assert shift.mobility == pytest.approx((1 + 3e-8 * 2e6) / (1 + 3e-8 * 2e6 / 1.5), rel=1e-6)
    assert shift.saturation == 1.0 and shift.k2 == 0.0 and shift.eta0 == 0.0


def test_size_terms_use_the_length_with_xl_and_the_distances_the_drawn_length():
    card = card_of(1, saref=1e-6, sbref=1e-6, kvth0=1e-8, lkvth0=1e-6, llodvth=1.0, xl=1e-6)
    shift = lod.shift(card, 2, 1, 0.5, 0.5)

    # kstress_vth0 = 1 + 1 um / (1 um + xl)
    assert shift.threshold == pytest.approx(1e-8 / 1.5 * (2e6 - 2e6 / 1.5), rel=1e-6)


def test_shift_between_two_distances_does_not_depend_on_the_reference():
    low = card_of(1, saref=1e-6, sbref=1e-6, kvth0=1e-8, ku0=-2e-8, kvsat=0.2)
    high = card_of(1, saref=3e-6, sbref=2.99e-6, kvth0=1e-8, ku0=-2e-8, kvsat=0.2)
    first = lod.shift_between(low, 3, 0.8, NEAR_UM, FAR_UM)
    second = lod.shift_between(high, 3, 0.8, NEAR_UM, FAR_UM)
    assert first.threshold == pytest.approx(second.threshold, rel=1e-9)
    assert first.mobility == pytest.approx(second.mobility, rel=1e-9)
    assert first.saturation == pytest.approx(second.saturation, rel=1e-9)


def test_zero_distance_is_refused():
    with pytest.raises(ValueError, match='sa_um must be a positive number of um'):
        lod.shift(card_of(1), 3, 0.8, 0, 1)


@pytest.mark.parametrize('library, device, width, length, expected', [
    ('combined', 'sky130_fd_pr__nfet_01v8', 3, 0.8, 'nshort_model.29'),
    ('combined', 'sky130_fd_pr__pfet_01v8_lvt', 4, 2, 'plowvt_model.18'),
    ('ngspice', 'sky130_fd_pr__nfet_01v8', 3, 0.8, 'sky130_fd_pr__nfet_01v8__model.32'),
    ('ngspice', 'sky130_fd_pr__pfet_01v8_lvt', 4, 2, 'sky130_fd_pr__pfet_01v8_lvt__model.20'),
])
def test_pair_fingers_sit_on_a_bin_limit_and_take_the_lower_bin(library, device, width, length, expected):
    card = lod.stress_card(device, width, length, library)
    assert card.name == expected
    assert card.values['kvth0'] > 0


def test_lod_names_of_the_ngspice_library_are_read_from_lod_spice():
    card = lod.stress_card('sky130_fd_pr__pfet_01v8_lvt', 4, 2, 'ngspice')
    assert (card.values['kvth0'], card.values['wkvth0'], card.values['ku0']) == (1.76e-8, 0.73e-6, 5.9e-8)
    assert card.polarity == -1


def test_ngspice_drops_the_ku0_factor_of_bsim4_version_4p5_cards(tmp_path):
    output = kit.run_deck(tmp_path, KU0_ALONE)
    figures = files.read_figures(output, ['near45', 'far45', 'near48', 'far48'])
    hand = lod.shift_between(card_of(1, saref=3e-6, sbref=3e-6, ku0=-2.7e-8), 3, 0.8, NEAR_UM, FAR_UM)
    moved = 2 * (figures['near48'] - figures['far48']) / (figures['near48'] + figures['far48'])
    print('ku0 alone: version 4.5 near/far %.6f, version 4.8 %.4f %%, hand du0/u0 %.4f %%'
          % (figures['near45'] / figures['far45'], 100 * moved, 100 * hand.relative_mobility()))
    assert figures['near45'] == pytest.approx(figures['far45'], rel=1e-9)
    assert moved == pytest.approx(hand.relative_mobility(), rel=TOLERANCE)


def pair_subckt(block):
    if block == 'ota1':
        return benchdecks.cell_of('ota1', 'Xinput')
    text = (benchdecks.ROOT / 'blocks' / 'comparator' / 'comparator.spice').read_text()
    found = re.findall(r'^Xsignal\s.*\s(\S+)\s*$', text, re.M)
    assert len(found) == 1, 'no single Xsignal in the comparator'
    return found[0]


def pair_finger(block):
    """Device, W and L in um of the fingers of a block's input pair, from the built subcircuit."""
    subckt = pair_subckt(block)
    library = benchdecks.ROOT / 'build' / 'spice' / 'nevis.spice'
    assert library.is_file(), 'tiler subcircuits not built: %s' % library
    body = re.search(r'^\.subckt %s .*?^\.ends' % re.escape(subckt), library.read_text(), re.M | re.S)
    assert body, 'no subcircuit %s' % subckt
    sizes = set(re.findall(r'^XM\d+(?:\s+\S+){4}\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s*$', body.group(0), re.M))
    assert len(sizes) == 1, 'fingers of %s differ: %s' % (subckt, sizes)
    device, width, length = sizes.pop()
    return device, float(width), float(length)


def deck(library):
    lines = ['* the input pair fingers of the comparator and ota1 at sa = sb = %g and %g um' % (NEAR_UM, FAR_UM),
             kit.model_section('tt', lod.library_file(library))]
    control = ['.control', 'set numdgt=12', 'op']
    for block, bias in PAIRS.items():
        device, width, length = pair_finger(block)
        nodes = ' '.join('%s_%s' % (block, terminal) for terminal in ('drain', 'gate', 'source', 'bulk'))
        lines += ['v%s_%s %s_%s 0 %r' % (block, terminal, block, terminal, value) for terminal, value in bias.items()]
        for place, distance in (('near', NEAR_UM), ('far', FAR_UM)):
            instance = 'x%s_%s' % (block, place)
            lines.append('%s %s %s w=%r l=%r sa=%r sb=%r sd=0' % (instance, nodes, device, width, length,
                                                               distance, distance))
            for figure in FIGURES:
                control.append('let %s_%s_%s = abs(@m.%s.m%s[%s])' % (block, place, figure, instance, device, figure))
        control.append('showmod m.x%s_near.m%s : lmin lmax wmin wmax' % (block, device))
    names = ['%s_%s_%s' % (block, place, figure) for block in PAIRS for place in ('near', 'far') for figure in FIGURES]
    control += ['print %s' % ' '.join(names), '.endc']
    return '\n'.join(lines + control + ['.end', '']), names


@pytest.fixture(scope='module')
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp('stress')

    def run(library):
        text, names = deck(library)
        output = kit.run_deck(root / library, text)
        limits = re.findall(r'^\s+(lmin|lmax|wmin|wmax)\s+(\S+)\s*$', output, re.M)
        return files.read_figures(output, names), limits

    # each ngspice is held to one thread, so the libraries can load side by side
    with ThreadPoolExecutor(max_workers=len(LIBRARIES)) as pool:
        yield {library: pool.submit(run, library) for library in LIBRARIES}


def hand_and_simulated(runs, library, block):
    figures, _ = runs[library].result()
    device, width, length = pair_finger(block)
    shift = lod.shift_between(lod.stress_card(device, width, length, library), width, length, NEAR_UM, FAR_UM)
    near = {figure: figures['%s_near_%s' % (block, figure)] for figure in FIGURES}
    far = {figure: figures['%s_far_%s' % (block, figure)] for figure in FIGURES}
    return shift, near, far


@pytest.mark.sim
@pytest.mark.parametrize('library', LIBRARIES)
@pytest.mark.parametrize('block', PAIRS)
def test_pair_finger_takes_the_bin_that_ngspice_takes(runs, library, block):
    _, limits = runs[library].result()
    device, width, length = pair_finger(block)
    card = lod.stress_card(device, width, length, library)
    start = 4 * list(PAIRS).index(block)
    assert [name for name, _ in limits[start:start + 4]] == list(lod.LIMITS)
    simulated = [float(value) for _, value in limits[start:start + 4]]
    assert simulated == pytest.approx([float(card.values[name]) for name in lod.LIMITS], rel=1e-9)


@pytest.mark.sim
@pytest.mark.parametrize('library', LIBRARIES)
@pytest.mark.parametrize('block', PAIRS)
def test_threshold_shift_against_simulation(runs, library, block):
    shift, near, far = hand_and_simulated(runs, library, block)
    simulated = near['vth'] - far['vth']
    print('%s pair finger, %s: threshold moves %.3f mV simulated, %.3f mV by hand'
          % (block, library, 1e3 * simulated, 1e3 * shift.threshold))
    assert shift.k2 == 0.0 and shift.eta0 == 0.0, 'the hand figure leaves out the k2 and eta0 terms'
    assert simulated == pytest.approx(shift.threshold, rel=0.01)


# ngspice drops the u0 factor of version 4.5 cards, and mobMod 0 puts Vth in the vertical field,
# which moves the mobility of a pmos finger with its threshold. Both leave the simulated shift of
# the ota1 finger about a quarter below this hand figure, a miss listed in signoff/pending.
MISSED = pytest.mark.xfail(strict=True, reason='nevis:stress:ku0_not_simulated in signoff/pending')


@pytest.mark.sim
@pytest.mark.parametrize('library', LIBRARIES)
@pytest.mark.parametrize('block', ['comparator', pytest.param('ota1', marks=MISSED)])
def test_drain_current_shift_against_hand_figure(runs, library, block):
    shift, near, far = hand_and_simulated(runs, library, block)

    # the mean of the two points, as the current is close to exponential in weak inversion
    current = (near['id'] + far['id']) / 2
    transconductance = (near['gm'] + far['gm']) / 2
    hand = shift.drain_shift(current, transconductance)
    simulated = near['id'] - far['id']
    print('%s pair finger, %s: Id %.4g A, gm %.4g S, dVth %.3f mV, du0/u0 %+.3f %%, dId %.4g A by hand, '
          '%.4g A simulated, ratio %.3f' % (block, library, current, transconductance, 1e3 * shift.threshold,
                                            100 * shift.relative_mobility(), hand, simulated, hand / simulated))

    # the check must refuse a hand figure twice as large or of the wrong sense
    mobility_part = current * shift.relative_mobility()
    threshold_part = -transconductance * shift.threshold
    for wrong in (2 * hand, -hand, mobility_part + 2 * threshold_part, mobility_part - threshold_part):
        assert not (wrong * simulated > 0 and abs(wrong / simulated - 1) <= TOLERANCE), wrong

    assert hand * simulated > 0, 'hand %.4g A and simulated %.4g A differ in sign' % (hand, simulated)
    assert abs(hand / simulated - 1) <= TOLERANCE, (
        'hand %.4g A against simulated %.4g A, ratio %.3f' % (hand, simulated, hand / simulated))
