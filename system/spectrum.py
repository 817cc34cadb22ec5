import argparse
import math
import sys

import numpy as np

DC_BINS = 3
SIGNAL_HALF_WIDTH = 1


def hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16:
        raise ValueError('a record of at least 16 samples is needed, got shape %s' % (samples.shape,))
    if not np.all(np.isfinite(samples)):
        raise ValueError('the record holds a value that is not finite')
    return np.abs(np.fft.rfft(samples * hann(samples.size))) ** 2


def sndr_db(samples, signal_bin, band_bin):
    """SNDR over bins up to band_bin of a coherent, Hann-windowed record.

    The signal takes its bin and one on each side, the first DC_BINS bins are
    left out, and every other bin in the band counts as noise and distortion.
    """
    power = power_spectrum(samples)
    if not DC_BINS + SIGNAL_HALF_WIDTH <= signal_bin <= band_bin - SIGNAL_HALF_WIDTH:
        raise ValueError('signal bin %d is not inside the band (bins %d to %d)'
                         % (signal_bin, DC_BINS, band_bin))
    if band_bin >= power.size:
        raise ValueError('band bin %d is past the last bin %d' % (band_bin, power.size - 1))

    signal = slice(signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1)
    band = power[:band_bin + 1].copy()
    signal_power = band[signal].sum()
    band[:DC_BINS] = 0
    band[signal] = 0
    noise_power = band.sum()

    # a stuck output has neither signal nor noise, and must still read as a figure
    tiny = 1e-30 * max(power.sum(), 1e-300)
    return 10 * math.log10((signal_power + tiny) / (noise_power + tiny))


def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().split()
    except OSError as error:
        raise ValueError('cannot read %s: %s' % (path, error.strerror))
    values = []
    for number, word in enumerate(lines, 1):
        try:
            value = float(word)
        except ValueError:
            raise ValueError('%s: entry %d is not a number: %r' % (path, number, word))
        if not math.isfinite(value):
            raise ValueError('%s: entry %d is not finite: %r' % (path, number, word))
        values.append(value)
    return np.array(values)


def main(arguments=None):
    parser = argparse.ArgumentParser(description='SNDR of a coherent record')
    parser.add_argument('record', help='text file of output samples, one a line')
    parser.add_argument('--signal-bin', type=int, required=True)
    parser.add_argument('--band-bin', type=int, required=True)
    options = parser.parse_args(arguments)
    try:
        figure = sndr_db(read_record(options.record), options.signal_bin, options.band_bin)
    except ValueError as error:
        print('spectrum: %s' % error, file=sys.stderr)
        return 1
    print('sndr_db = %.3f' % figure)
    return 0


if __name__ == '__main__':
    sys.exit(main())
