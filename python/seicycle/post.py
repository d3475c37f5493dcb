"""Figures from the records that the benches write into their run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import endpoint_fit_error, sine_figures
from .records import RecordError, read_record, write_record
from .waveform import crossings, read_wave, sample, window_margins

LEVELS = 16
SINE_SAMPLES = 32
BITS = [f"code{bit}" for bit in range(10)]
CONVERTER = ["vdd", "valid", "sel_in", "cmp_hi", "cmp_lo", "ph2", "vin", *BITS]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return Path(folder)


def valid_codes(wave, half):
    """Instants 50 ns after each VALID rise within the record, and the codes read there."""
    time = wave["time"]
    strobes = crossings(time, wave["valid"], half, +1) + 50e-9
    strobes = strobes[strobes < time[-1]]
    codes = sum((sample(time, wave[name], strobes) > half).astype(int) << bit for bit, name in enumerate(BITS))
    return strobes, codes


def conversions(path, count):
    """Input samples and output codes of a whole-converter run, in order.

    The k-th VALID pulse carries the code of the k-th sample, taken while
    SEL_IN is high; each input is read 20 ns before SEL_IN falls.
    """
    wave = read_wave(path, CONVERTER)
    time = wave["time"]
    half = 0.5 * np.median(wave["vdd"])
    _, codes = valid_codes(wave, half)
    samples = sample(time, wave["vin"], crossings(time, wave["sel_in"], half, -1) - 20e-9)
    if codes.size < count or samples.size < count:
        raise RecordError(f"{path}: {codes.size} codes and {samples.size} samples, {count} expected")

    phi2_falls = crossings(time, wave["ph2"], half, -1)
    phi2_rises = crossings(time, wave["ph2"], half, +1)
    select = crossings(time, wave["sel_in"], half, 0)
    digits = np.concatenate([crossings(time, wave[name], half, 0) for name in ("cmp_hi", "cmp_lo")])
    margins = {name: window_margins(edges, phi2_falls, phi2_rises) for name, edges in
               (("sel", select), ("digit", digits))}
    for name, values in margins.items():
        if not values.size:
            raise RecordError(f"{path}: no {name} edge inside a whole cycle")
    return samples[:count], codes[:count], margins


def print_margins(margins):
    print(f"sel_margin_ns = {1e9 * margins['sel'].min():.4g}")
    print(f"digit_margin_ns = {1e9 * margins['digit'].min():.4g}")


def levels(folder):
    samples, codes, margins = conversions(folder / "levels_wave.txt", LEVELS)
    write_record(folder / "levels.txt", [samples, codes], ["{:.6f}", "{:d}"])
    for index, code in enumerate(codes):
        print(f"code_{index:02d} = {code}")
    print(f"fit_error_lsb = {endpoint_fit_error(codes):.4g}")
    print_margins(margins)


def sine(folder):
    samples, codes, margins = conversions(folder / "sine_wave.txt", SINE_SAMPLES)
    write_record(folder / "sine.txt", [codes], ["{:d}"])
    figures = sine_figures(codes)
    print(f"sndr_db = {figures['sndr_db']:.4g}")
    print(f"sfdr_db = {figures['sfdr_db']:.4g}")


def first_codes(path, later=3):
    """First code after power-up and the code of the same input 'later' frames on."""
    wave = read_wave(path, ["vdd", "valid", *BITS])
    strobes, codes = valid_codes(wave, 0.5 * wave["vdd"][-1])
    if strobes.size < later + 1:
        raise RecordError(f"{path}: {strobes.size} VALID pulses, {later + 1} expected")
    return strobes[0], codes[0], codes[later]


def power_up(folder):
    first_time, first, settled = first_codes(folder / "power_up_wave.txt")
    print(f"first_valid_us = {1e6 * first_time:.4g}")
    print(f"first_code = {first}")
    print(f"settled_code = {settled}")
    print(f"first_code_error_lsb = {abs(int(first) - int(settled))}")


def sha_track(folder):
    record = read_record(folder / "sha_track.txt", ["held"])
    figures = sine_figures(record["held"])
    print(f"sfdr_db = {figures['sfdr_db']:.4g}")
    print(f"sndr_db = {figures['sndr_db']:.4g}")


BENCHES = {"levels": levels, "sine": sine, "sha_track": sha_track, "power_up": power_up}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m seicycle.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder())
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
