"""Converter model with block parameters from one corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .measure import sine_figures
from .post import conversions
from .records import RecordError, read_record, write_record

# Commands start in the project's root, which is a copy of it under a planted fault.
ROOT = Path.cwd()
CONFIG = "signoff/seicycle.toml"
SOURCES = ["model/seicycle_model.sv", "model/seicycle_model_run.sv", "rtl/seicycle_logic.sv"]

FULL_SCALE_V = 0.6
LSB_V = 2 * FULL_SCALE_V / 1024
SINE_SAMPLES = 1024
SINE_CYCLES = 419
AMPLITUDES_DBFS = (-0.5, -1.0, -2.0)
CLIPPING_DBFS = -0.1
HISTOGRAM_CYCLES = 10007
FFT_SAMPLES = 8192
FFT_CYCLES = 1021
MISMATCH_SEEDS = (101, 102, 103, 104, 105)
NOISE_SEED = 7

PARAMETERS = ["vref_v", "sha_gain", "sha_offset_v", "mdac_a", "mdac_offset_v", "mdac_settle",
              "trip_hi_v", "trip_lo_v", "noise_sample_v", "noise_hold_v", "noise_amp_v"]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SHA_LINE = re.compile(rf"^sample (\d+): input {NUMBER} V, held {NUMBER} V")
MDAC_LINE = re.compile(rf"^test (\d+): held {NUMBER} V, d = {NUMBER}, residue {NUMBER} V")
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                         r"^Too (few|many) parameters for subcircuit|Message: .*(failed to|cannot open|mismatched)")


class ModelError(Exception):
    """A block simulation or model run that failed or gave no figure."""


# Block simulations

def spice_init(folder):
    """Start-up file for ngspice runs of the command, as signoff's own runs use."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switch on and a fixed seed."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\b", ".param MC_MM_SWITCH=1", header)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise ModelError("the corner's header has no MC_MM_SWITCH or seed line to set")
    return text


