"""Plot the datasheet curves from a signoff run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import endpoint_deviation, endpoint_fit_error, sine_figures, spectrum  # noqa: E402
from .records import RecordError, read_record  # noqa: E402
from .waveform import crossings, read_wave, sample  # noqa: E402

CORNERS = ["tt", "ss", "ss_hot", "ff"]
LSB_V = 1.2 / 1024


def plot_levels(spec, out, run_name):
    # fit error of the 16 levels at every corner
    figure, (axes, ideal_axes) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    found = 0
    for corner in CORNERS:
        path = spec / "levels" / corner / "levels.txt"
        if not path.exists():
            continue
        record = read_record(path, ["vin", "code"], integer_column="code", code_range=(0, 1023))
        codes = record["code"]
        axes.plot(1000 * record["vin"], endpoint_deviation(codes), "o-", ms=3,
                  label=f"{corner} ({endpoint_fit_error(codes):.2f} LSB)")
        ideal = record["vin"] / LSB_V + 512
        ideal_axes.plot(1000 * record["vin"], codes - ideal, "o-", ms=3, label=corner)
        found += 1
    if not found:
        raise RecordError(f"{spec / 'levels'}: no levels.txt at any corner")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code - endpoint line (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.axhline(2, color="grey", lw=0.8, ls="--")
    axes.axhline(-2, color="grey", lw=0.8, ls="--")
    axes.set_title(f"16 DC levels, endpoint fit ({run_name})", fontsize=9)
    axes.legend(fontsize=8)
    ideal_axes.set_xlabel("differential input (mV)")
    ideal_axes.set_ylabel("code - (512 + vin / LSB)")
    ideal_axes.set_ylim(-2.5, 2.5)
    ideal_axes.set_title("offset and gain error, untrimmed", fontsize=9)
    ideal_axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "levels.png")
    plt.close(figure)


def plot_sine(spec, out, run_name):
    # spectrum of the coherent sine at tt
    path = spec / "sine" / "tt" / "sine.txt"
    codes = read_record(path, ["code"], integer_column="code", code_range=(0, 1023))["code"]
    power = spectrum(codes)
    result = sine_figures(codes)
    power_db = 10 * np.log10(np.maximum(power, 1e-30) / power.max())
    bins = np.arange(power.size) / codes.size
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(bins[1:], power_db[1:], bottom=-100, basefmt=" ")
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency / sample rate")
    axes.set_ylabel("power (dBFS of signal)")
    axes.set_title(f"{codes.size}-sample sine at tt: SNDR {result['sndr_db']:.2f} dB, "
                   f"SFDR {result['sfdr_db']:.2f} dB ({run_name})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "sine.png")
    plt.close(figure)


def plot_residue(spec, out, run_name):
    # MDAC residue settling after the bias restart, worst of the eight tests
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    found = 0
    after = np.linspace(0, 240e-9, 481)
    for corner in CORNERS:
        path = spec / "residue" / corner / "residue_wave.txt"
        if not path.exists():
            continue
        wave = read_wave(path, ["residue", "phase2"])
        time, residue = wave["time"], wave["residue"]
        rises = crossings(time, wave["phase2"], wave["phase2"].max() / 2, +1)
        # the MDAC amplifies a test in the odd cycles 3 to 17
        amplify = [edge for edge in rises if round(edge / 500e-9 - 0.5) % 2 == 1 and edge > 1.5e-6]
        if not amplify:
            raise RecordError(f"{path}: no amplify phase found")
        worst = np.zeros(after.size)
        for edge in amplify:
            settled = sample(time, residue, edge + after[-1])
            worst = np.maximum(worst, np.abs(sample(time, residue, edge + after) - settled) / LSB_V)
        axes.semilogy(1e9 * after, np.maximum(worst, 1e-3), label=corner)
        found += 1
    if not found:
        raise RecordError(f"{spec / 'residue'}: no residue_wave.txt at any corner")
    axes.axvline(200, color="grey", lw=0.8, ls="--")
    axes.axhline(0.5, color="grey", lw=0.8, ls="--")
    axes.set_ylim(1e-3, 1e3)
    axes.set_xlabel("time after phi2 rises (ns)")
    axes.set_ylabel("|residue - value at 240 ns| (LSB)")
    axes.set_title(f"MDAC residue settling on the extracted core, worst of 8 tests ({run_name})", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "residue.png")
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python -m seicycle.datasheet SIGNOFF_FOLDER OUT_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    spec, out, run_name = Path(argv[0]) / "spec", Path(argv[1]), argv[2]
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_levels(spec, out, run_name)
        print(f"wrote {out / 'levels.png'}")
        plot_sine(spec, out, run_name)
        print(f"wrote {out / 'sine.png'}")
        plot_residue(spec, out, run_name)
        print(f"wrote {out / 'residue.png'}")
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
