"""Discrete-time model of the third-order incremental loop, its triple sum and the sinc4 decimator."""
from dataclasses import dataclass
from math import comb

import numpy as np

PERIODS = 2048
DECIMATION = 512
SINC_ORDER = 4


@dataclass(frozen=True)
class Loop:
    """Coefficients of the low-distortion loop, states in units of Vref.

    b, c1 and c2 are the integrator gains of equation (1), a1 to a3 the feed-forward weights into the
    quantizer, which also sees the input directly.
    """

    b: float
    c1: float
    c2: float
    a1: float
    a2: float
    a3: float


def ntf_denominator(out_of_band_gain=1.5):
    """Denominator of a maximally flat third-order NTF with three zeros at DC, in powers of 1/z."""

    def poles(corner):
        analog = corner * np.exp(1j * np.pi * (np.arange(3) + 2) / 3)
        return (1 + analog / 2) / (1 - analog / 2)

    # bisect the corner for the gain at fs/2, which rises with it
    low, high = 1e-4, 3.0
    for _ in range(200):
        corner = (low + high) / 2
        if 8 / abs(np.prod(-1 - poles(corner))) > out_of_band_gain:
            high = corner
        else:
            low = corner
    return np.real(np.poly(poles(corner)))


def design_loop(gain=0.25, out_of_band_gain=1.5):
    """Loop with b = c1 = c2 = gain and feed-forward weights that give the NTF above.

    With delaying integrators the loop filter seen from the DAC is
    b (a1 I + a2 c1 I^2 + a3 c1 c2 I^3), I = z^-1 / (1 - z^-1), and 1 + that filter must equal
    D(z) / (1 - z^-1)^3. Matching the numerator term by term gives the weights.
    """
    _, d1, d2, d3 = ntf_denominator(out_of_band_gain)
    a1 = (d1 + 3) / gain
    second = (d2 - 3) / gain + 2 * a1
    third = (d3 + 1) / gain - a1 + second
    return Loop(b=gain, c1=gain, c2=gain, a1=a1, a2=second / gain, a3=third / gain ** 2)


def modulate(level, loop, periods=PERIODS):
    """Bit stream (1 for +Vref) and integrator states for a DC input level in units of Vref.

    states[k] holds the three integrator outputs at the start of period k, so states[n] is
    V_i3[n] of equation (1) in its last column.
    """
    bits = np.zeros(periods, dtype=np.uint8)
    states = np.zeros((periods + 1, 3))
    first = second = third = 0.0
    for k in range(periods):
        decision = level + loop.a1 * first + loop.a2 * second + loop.a3 * third >= 0
        feedback = 1.0 if decision else -1.0
        bits[k] = decision
        first, second, third = first + loop.b * (level - feedback), second + loop.c1 * first, third + loop.c2 * second
        states[k + 1] = first, second, third
    return bits, states


def signs(bits):
    """Bit 1 is +1 and bit 0 is -1, as in sum3 and the DAC."""
    return 2 * np.asarray(bits, dtype=np.int64) - 1


def triple_sums(bits):
    """Triple sum of equation (2) after n = 1, 2, ... periods, the value sum3 holds after n steps."""
    first = np.concatenate(([0], np.cumsum(signs(bits))))
    second = np.concatenate(([0], np.cumsum(first[:-1])))
    third = np.concatenate(([0], np.cumsum(second[:-1])))
    return third[1:]


def estimate(total, periods=PERIODS):
    """Vin / Vref from the triple sum after the given number of periods, equation (2)."""
    return total / comb(periods, 3)


def lsb(loop, periods=PERIODS):
    """V_LSB / Vref of equation (3). The estimate is good to half of it while |V_i3| <= Vref."""
    return 2 / (comb(periods, 3) * loop.c2 * loop.c1 * loop.b)


def sinc_taps(decimation=DECIMATION, order=SINC_ORDER):
    """Integer impulse response of (1 + z^-1 + ... + z^-(M-1))^L, which sums to M^L."""
    taps = np.ones(1, dtype=np.int64)
    for _ in range(order):
        taps = np.convolve(taps, np.ones(decimation, dtype=np.int64))
    return taps


def sinc_outputs(samples, decimation=DECIMATION, order=SINC_ORDER):
    """Unscaled sinc outputs after every M samples from a cleared filter, exact integers."""
    taps = sinc_taps(decimation, order)
    samples = np.asarray(samples, dtype=np.int64)
    outputs = []
    for end in range(decimation, len(samples) + 1, decimation):
        span = min(end, len(taps))
        outputs.append(int(np.dot(taps[:span], samples[end - 1::-1][:span])))
    return outputs


def sinc_gain(frequency, decimation=DECIMATION, order=SINC_ORDER):
    """H(z) of equation (4) at frequencies given as fractions of fs."""
    delay = np.exp(-2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)))
    gain = (np.sum(delay[:, None] ** np.arange(decimation), axis=1) / decimation) ** order
    return gain if np.ndim(frequency) else gain[0]