def leaves():
    """The leaf cells of the configuration, whose netlists signoff supplies."""
    with open(ROOT / CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def expand(path, skipped=None):
    """A deck's lines with the project's includes written out and $ROOT set.

    ngspice does not expand $ROOT inside a quoted model parameter (the d_cosim
    library), so the includes are inlined here as signoff does for its decks.
    The leaves' own files are left out, because the corner's netlist holds
    them (the MDAC core as extracted).
    """
    if skipped is None:
        skipped = {ROOT / "spice" / f"{cell}.sp" for cell in leaves()}
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            included = Path(words[1].strip('"'))
            if included not in skipped:
                lines += expand(included, skipped)
        else:
            lines.append(line)
    return lines


def simulate(name, bench, header, netlist, folder):
    """Run one bench deck on the corner's header and cells, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    lines = expand(ROOT / bench)
    deck = folder / "run.sp"
    deck.write_text(f"* {name}: {lines[0]}\n{header}.include {netlist}\n" + "\n".join(lines[1:]) + "\n")
    print(f"model: simulating {name}", file=sys.stderr, flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if done.returncode or errors:
        raise ModelError(f"{name}: ngspice failed ({errors[0] if errors else f'exit code {done.returncode}'}); "
                         f"see {folder / 'run.log'}")
    return text


def figures(text, names, where):
    """The values printed as 'name = number', each of which must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{where}: no figure {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ModelError(f"{where}: figure {name} = {found[name]} is not a number") from None
        if not np.isfinite(values[name]):
            raise ModelError(f"{where}: figure {name} is not finite")
    return values


def table(text, pattern, count, where):
    """Rows of the numbered lines that a bench echoes for each test, in order."""
    rows = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            rows[int(match.group(1))] = [float(value) for value in match.groups()[1:]]
    if sorted(rows) != list(range(1, count + 1)):
        raise ModelError(f"{where}: tests {sorted(rows)} printed, 1 to {count} expected")
    return np.array([rows[number] for number in range(1, count + 1)])


def sha_fit(rows):
    """Gain and offset of the held value against the input, by least squares."""
    inputs, helds = rows[:, 0], rows[:, 1]
    gain, offset = np.polyfit(inputs, helds, 1)
    return gain, offset


def mdac_step(rows):
    """Closed-loop gain and output offsets of the two-input gain bench (d = 0 held)."""
    helds, digits, residues = rows[:, 0], rows[:, 1], rows[:, 2]
    if np.any(digits != 0):
        raise ModelError(f"gain bench: digits {digits} where d = 0 is forced")
    gain = (residues[1] - residues[0]) / (helds[1] - helds[0])
    return {"gain": gain, "sha_offset_v": helds.mean(), "mdac_offset_v": residues.mean() - gain * helds.mean()}


def residue_gain(rows, reference):
    """Gain (1 + a) of r = (1 + a) x - a d Vref + o, fitted to the residues read 200 ns after restart."""
    helds, digits, residues = rows[:, 0], rows[:, 1], rows[:, 2]
    design = np.column_stack([helds - digits * reference, np.ones_like(helds)])
    (slope, _), *_ = np.linalg.lstsq(design, residues - helds, rcond=None)
    return 1 + slope


def block_parameters(header, netlist, folder, jobs, noise=True):
    """Simulate the blocks at the corner and return the model's nominal parameters."""
    runs = {"sha": "benches/sha.sp", "residue": "benches/residue.sp", "gain": "benches/gain.sp",
            "comparator": "benches/cmp_offset.sp"}
    if noise:
        runs["noise"] = "benches/noise.sp"
    with ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(simulate, name, bench, header, netlist, folder / name)
                   for name, bench in runs.items()}
        logs = {name: future.result() for name, future in futures.items()}

    sha_gain, sha_offset = sha_fit(table(logs["sha"], SHA_LINE, 6, "sha bench"))
    step = mdac_step(table(logs["gain"], MDAC_LINE, 2, "gain bench"))
    reference = figures(logs["residue"], ["reference"], "residue bench")["reference"]
    settled = residue_gain(table(logs["residue"], MDAC_LINE, 8, "residue bench"), reference)
    trip = 1e-3 * figures(logs["comparator"], ["offset_mv"], "comparator bench")["offset_mv"]

    parameters = {
        "vref_v": reference,
        "sha_gain": sha_gain,
        "sha_offset_v": sha_offset,
        "mdac_a": step["gain"] - 1,
        "mdac_offset_v": step["mdac_offset_v"],
        "mdac_settle": 1 - settled / step["gain"],
        # The lower comparator is the same cell with its ladder taps swapped, so it takes the upper one's offset.
        "trip_hi_v": reference / 4 + trip,
        "trip_lo_v": -reference / 4 + trip,
        "noise_sample_v": 0.0,
        "noise_hold_v": 0.0,
        "noise_amp_v": 0.0,
    }
    if noise:
        terms = figures(logs["noise"], ["sha_sample_uv", "hold_phase_uv", "mdac_amp_uv"], "noise bench")
        parameters.update(noise_sample_v=1e-6 * terms["sha_sample_uv"], noise_hold_v=1e-6 * terms["hold_phase_uv"],
                          noise_amp_v=1e-6 * terms["mdac_amp_uv"])
    return parameters


def mismatch_spread(header, netlist, folder, jobs):
    """3-sigma spread of the MDAC gain and the loop offset over fixed-seed mismatch samples."""
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(simulate, f"gain seed {seed}", "benches/gain.sp", mismatch_header(header, seed),
                               netlist, folder / f"mismatch_{seed}") for seed in MISMATCH_SEEDS]
        steps = [mdac_step(table(future.result(), MDAC_LINE, 2, f"gain bench seed {seed}"))
                 for seed, future in zip(MISMATCH_SEEDS, futures)]

    gains = np.array([step["gain"] for step in steps])
    sha_offsets = np.array([step["sha_offset_v"] for step in steps])
    mdac_offsets = np.array([step["mdac_offset_v"] for step in steps])
    loops = 2 * sha_offsets + mdac_offsets
    for seed, gain, loop in zip(MISMATCH_SEEDS, gains, loops):
        print(f"model: seed {seed}, gain {gain:.6f}, loop offset {1e3 * loop:.3f} mV", file=sys.stderr)

    # Each OTA takes the share of the loop offset's 3-sigma bound that its own variance gives.
    sha_variance = np.var(2 * sha_offsets, ddof=1)
    mdac_variance = np.var(mdac_offsets, ddof=1)
    loop_bound = 3 * np.std(loops, ddof=1)
    sha_share = sha_variance / (sha_variance + mdac_variance)
    return {
        "samples": len(MISMATCH_SEEDS),
        "gain_3sigma": 3 * np.std(gains, ddof=1),
        "loop_3sigma_v": loop_bound,
        "loop_mean_v": loops.mean(),
        "sha_offset_v": sha_share * loop_bound / 2,
        "mdac_offset_v": (1 - sha_share) * loop_bound,
    }


