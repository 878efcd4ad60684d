"""Ideal 2-2 cascade and its bit-exact cancellation reference."""

import numpy as np

DECIMATION = 32
FULL_SCALE_SINC5 = 10**6 * DECIMATION**5
FULL_SCALE_SINC3 = 10**6 * DECIMATION**3
FILL_WORDS = 5
RETIME_CYCLES = 2


def modulate(x):
    """Return y1, y2 (0 or 1) and the y2 quantiser error for input x in units of Vr."""
    count = len(x)
    y1 = np.zeros(count, dtype=np.int64)
    y2 = np.zeros(count, dtype=np.int64)
    error2 = np.zeros(count)
    i1 = i2 = i3 = i4 = 0.0
    for n in range(count):
        b1 = 1.0 if i2 >= 0 else -1.0
        b2 = 1.0 if i4 >= 0 else -1.0
        y1[n] = b1 > 0
        y2[n] = b2 > 0

        # Take the one-bit quantiser gain as 8, so that y2 = 8 * I4 + E2
        error2[n] = b2 - 8.0 * i4

        i1, i2, i3, i4 = (
            i1 + 0.25 * x[n] - 0.25 * b1,
            i2 + 0.5 * i1 - 0.25 * b1,
            i3 + 1.0 * i2 - 0.375 * b1 - 0.25 * b2,
            i4 + 0.5 * i3 - 0.25 * b2,
        )
    return y1, y2, error2


def delayed(values, cycles, fill):
    """Delay an integer sequence by a number of cycles, filling the start."""
    head = np.full(cycles, fill, dtype=np.int64)
    return np.concatenate([head, values[: len(values) - cycles]])


def retimed_bits(bits):
    """Map pin bits to +1/-1 as the retiming flops present them, edge by edge."""
    bipolar = 2 * np.asarray(bits, dtype=np.int64) - 1
    return delayed(bipolar, RETIME_CYCLES, -1)


def cancellation_terms(y1_bits, y2_bits):
    """Return the full-rate integers Y0, U and V of the cancellation filter."""
    y1 = retimed_bits(y1_bits)
    y2 = retimed_bits(y2_bits)
    w = 2 * y2 + 2 * delayed(y1, 2, -1)
    w_last = delayed(w, 1, -4)
    w_before = delayed(w, 2, -4)
    y0 = delayed(y1, 2, -1) + w - 2 * w_last + w_before
    u = w_last - w_before
    v = w_before
    return y0, u, v


def cancelled_word(y1_bits, y2_bits, k):
    """Return 10^6 * Y at full rate for pole code k."""
    y0, u, v = cancellation_terms(y1_bits, y2_bits)
    return 10**6 * y0 + 2000 * k * u + k * k * v


def sinc_kernel(order):
    """Return the integer impulse response of sinc^order decimate by 32."""
    kernel = np.array([1], dtype=np.int64)
    for _ in range(order):
        kernel = np.convolve(kernel, np.ones(DECIMATION, dtype=np.int64))
    return kernel


def decimated(full_rate, order, offset):
    """Filter with sinc^order and keep every 32nd sample, starting at offset."""
    filtered = np.convolve(full_rate, sinc_kernel(order))[: len(full_rate)]
    return filtered[offset::DECIMATION]


def reference_words(y1_bits, y2_bits, k):
    """Return the dout and dfast words that the logic produces, word m first.

    Word m is decimated at edge 32 m + 31 after reset release, when the
    registered integrators hold the sinc5 sum up to sample 32 m + 26 and the
    sinc3 sum up to sample 32 m + 28.
    """
    y0, u, v = cancellation_terms(y1_bits, y2_bits)
    dout = (
        10**6 * decimated(y0, 5, 26)
        + 2000 * k * decimated(u, 5, 26)
        + k * k * decimated(v, 5, 26)
    )
    dfast = decimated(cancelled_word(y1_bits, y2_bits, k), 3, 28)
    return [int(value) for value in dout], [int(value) for value in dfast]
