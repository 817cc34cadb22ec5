import numpy as np
from scipy.linalg import expm

DOCUMENTED_ZEROS = (1.0, 1.0, 1.0)
DOCUMENTED_DENOMINATOR = np.polymul([1.0, -0.337], [1.0, -0.5898, 0.2801])


def documented_ntf():
    return np.poly(DOCUMENTED_ZEROS), DOCUMENTED_DENOMINATOR


def loop_filter(numerator, denominator):
    """H(z) = 1/NTF - 1 as a ratio of polynomials in z, highest power first."""
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if numerator.size != denominator.size or numerator[0] != 1 or denominator[0] != 1:
        raise ValueError('the NTF must be monic and proper in both polynomials')
    return np.trim_zeros(denominator - numerator, 'f'), numerator


def impulse_response(numerator, denominator, count):
    """Samples 0 .. count-1 of the impulse response of numerator/denominator in z."""
    order = denominator.size - 1
    padded = np.concatenate([np.zeros(order + 1 - numerator.size), numerator])
    response = np.zeros(count)
    for index in range(count):
        value = padded[index] if index <= order else 0.0
        for lag in range(1, min(index, order) + 1):
            value -= denominator[lag] * response[index - lag]
        response[index] = value
    return response


def chain_response(order, start, stop, count):
    """Samples 0 .. count-1 of 1/s^order driven by a unit pulse from start to stop.

    Time is in clock periods. The pulse is integrated exactly through the
    matrix exponential of the integrator chain, so a sample that falls inside
    the pulse sees the part of it that has passed.
    """
    system = np.zeros((order + 1, order + 1))
    for index in range(order - 1):
        system[index + 1, index] = 1.0
    system[0, order] = 1.0

    response = np.zeros(count)
    for index in range(count):
        time = float(index)
        if time <= start:
            continue
        state = np.zeros(order + 1)
        state[order] = 1.0
        state = expm(system * (min(time, stop) - start)) @ state
        state[order] = 0.0
        if time > stop:
            state = expm(system * (time - stop)) @ state
        response[index] = state[order - 1]
    return response


def fit_chain(target, start, stop, orders=(1, 2, 3), direct=False, first=1):
    """Least-squares weights of 1/s^order paths (and a direct path at sample 1)
    whose sampled pulse response matches target from sample first on."""
    count = target.size
    columns = [chain_response(order, start, stop, count) for order in orders]
    if direct:
        column = np.zeros(count)
        column[1] = 1.0
        columns.append(column)
    basis = np.array(columns).T[first:]
    weights, *_ = np.linalg.lstsq(basis, target[first:], rcond=None)
    residual = np.max(np.abs(basis @ weights - target[first:]))
    return weights, residual


def continuous_coefficients(numerator, denominator, count=24):
    """The loop filter's 1/s, 1/s^2, 1/s^3 weights for a plain NRZ DAC, and the
    1/s, 1/s^2, 1/s^3 and direct weights for an NRZ DAC starting half a clock late."""
    numerator_h, denominator_h = loop_filter(numerator, denominator)
    target = impulse_response(numerator_h, denominator_h, count)
    plain, plain_residual = fit_chain(target, 0.0, 1.0)
    delayed, delayed_residual = fit_chain(target, 0.5, 1.5, direct=True)
    return {
        'plain': plain,
        'plain_residual': plain_residual,
        'delayed': delayed[:3],
        'direct': delayed[3],
        'delayed_residual': delayed_residual,
    }
