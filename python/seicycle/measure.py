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


def code_array(codes, minimum, what, full_scale=1024):
    """Codes of a record as integers, checked for length and range."""
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the {what} holds a value that is not a number") from error
    if codes.ndim != 1:
        raise ValueError(f"the {what} must be one column of codes, got shape {codes.shape}")
    if codes.size < minimum:
        raise ValueError(f"the {what} has {codes.size} codes, at least {minimum} are needed")
    if not np.all(np.isfinite(codes)):
        raise ValueError(f"the {what} holds a value that is not finite")
    if not np.all(codes == np.round(codes)):
        raise ValueError(f"the {what} holds a value that is not an integer")
    if codes.min() < 0 or codes.max() > full_scale - 1:
        raise ValueError(f"the {what} spans codes {codes.min():.0f} to {codes.max():.0f}, "
                         f"outside 0 to {full_scale - 1}")
    if np.ptp(codes) == 0:
        raise ValueError(f"the {what} is constant at code {codes[0]:.0f}")
    return codes.astype(int)


def sine_histogram(codes, first=1, last=1022, hits_per_code=256):
    """DNL and INL in LSB of codes first to last from a sine's code histogram.

    The sine must overdrive both ends, so that codes below first and above
    last take the clipped parts. Offset and amplitude of the sine come from
    the hits at and beyond the ends, and each transition from the cumulative
    histogram through the arcsine law. The transitions into first and out of
    last are put on their ideal levels, so the INL is an endpoint INL: the
    INL of a code is the running sum of DNL up to it, which is the error of
    its upper transition, and it is zero for the last code.
    """
    if not 0 < first < last < 1023:
        raise ValueError(f"codes {first} to {last} do not lie inside 1 to 1022")
    count = last - first + 1
    codes = code_array(codes, hits_per_code * count, "sine histogram record")
    hits = np.bincount(codes, minlength=1024)

    # require hits beyond both ends
    below, above = hits[:first].sum(), hits[last + 1:].sum()
    if below == 0 or above == 0:
        raise ValueError(f"the sine spans codes {codes.min()} to {codes.max()}, "
                         f"it must reach past {first} and {last}")

    # estimate offset and amplitude from the end hits
    total = codes.size
    low_cosine, high_cosine = np.cos(np.pi * below / total), np.cos(np.pi * above / total)
    amplitude = count / (low_cosine + high_cosine)
    centre = first + amplitude * low_cosine

    # place transitions first to last + 1 by the arcsine law
    cumulative = below + np.concatenate([[0], np.cumsum(hits[first:last + 1])])
    transitions = centre - amplitude * np.cos(np.pi * cumulative / total)

    dnl = np.diff(transitions) - 1
    return {
        "code": np.arange(first, last + 1),
        "hits": hits,
        "dnl": dnl,
        "inl": np.cumsum(dnl),
        "missing": [int(code) for code in range(first, last + 1) if hits[code] == 0],
        "offset_lsb": float(centre - 512),
        "amplitude_lsb": float(amplitude),
    }


def long_sine_figures(codes, cycles, minimum=4096, full_scale=1024):
    """SNDR, SFDR, ENOB and the spectrum in dBFS of a long coherent sine of codes.

    The record must hold exactly the given whole number of cycles, and the
    signal must be the largest bin, which catches a wrong cycle count.
    dBFS is taken against a sine from code 0 to full_scale.
    """
    codes = code_array(codes, minimum, "sine record", full_scale)
    if int(cycles) != cycles or not 0 < cycles < codes.size // 2:
        raise ValueError(f"{cycles} cycles do not fit a record of {codes.size} samples")
    power = spectrum(codes)
    largest = int(np.argmax(power))
    if largest != cycles:
        raise ValueError(f"the largest bin is {largest}, not the {int(cycles)} cycles given")
    figures = sine_figures(codes, largest)

    # scale to a full-scale sine, whose bin holds (full_scale / 2 * size / 2) ** 2
    full_power = (full_scale * codes.size / 4) ** 2
    spectrum_dbfs = 10 * np.log10(np.maximum(power, 1e-30) / full_power)
    figures.update({
        "enob": (figures["sndr_db"] - 1.76) / 6.02,
        "signal_dbfs": float(spectrum_dbfs[figures["bin"]]),
        "frequency": np.arange(power.size) / codes.size,
        "spectrum_dbfs": spectrum_dbfs,
    })
    return figures
