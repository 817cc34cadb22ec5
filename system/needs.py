import math
from pathlib import Path

from system import files

HERE = Path(__file__).resolve().parent
COEFFICIENTS = HERE / 'coefficients.toml'
DESIGN = HERE / 'design.toml'

# disturbance assumed on VCM and on VDD, rms in the band, and the part of ota1's
# noise budget that each may take: the two together half its power
DISTURBANCE_V = 10e-3
SHARE = 0.5

LOW_HZ = 20.0
ELEMENTS = 7
POINTS = 200


class Loop:
    """As-built weights, string and capacitor counts and the clock, from
    system/coefficients.toml and system/design.toml."""

    def __init__(self, coefficients=COEFFICIENTS, design=DESIGN):
        data = files.read_toml(coefficients)
        self.clock_hz = files.number(files.read_toml(design), 'loop', 'clock_hz', design)
        for key in ('a1', 'c2', 'c3', 'f2', 'k1', 'kd', 'dac3a', 'g'):
            setattr(self, key, files.number(data, 'coefficients', key, coefficients))
        self.strings = {key: files.number(data, 'strings', key, coefficients)
                        for key in ('c3', 'f2', 'in3', 'dac3a', 'dac3b')}
        self.unit3_ohms = files.number(data, 'units', 'integrator3_ohms', coefficients)
        self.capacitor_farads = files.number(data, 'units', 'capacitor_farads', coefficients)
        self.capacitors3 = files.number(data, 'capacitors', 'c3', coefficients)
        self.budget_uv = files.number(data, 'noise', 'ota1_budget_uv', coefficients)
        self.band_hz = files.number(data, 'noise', 'band_hz', coefficients)

    def s(self, frequency_hz):
        return 2j * math.pi * frequency_hz / self.clock_hz

    def conductances3(self):
        """Conductance of each path into the third virtual ground, one side;
        each DAC has seven elements in parallel."""
        ohms = self.unit3_ohms
        paths = {key: 1 / (self.strings[key] * ohms) for key in ('c3', 'f2', 'in3')}
        paths.update({key: ELEMENTS / (self.strings[key] * ohms) for key in ('dac3a', 'dac3b')})
        return paths

    def shares3(self):
        paths = self.conductances3()
        return {key: value / sum(paths.values()) for key, value in paths.items()}

    def weight3(self):
        """Conductance into the third virtual ground over C3 fs."""
        siemens = sum(self.conductances3().values())
        return siemens / (self.capacitors3 * self.capacitor_farads * self.clock_hz)


def referral(loop, stage, frequency_hz):
    """Modulator input per volt of error at the virtual ground of integrator
    stage, through the integrators in front of it; the error also reaches the
    output directly, the s term."""
    s = loop.s(frequency_hz)
    if stage == 1:
        return 1.0
    if stage == 2:
        return abs(s * (1 + s / loop.c2)) / loop.a1
    if stage == 3:
        path = loop.a1 * loop.c2 * loop.c3 / s ** 2 + loop.a1 * loop.f2 / s + loop.k1
        return abs(loop.weight3() + s) / (loop.g * abs(path))
    raise ValueError('no integrator %r' % stage)


def band(loop, points=POINTS):
    ratio = loop.band_hz / LOW_HZ
    return [LOW_HZ * ratio ** (k / (points - 1)) for k in range(points)]


def largest_referral(loop, stage):
    """The greatest referral over the band and its frequency."""
    return max((referral(loop, stage, frequency), frequency) for frequency in band(loop))


def rejection_need_db(loop):
    """Rejection that keeps a disturbance of DISTURBANCE_V within SHARE of the
    power of ota1's noise budget, referred to ota1's input."""
    allowed = loop.budget_uv * 1e-6 * math.sqrt(SHARE / 2)
    return 20 * math.log10(DISTURBANCE_V / allowed)


def rejection_limit_db(loop, stage):
    """ota1's need relaxed by the stage's largest referral, rounded up to a whole dB."""
    ratio, _ = largest_referral(loop, stage)
    return math.ceil(rejection_need_db(loop) + 20 * math.log10(ratio) - 1e-9)


def input_range_limit_mv(margins_mv, static_mv, row_mv, share):
    """Output common-mode shift that a source of the given share of the next
    integrator's conductance may have before the next op-amp's tail margin, by
    corner, less its own static offset, reaches the row; rounded down."""
    if set(margins_mv) != set(static_mv) or not margins_mv:
        raise ValueError('margins and static offsets must name the same corners')
    if not 0 < share <= 1:
        raise ValueError('share must lie in (0, 1], got %r' % share)
    room = min(margins_mv[corner] - row_mv - static_mv[corner] for corner in margins_mv)
    if room <= 0:
        raise ValueError('no room left over the %g mV row' % row_mv)
    return math.floor(room / share)


def quantizer_limit_mv(budget_3sigma_mv, comparator_sigma_mv, cm_share, sensitivity, fraction):
    """ota3's output common-mode shift over its swing whose share fraction at the
    outer thresholds, times the comparator's threshold shift per volt of input
    common mode, stays within cm_share of the budget that the comparator's own
    offset leaves at three sigma; rounded down to 0.1 mV."""
    left = budget_3sigma_mv - 3 * comparator_sigma_mv
    if left <= 0 or sensitivity <= 0 or not 0 < fraction <= 1:
        raise ValueError('no threshold budget left (%g mV) or a bad sensitivity %g or fraction %g'
                         % (left, sensitivity, fraction))
    return math.floor(10 * cm_share * left / (sensitivity * fraction)) / 10


def main():
    loop = Loop()
    print('need at ota1: %.2f dB (%g mV on VCM and on VDD, %g uV each at its input)'
          % (rejection_need_db(loop), DISTURBANCE_V * 1e3, loop.budget_uv * math.sqrt(SHARE / 2)))
    print('weight into the third virtual ground G3/(C3 fs) = %.4f' % loop.weight3())
    print('shares of its conductance: %s' % ', '.join(
        '%s %.1f %%' % (key, 100 * value) for key, value in loop.shares3().items()))
    for stage in (1, 2, 3):
        ratio, frequency = largest_referral(loop, stage)
        print('ota%d: referral %.4f (%.2f dB) at %.0f Hz, rejection limit %d dB'
              % (stage, ratio, 20 * math.log10(ratio), frequency, rejection_limit_db(loop, stage)))


if __name__ == '__main__':
    main()
