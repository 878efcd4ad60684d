"""Ideal 2-2 cascade and its bit-exact cancellation reference."""

import numpy as np

DECIMATION = 32
FULL_SCALE_SINC5 = 10**6 * DECIMATION**5
FULL_SCALE_SINC3 = 10**6 * DECIMATION**3
FILL_WORDS = 5
RETIME_CYCLES = 2
SEARCH_SETTLE_WORDS = 16
SEARCH_WORDS = 1900
CODES = range(-32, 32)


def modulate(x, leak=1.0):
    """Return y1, y2 (0 or 1) and the y2 quantiser error for input x in units of Vr.

    leak is the factor a of the first stage's two integrators, v[n+1] = a v[n] + ...
    """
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
            leak * i1 + 0.25 * x[n] - 0.25 * b1,
            leak * i2 + 0.5 * i1 - 0.25 * b1,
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

    The bits start at the first edge that the logic acts on, two edges after
    rst_n rises. Word m is decimated at edge 32 m + 31 counted from there,
    when the registered integrators hold the sinc5 sum up to sample 32 m + 26
    and the sinc3 sum up to sample 32 m + 28.
    """
    y0, u, v = cancellation_terms(y1_bits, y2_bits)
    dout = (
        10**6 * decimated(y0, 5, 26)
        + 2000 * k * decimated(u, 5, 26)
        + k * k * decimated(v, 5, 26)
    )
    dfast = decimated(cancelled_word(y1_bits, y2_bits, k), 3, 28)
    return [int(value) for value in dout], [int(value) for value in dfast]


def search_differences(y1_bits, y2_bits):
    """Return (d3Y0, d3U, d3V) of the decimated sinc5 words that the k search accumulates.

    The search skips the first 16 words and takes the third differences of
    words 16 to 1915, each with the three words before it. Words before the
    first one count as zero, as the logic's registers do after reset.
    """
    y0, u, v = cancellation_terms(y1_bits, y2_bits)
    words = [decimated(term, 5, 26) for term in (y0, u, v)]
    last = SEARCH_SETTLE_WORDS + SEARCH_WORDS
    if len(words[0]) < last:
        raise ValueError(f"the search needs {last} words, the bits give {len(words[0])}")
    return [
        tuple(int(word[m]) - 3 * int(word[m - 1]) + 3 * int(word[m - 2]) - int(word[m - 3])
              for word in words)
        for m in range(SEARCH_SETTLE_WORDS, last)
    ]


def in_band_powers(differences):
    """Return P(k) = sum of (10^6 d3Y0 + 2000 k d3U + k^2 d3V)^2 for every code, exactly."""
    return {
        k: sum((10**6 * dy0 + 2000 * k * du + k * k * dv) ** 2 for dy0, du, dv in differences)
        for k in CODES
    }


def best_code(powers):
    """Return the code of least power, the lowest code on a tie."""
    return min(CODES, key=lambda k: (powers[k], k))