# Model runs

def build(folder):
    """Compile the model with the real logic for Icarus."""
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / name) for name in SOURCES]],
                          capture_output=True, text=True)
    if done.returncode or not binary.exists():
        raise ModelError(f"iverilog failed: {done.stdout}{done.stderr}")
    return binary


def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"parameters missing: {', '.join(missing)}")
    path.write_text("".join(f"{name} {parameters[name]:.9e}\n" for name in PARAMETERS))


def run_model(binary, folder, name, parameters, inputs, seed=NOISE_SEED):
    """Codes of the model and logic for the given input samples, in order."""
    write_parameters(folder / f"{name}.params", parameters)
    write_record(folder / f"{name}.inputs", [inputs], ["{:.9e}"])
    codes_path = folder / f"{name}.codes"
    codes_path.unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={folder / f'{name}.params'}",
                           f"+inputs={folder / f'{name}.inputs'}", f"+codes={codes_path}", f"+seed={seed}"],
                          capture_output=True, text=True)
    said = done.stdout + done.stderr
    if done.returncode or "run: " not in done.stdout or re.search(r"error|fatal", said, re.IGNORECASE):
        raise ModelError(f"{name}: the model run failed: {done.stdout}{done.stderr}")
    try:
        return read_record(codes_path, ["code"], integer_column="code", code_range=(0, 1023))["code"]
    except RecordError as error:
        raise ModelError(str(error)) from None


def coherent_sine(amplitude_dbfs, count=SINE_SAMPLES, cycles=SINE_CYCLES):
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return FULL_SCALE_V * 10 ** (amplitude_dbfs / 20) * np.sin(phase + 0.3)


def label(amplitude):
    return f"m{abs(amplitude):.1f}".replace(".", "p")


def corner_cases(nominal, spread):
    """The nominal parameters with the gain and loop offset spread applied in both signs."""
    for gain_sign in (+1, -1):
        for offset_sign in (+1, -1):
            case = dict(nominal)
            case["mdac_a"] = nominal["mdac_a"] + gain_sign * spread["gain_3sigma"]
            case["sha_offset_v"] = nominal["sha_offset_v"] + offset_sign * spread["sha_offset_v"]
            case["mdac_offset_v"] = nominal["mdac_offset_v"] + offset_sign * spread["mdac_offset_v"]
            yield f"{'gp' if gain_sign > 0 else 'gn'}{'op' if offset_sign > 0 else 'on'}", case


def print_parameters(parameters, spread=None):
    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"sha_gain_error_pct = {100 * (parameters['sha_gain'] - 1):.4g}")
    print(f"mdac_gain_error_pct = {100 * ((1 + parameters['mdac_a']) / 2 - 1):.4g}")
    print(f"loop_offset_nominal_mv = {1e3 * (2 * parameters['sha_offset_v'] + parameters['mdac_offset_v']):.4g}")
    if spread:
        print(f"mismatch_samples = {spread['samples']}")
        print(f"mismatch_gain_3sigma_pct = {100 * spread['gain_3sigma'] / 2:.4g}")
        print(f"mismatch_loop_3sigma_mv = {1e3 * spread['loop_3sigma_v']:.4g}")
        print(f"mismatch_loop_mean_mv = {1e3 * spread['loop_mean_v']:.4g}")


