"""Linearity figures and plots of long code records."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import long_sine_figures, sine_histogram  # noqa: E402
from .records import RecordError, read_record  # noqa: E402

HISTOGRAM_SAMPLES = 2**18
FFT_SAMPLES = 4096
CYCLES_NOTE = re.compile(r"^#.*\bcycles\s*[=:]?\s*(\d+)\b")


def read_codes(path, minimum):
    codes = read_record(path, ["code"], integer_column="code", code_range=(0, 1023))["code"]
    if codes.size < minimum:
        raise RecordError(f"{path}: {codes.size} codes, at least {minimum} are needed")
    print(f"read {path}: {codes.size} codes")
    return codes


def cycles_in_header(path):
    """Cycle count from a comment line such as '# cycles 1021', or None."""
    with open(path) as handle:
        for line in handle:
            if not line.startswith("#"):
                return None
            match = CYCLES_NOTE.match(line)
            if match:
                return int(match.group(1))
    return None


def cycle_count(path, given):
    noted = cycles_in_header(path)
    if given is None and noted is None:
        raise RecordError(f"{path}: no '# cycles N' line, so --cycles must be given")
    if given is not None and noted is not None and given != noted:
        raise RecordError(f"{path}: the header says {noted} cycles, --cycles says {given}")
    return noted if given is None else given


def figures_of(linearity, sine):
    return {
        "dnl_max_lsb": float(linearity["dnl"].max()),
        "dnl_min_lsb": float(linearity["dnl"].min()),
        "inl_max_lsb": float(linearity["inl"].max()),
        "inl_min_lsb": float(linearity["inl"].min()),
        "missing_codes": len(linearity["missing"]),
        "sndr_db": sine["sndr_db"],
        "sfdr_db": sine["sfdr_db"],
        "enob": sine["enob"],
        "signal_dbfs": sine["signal_dbfs"],
        "sine_offset_lsb": linearity["offset_lsb"],
        "sine_amplitude_lsb": linearity["amplitude_lsb"],
    }


def expected_hits(linearity, total):
    # arcsine share of each code between its ideal transitions
    edges = np.arange(linearity["code"][0], linearity["code"][-1] + 2) - 512 - linearity["offset_lsb"]
    angles = np.arcsin(np.clip(edges / linearity["amplitude_lsb"], -1, 1))
    return total * np.diff(angles) / np.pi


def plot_histogram(linearity, out, label):
    codes, hits = linearity["code"], linearity["hits"]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.step(codes, hits[codes], where="mid", lw=0.8,
              label=f"measured, {hits[0]} at code 0 and {hits[-1]} at 1023")
    axes.plot(codes, expected_hits(linearity, hits.sum()), color="grey", lw=0.8, ls="--",
              label="ideal sine")
    axes.set_ylim(0, 1.2 * hits[codes].max())
    axes.set_xlabel("code")
    axes.set_ylabel("hits")
    axes.set_title(f"code histogram of {hits.sum()} samples ({label})", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "histogram.png")
    plt.close(figure)


def plot_dnl(linearity, out, label):
    codes, dnl = linearity["code"], linearity["dnl"]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(codes, dnl, lw=0.6)
    missing = np.array(linearity["missing"], dtype=int)
    if missing.size:
        axes.plot(missing, np.full(missing.size, -1.0), "o", ms=3, color="red",
                  label=f"{missing.size} missing")
        axes.legend(fontsize=8)
    axes.axhline(0, color="grey", lw=0.8, ls="--")
    axes.set_ylim(min(-1.1, dnl.min() - 0.1), max(1.1, dnl.max() + 0.1))
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_title(f"DNL {dnl.min():.2f} to {dnl.max():.2f} LSB ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "dnl.png")
    plt.close(figure)


def plot_inl(linearity, out, label):
    codes, inl = linearity["code"], linearity["inl"]
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(codes, inl, lw=0.8)
    axes.axhline(0, color="grey", lw=0.8, ls="--")
    axes.set_ylim(min(-1.1, inl.min() - 0.1), max(1.1, inl.max() + 0.1))
    axes.set_xlabel("code")
    axes.set_ylabel("INL, endpoint (LSB)")
    axes.set_title(f"INL {inl.min():.2f} to {inl.max():.2f} LSB ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "inl.png")
    plt.close(figure)


def plot_spectrum(sine, size, out, label):
    level = sine["spectrum_dbfs"][1:]

    # floor the empty bins at the axis, since an ideal quantizer leaves every even bin at zero power
    filled = level[level > -300]
    bottom = min(-140.0, 10 * np.floor(np.percentile(filled, 1) / 10) - 10)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(sine["frequency"][1:], np.maximum(level, bottom), lw=0.6)
    axes.set_ylim(bottom, 5)
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{size}-sample sine: SNDR {sine['sndr_db']:.2f} dB, SFDR {sine['sfdr_db']:.2f} dB, "
                   f"ENOB {sine['enob']:.2f} ({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "spectrum.png")
    plt.close(figure)


def write_summary(path, figures, linearity, sources, label):
    histogram_path, fft_path, size, cycles = sources
    title = f"Linearity of {label}"
    missing = ", ".join(str(code) for code in linearity["missing"]) or "none"
    width = max(len(name) for name in figures)
    rule = f"{'=' * width}  {'=' * 10}"
    lines = [title, "=" * len(title), "",
             "Written by ``make linearity`` (``python -m seicycle.linearity``), not by hand. "
             f"Code histogram of {linearity['hits'].sum()} samples from {histogram_path}, "
             f"sine offset {linearity['offset_lsb']:.3f} LSB and amplitude {linearity['amplitude_lsb']:.2f} LSB. "
             f"Spectrum of {size} samples holding {cycles} cycles from {fft_path}. "
             "DNL and endpoint INL cover codes 1 to 1022.", "",
             rule, f"{'figure':<{width}}  value", rule]
    lines += [f"{name:<{width}}  {value:.4g}" for name, value in figures.items()]
    lines += [rule, "", f"Missing codes: {missing}.", ""]
    for name in ("histogram", "dnl", "inl", "spectrum"):
        lines += [f".. image:: {name}.png", ""]
    path.write_text("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m seicycle.linearity",
                                     description="DNL, INL and FFT figures of two code records.")
    parser.add_argument("histogram_codes", type=Path,
                        help=f"long sine past both ends, at least {HISTOGRAM_SAMPLES} codes")
    parser.add_argument("fft_codes", type=Path, help=f"coherent sine of at least {FFT_SAMPLES} codes")
    parser.add_argument("out", type=Path, help="folder for the plots and linearity.rst")
    parser.add_argument("run_name")
    parser.add_argument("corner")
    parser.add_argument("--cycles", type=int, help="cycles in the FFT record, else its '# cycles N' line")
    args = parser.parse_args(argv)
    label = f"{args.run_name}, {args.corner}"

    try:
        # measure both records
        linearity = sine_histogram(read_codes(args.histogram_codes, HISTOGRAM_SAMPLES))
        codes = read_codes(args.fft_codes, FFT_SAMPLES)
        cycles = cycle_count(args.fft_codes, args.cycles)
        sine = long_sine_figures(codes, cycles, FFT_SAMPLES)
        figures = figures_of(linearity, sine)
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        if linearity["missing"]:
            print(f"missing: {' '.join(str(code) for code in linearity['missing'])}")

        # plot and summarize
        args.out.mkdir(parents=True, exist_ok=True)
        plot_histogram(linearity, args.out, label)
        plot_dnl(linearity, args.out, label)
        plot_inl(linearity, args.out, label)
        plot_spectrum(sine, codes.size, args.out, label)
        for name in ("histogram", "dnl", "inl", "spectrum"):
            print(f"wrote {args.out / name}.png")
        summary = args.out / "linearity.rst"
        sources = (args.histogram_codes, args.fft_codes, codes.size, cycles)
        write_summary(summary, figures, linearity, sources, label)
        print(f"wrote {summary}")
    except (RecordError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
