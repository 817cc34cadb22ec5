import math
import re
import sys
from pathlib import Path

# python puts only benches/ on the path; the loop and the figure reader live in system/
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quantizer import COMPARATORS, BenchError, environment, ideal_mv, run, searched
from system import files, loop

COEFFICIENTS = ROOT / 'system' / 'coefficients.toml'
INTEGRATOR = ROOT / 'benches' / 'ota3_ac.sp'
SEARCH = ROOT / 'benches' / 'common_mode.sp'
COMPARATOR_INCLUDE = '.include blocks/comparator/comparator.spice'
SETTLE = 100e-6
EARLY = 90e-6
SETTLED_MV = 0.05
RAIL_MARGIN = 0.05
NODES = ('vgp', 'vgn', 'outp', 'outn')


def integrator(text):
    """The string lines of ota3's virtual grounds and the capacitor and feedback sizes
    of benches/ota3_ac.sp, so that both benches close ota3 the same way."""
    strings = re.findall(r'^X\w+ vg[pn] vcm 0 sky130_fd_pr__res_xhigh_po_\S+ l=\S+$', text, re.M)
    if not strings or len(strings) % 2:
        raise BenchError('ota3_ac.sp: expected strings in pairs from vgp and vgn to vcm, found %d' % len(strings))
    sizes = {}
    for name in ('ncap', 'rfeedback'):
        found = re.findall(r'^\.param\s.*\b%s=(\S+)' % name, text, re.M)
        if len(found) != 1:
            raise BenchError('ota3_ac.sp: expected one %s parameter, found %d' % (name, len(found)))
        sizes[name] = found[0]
    return strings, sizes


def operating_deck(header, ota3, bias, strings, sizes):
    return '''ota3 in its integrator: output common mode
.include {header}
.include {ota3}
.include {bias}
.option method=gear
.param ncap={ncap} rfeedback={rfeedback}
Vsupply vdd 0 {{vdd}}
Vbias vddb 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Vref ref 0 {{vdd/2}}
Xbias vddb vddb ibias vddb 0 bias
Xdut vgp vgn outp outn ref ibias vdd 0 ota3
{strings}
Xcapp vgp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={{ncap}}
Xcapn vgn outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={{ncap}}
Rfeedp vgp outn {{rfeedback}}
Rfeedn vgn outp {{rfeedback}}
* in the kit's compatibility mode the operating point of some mismatch samples put the
* virtual grounds hundreds of volts off; held at VCM for it with the outputs, they settle
* in the transient
.ic v(vgp)={{vdd/2}} v(vgn)={{vdd/2}} v(outp)={{vdd/2}} v(outn)={{vdd/2}}
.control
set num_threads=1
tran 1u {settle}
let common = ((v(outp) + v(outn))/2 - v(vcm))*1000
let difference = (v(outp) - v(outn))*1000
meas tran cm_early_mv find common at={early}
let last = length(common) - 1
let cm_mv = common[last]
let diff_mv = difference[last]
echo "cm_mv = $&cm_mv"
echo "diff_mv = $&diff_mv"
{nodes}
.endc
.end
'''.format(header=header, ota3=ota3, bias=bias, strings='\n'.join(strings), settle=SETTLE, early=EARLY,
           nodes='\n'.join('let node = v(%s)[last]\necho "node_%s = $&node"' % (node, node) for node in NODES),
           **sizes)


def operating_point(log, vdd):
    """ota3's output common mode and difference in mV; the run must have settled
    and kept its nodes between the rails."""
    try:
        figures = files.read_figures(log, ('cm_mv', 'diff_mv', 'cm_early_mv') + tuple('node_' + node for node in NODES))
    except ValueError as error:
        raise BenchError('operating point: %s' % error) from None
    for node in NODES:
        value = figures['node_' + node]
        if not -RAIL_MARGIN <= value <= vdd + RAIL_MARGIN:
            raise BenchError('operating point: %s at %.4g V lies outside the rails' % (node, value))
    drift = figures['cm_mv'] - figures['cm_early_mv']
    if abs(drift) > SETTLED_MV:
        raise BenchError('operating point: the common mode still moved %.4g mV in the last %g us'
                         % (drift, (SETTLE - EARLY) * 1e6))
    return figures['cm_mv'], figures['diff_mv']


def flips(log):
    """Flip points in mV by comparator, nan where the search found none."""
    points = []
    for k in COMPARATORS:
        found = re.findall(r'^flip_mv_%d = (\S+)\s*$' % k, log, re.M)
        if len(found) != 1:
            raise BenchError('search printed flip_mv_%d %d times' % (k, len(found)))
        try:
            points.append(float(found[0]))
        except ValueError:
            raise BenchError('flip_mv_%d is garbled: %r' % (k, found[0])) from None
    return points


def offsets(errors_mv, gain, vdd):
    """Threshold errors in mV as offsets on the loop's quantizer input, whose full scale
    is g (VREFP - VREFN) with VREFP at VDD and VREFN at VSS."""
    return tuple(error / (gain * vdd * 1000) for error in errors_mv)


def sndr_db(errors_mv, design, noise, vdd):
    """SNDR of the behavioural loop at -6 dBFS with the input noise and DWA, its
    thresholds moved by errors_mv, and whether it diverged."""
    moved = loop.Run(design, noise_rms=noise, dwa=True, threshold_offsets=offsets(errors_mv, design.g, vdd))
    result = loop.simulate([moved])[0]
    return result.sndr_db, result.diverged


def main(bias, comparator):
    folder, header, vdd, corner, ota3 = environment()
    for path in (ota3, Path(bias), Path(comparator)):
        if not path.is_file():
            raise BenchError('netlist not found: %s' % path)

    # ota3 in its integrator settles from its virtual grounds at VCM
    strings, sizes = integrator(INTEGRATOR.read_text())
    log = run(folder, 'operating.sp', operating_deck(header, ota3, Path(bias).resolve(), strings, sizes))
    common, difference = operating_point(log, vdd)
    print('cm_mv = %.4f' % common)
    print('diff_mv = %.4f' % difference)

    # seven comparators searched at that common mode against ideal references
    try:
        design, noise = loop.read_coefficients(COEFFICIENTS, corner)
    except ValueError as error:
        raise BenchError(str(error)) from None
    template = SEARCH.read_text()
    ideals = [ideal_mv(k, vdd, design.g) for k in COMPARATORS]
    settings = {'cmshift': common / 1000}
    settings.update({'t%d' % k: ideal / 1000 for k, ideal in zip(COMPARATORS, ideals)})
    deck = searched(template, header, Path(comparator).resolve(), settings, COMPARATOR_INCLUDE)
    points = flips(run(folder, 'search.sp', deck))
    errors = [point - ideal for point, ideal in zip(points, ideals)]
    for k, point, error in zip(COMPARATORS, points, errors):
        print('flip_mv_%d = %.4f' % (k, point))
        print('error_mv_%d = %.4f' % (k, error))

    if any(math.isnan(error) for error in errors):
        print('sndr_db = nan')
        return
    figure, diverged = sndr_db(errors, design, noise, vdd)
    print('diverged = %d' % diverged)
    print('sndr_db = %.3f' % figure)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        print('usage: common_mode.py BIAS_NETLIST COMPARATOR_NETLIST', file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except BenchError as error:
        print('common_mode: %s' % error, file=sys.stderr)
        sys.exit(1)
