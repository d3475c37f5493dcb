"""Static and dynamic figures of the converter."""

import numpy as np


def endpoint_deviation(codes):
    """Distance of equally spaced levels' codes from their endpoint line, in LSB."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 3:
        raise ValueError("an endpoint fit needs at least three levels")
    return codes - np.linspace(codes[0], codes[-1], codes.size)


def endpoint_fit_error(codes):
    """Worst distance of equally spaced levels' codes from their endpoint line, in LSB."""
    return float(np.max(np.abs(endpoint_deviation(codes))))


def code_from_digits(digits):
    """Corrected code from the redundant digits d1 to d10, each -1, 0 or +1."""
    digits = list(digits)
    if len(digits) != 10:
        raise ValueError(f"a conversion takes ten digits, got {len(digits)}")
    total = 0
    for digit in digits:
        if digit not in (-1, 0, 1):
            raise ValueError(f"digit {digit} is not -1, 0 or +1")
        total = 2 * total + digit
    return min(max((total + 1024) // 2, 0), 1023)


def spectrum(samples):
    """One-sided power spectrum of a coherently sampled record, DC removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise ValueError(f"a spectrum needs at least 8 samples, got {samples.size}")
    if np.ptp(samples) == 0:
        raise ValueError("the record is constant")
    values = np.fft.rfft(samples - samples.mean())
    power = np.abs(values) ** 2
    power[0] = 0.0
    return power


def sine_figures(samples, cycles=None):
    """SNDR and SFDR in dB of a coherent sine record.

    The signal bin is the given number of cycles, or the largest bin.
    No window is applied, so the record must hold a whole number of cycles.
    """
    power = spectrum(samples)
    signal_bin = int(np.argmax(power)) if cycles is None else int(cycles)
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} is outside the spectrum")
    signal = power[signal_bin]
    rest = power.copy()
    rest[signal_bin] = 0.0
    noise = rest.sum()
    spur = rest.max()
    sndr = 10 * np.log10(signal / noise) if noise > 0 else np.inf
    sfdr = 10 * np.log10(signal / spur) if spur > 0 else np.inf
    return {"sndr_db": float(sndr), "sfdr_db": float(sfdr), "bin": signal_bin}


def missing_codes(codes, first=1, last=1022):
    """Codes from first to last that a slow ramp never hit.

    The end codes take the over- and under-range hits, so the default range
    leaves them out.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("the ramp record is empty")
    if codes.min() > first or codes.max() < last:
        raise ValueError(f"the ramp spans codes {codes.min()} to {codes.max()}, not {first} to {last}")
    hits = np.bincount(codes.astype(int), minlength=last + 1)
    return [int(code) for code in range(first, last + 1) if hits[code] == 0]
