import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from system import spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests' / 'cases' / 'system'
LENGTH = 2 ** 14
PRIME_BIN = 1021


def quantized_sine(bits):
    step = 2.0 / 2 ** bits
    samples = (1 - step / 2) * np.sin(2 * np.pi * PRIME_BIN / LENGTH * np.arange(LENGTH))
    return np.round(samples / step) * step


@pytest.mark.parametrize('bits', [6, 8, 10, 12])
def test_quantized_sine_gives_textbook_sqnr(bits):
    figure = spectrum.sndr_db(quantized_sine(bits), PRIME_BIN, LENGTH // 2 - 1)
    assert figure == pytest.approx(6.02 * bits + 1.76, abs=1.0)


def test_band_limit_counts_only_band_noise():
    samples = quantized_sine(8)
    whole = spectrum.sndr_db(samples, PRIME_BIN, LENGTH // 2 - 1)
    quarter = spectrum.sndr_db(samples, PRIME_BIN, LENGTH // 8)
    assert quarter - whole == pytest.approx(10 * math.log10(4), abs=1.0)


def test_stuck_record_still_gives_a_figure():
    figure = spectrum.sndr_db(np.ones(4096), 17, 64)
    assert math.isfinite(figure)
    assert figure < 10


@pytest.mark.parametrize('signal_bin, band_bin, message', [
    (2, 64, 'not inside the band'),
    (64, 64, 'not inside the band'),
    (17, 4096, 'past the last bin'),
])
def test_bins_out_of_range_fail(signal_bin, band_bin, message):
    with pytest.raises(ValueError, match=message):
        spectrum.sndr_db(np.zeros(4096), signal_bin, band_bin)


@pytest.mark.parametrize('samples', [np.full(4096, np.nan), np.zeros(8), np.zeros((64, 64))])
def test_bad_records_fail(samples):
    with pytest.raises(ValueError):
        spectrum.sndr_db(samples, 5, 30)


def run_cli(*arguments):
    return subprocess.run([sys.executable, '-m', 'system.spectrum', *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_reads_a_record(tmp_path):
    record = tmp_path / 'record.txt'
    record.write_text('\n'.join('%.9f' % value for value in quantized_sine(10)))
    result = run_cli(str(record), '--signal-bin', str(PRIME_BIN), '--band-bin', str(LENGTH // 2 - 1))
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split('=')[1]) == pytest.approx(61.96, abs=1.0)


@pytest.mark.parametrize('name, message', [
    ('absent.txt', 'cannot read'),
    ('garbled_record.txt', 'not a number'),
    ('infinite_record.txt', 'not finite'),
])
def test_cli_refuses_bad_records(name, message):
    result = run_cli(str(CASES / name), '--signal-bin', '5', '--band-bin', '8')
    assert result.returncode == 1
    assert message in result.stderr
    assert 'sndr_db' not in result.stdout