def model(folder, header, netlist, jobs):
    nominal = block_parameters(header, netlist, folder / "blocks", jobs)
    spread = mismatch_spread(header, netlist, folder / "blocks", jobs)
    print_parameters(nominal, spread)
    write_parameters(folder / "nominal.params", nominal)
    binary = build(folder)

    worst = {"sndr_db": np.inf, "sfdr_db": np.inf}
    for amplitude in (*AMPLITUDES_DBFS, CLIPPING_DBFS):
        figures_here = {"sndr_db": np.inf, "sfdr_db": np.inf}
        for case_name, case in corner_cases(nominal, spread):
            codes = run_model(binary, folder, f"sine_{label(amplitude)}_{case_name}", case, coherent_sine(amplitude))
            result = sine_figures(codes, SINE_CYCLES)
            print(f"model: {amplitude} dBFS, {case_name}: SNDR {result['sndr_db']:.2f} dB, "
                  f"SFDR {result['sfdr_db']:.2f} dB", file=sys.stderr)
            for name in figures_here:
                figures_here[name] = min(figures_here[name], result[name])
        for name, value in figures_here.items():
            print(f"{name.replace('_db', '')}_{label(amplitude)}_db = {value:.4g}")
        if amplitude != CLIPPING_DBFS:
            for name in worst:
                worst[name] = min(worst[name], figures_here[name])
    print(f"sine_samples = {SINE_SAMPLES}")
    print(f"sndr_db = {worst['sndr_db']:.4g}")
    print(f"sfdr_db = {worst['sfdr_db']:.4g}")


def agreement(folder, header, netlist, jobs):
    """Model and transistors on the 16 levels of the whole-converter bench."""
    with ThreadPoolExecutor(2) as pool:
        levels = pool.submit(simulate, "levels", "benches/levels.sp", header, netlist, folder / "levels")
        nominal = block_parameters(header, netlist, folder / "blocks", max(1, jobs - 1), noise=False)
        levels.result()
    print_parameters(nominal)
    try:
        inputs, transistor_codes, _ = conversions(folder / "levels" / "levels_wave.txt", 16)
    except RecordError as error:
        raise ModelError(str(error)) from None

    model_codes = run_model(build(folder), folder, "levels", nominal, inputs)
    difference = np.abs(model_codes.astype(int) - transistor_codes.astype(int))
    for index, (level, ours, theirs) in enumerate(zip(inputs, model_codes, transistor_codes)):
        print(f"model: level {index:2d} at {level:+.5f} V: model {ours}, transistors {theirs}", file=sys.stderr)
    print(f"mismatched_levels = {int(np.count_nonzero(difference))}")
    print(f"worst_lsb = {int(difference.max())}")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in PARAMETERS:
            raise ModelError(f"{path}: line {number} is not a parameter and its value: {line!r}")
        parameters[fields[0]] = float(fields[1])
    if sorted(parameters) != sorted(PARAMETERS):
        raise ModelError(f"{path}: holds {len(parameters)} of {len(PARAMETERS)} parameters")
    return parameters


def records(parameters_path, folder):
    """Long model records for the code histogram and the spectrum."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters = read_parameters(parameters_path)
    binary = build(folder)

    # Overdrive the histogram sine by 0.2 dB, so that both end codes take hits.
    count = 2 ** 18
    phase = 2 * np.pi * HISTOGRAM_CYCLES * np.arange(count) / count
    print(f"model: {count} conversions for the histogram", file=sys.stderr, flush=True)
    codes = run_model(binary, folder, "histogram_run", parameters, FULL_SCALE_V * 10 ** (0.2 / 20) * np.sin(phase))
    write_record(folder / "histogram.codes", [codes], ["{:d}"])

    print(f"model: {FFT_SAMPLES} conversions for the spectrum", file=sys.stderr, flush=True)
    codes = run_model(binary, folder, "fft_run", parameters, coherent_sine(AMPLITUDES_DBFS[0], FFT_SAMPLES, FFT_CYCLES))
    write_record(folder / "fft.codes", [codes], ["{:d}"], comment=f"cycles {FFT_CYCLES}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m seicycle.model")
    parser.add_argument("bench", choices=["model", "agreement", "records"])
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--parameters", help="records: the parameter file of a model run")
    parser.add_argument("--out", help="records: the folder for the code records")
    args = parser.parse_args(argv)
    if args.bench == "records":
        if not args.parameters or not args.out:
            parser.error("records needs --parameters and --out")
        try:
            records(args.parameters, Path(args.out))
        except (ModelError, RecordError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    if not shutil.which("ngspice") or not shutil.which("iverilog"):
        print("error: ngspice and iverilog must be on PATH", file=sys.stderr)
        return 2
    try:
        {"model": model, "agreement": agreement}[args.bench](folder, header, netlist, args.jobs)
    except (ModelError, RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
