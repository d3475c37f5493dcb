"""Datasheet from a signoff run."""

import hashlib
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import endpoint_deviation, endpoint_fit_error, sine_figures, spectrum  # noqa: E402
from .records import RecordError, read_record  # noqa: E402
from .results import BENCH_SOURCES, CORNERS, ResultsError, mark_extracted, read_report, read_table, read_values, row_names, spec_rows  # noqa: E402
from .results import figure as corner_figure  # noqa: E402
from .waveform import crossings, read_wave, sample  # noqa: E402

LSB_V = 1.2 / 1024
PLACEHOLDER = re.compile(r"\{\{\s*(.*?)\s*\}\}")
FIGURE_NAME = re.compile(r"^[A-Za-z_]\w*\.[A-Za-z_]\w*$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
IMAGE = re.compile(r"^\.\. (?:figure|image):: (\S+)", re.MULTILINE)
LINEARITY_PLOTS = ["histogram", "dnl", "inl", "spectrum"]
SUPPLY_PINS = [("VDD", "vdd_ma"), ("IBIAS", "ibias_ma"), ("VREFP", "vrefp_ma"), ("VCM", "vcm_ma"),
               ("VREFN", "vrefn_ma")]

NETLIST_SOURCES = {"schematic": "schematic", "layout": "extracted layout", "configured": "extracted layout",
                   "extracted": "extracted layout"}


class DatasheetError(Exception):
    pass


def run_label():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError("git rev-parse found no commit: generate the datasheet in the clone that made the run")
    return f"signoff run of commit {result.stdout.strip()}"


def changed_inputs(report):
    """Inputs of the run whose files now differ from the hash that the run recorded."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = Path(name)
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


class RunFigures:
    """Figures that the benches of a run printed, as 'name = number' in their logs."""

    def __init__(self, folder):
        self.folder = folder
        self.printed = {}

    def logs(self, bench, corner):
        if (bench, corner) not in self.printed:
            run = self.folder / "spec" / bench / corner
            if not run.is_dir():
                return None
            printed = {}
            for log in ("run.log", "post.log", "command.log"):
                path = run / log
                if path.exists():
                    for line in path.read_text(errors="replace").splitlines():
                        match = PRINTED.match(line)
                        if match:
                            printed.setdefault(match.group(1), []).append((match.group(2), path))
            self.printed[bench, corner] = printed
        return self.printed[bench, corner]

    def value(self, name, corner="tt"):
        bench, short_name = name.split(".")
        printed = self.logs(bench, corner)
        where = self.folder / "spec" / bench / corner
        if printed is None:
            raise DatasheetError(f"{name} at {corner}: bench {bench} did not run at {corner} (no {where})")
        found = printed.get(short_name, [])
        if not found:
            raise DatasheetError(f"{name} at {corner}: no line '{short_name} = ...' in the logs of {where}")
        texts = {text for text, _ in found}
        if len(texts) > 1:
            raise DatasheetError(f"{name} at {corner}: printed {len(found)} times with different values in {where}")
        text, path = found[0]
        try:
            value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{name} at {corner}: {text!r} in {path} is not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{name} at {corner}: {text} in {path} is not a finite number")
        return value


def number(value):
    return f"{value:.4g}"


def span(values):
    least, greatest = number(min(values)), number(max(values))
    return least if least == greatest else f"{least} to {greatest}"


def read_linearity(folder):
    """Run label and figures of the summary that make linearity writes."""
    hint = "run `make linearity` first"
    summary = folder / "linearity.rst"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no linearity figures, {hint}")
    try:
        lines = summary.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{summary}: cannot be read ({error.strerror}), {hint}") from error
    for name in LINEARITY_PLOTS:
        if not (folder / f"{name}.png").is_file():
            raise DatasheetError(f"{folder / name}.png is missing, {hint}")

    # title, then a simple table between three rules
    if not lines or not lines[0].startswith("Linearity of "):
        raise DatasheetError(f"{summary}: first line must be 'Linearity of RUN'")
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+\s+=+", line)]
    if len(rules) < 3:
        raise DatasheetError(f"{summary}: no table of figures")
    figures = {}
    for line in lines[rules[1] + 1:rules[2]]:
        fields = line.split()
        if len(fields) != 2:
            raise DatasheetError(f"{summary}: cannot read {line!r}")
        figures[fields[0]] = fields[1]
    return lines[0].removeprefix("Linearity of ").strip(), figures


def plain(text):
    # keep table text literal in RST
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)
    return "\\" + text if re.match(r"[-+](\s|$)", text) else text


def row_source(bench, netlists):
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    return ", ".join(sorted({NETLIST_SOURCES.get(kind, kind) for kind in netlists})) or "none"


def results_table(config, folder, run):
    """The results as an RST list-table, with every row measured at each of its corners."""
    try:
        table = read_table(folder / "spec" / "table.md", row_names(config))
        values = read_values(folder / "spec" / "values.csv")
        core = folder.parent / "mdac_core" / "spec" / "values.csv"
        if core.exists():
            mark_extracted(values, read_values(core))
        figures = {row["name"]: row.get("figure", "") for row in spec_rows(config)}
    except ResultsError as error:
        raise DatasheetError(str(error)) from error

    # every row of the configuration at each of its corners
    missing = [f"row {name} ({figures[name]}) is not in {folder / 'spec' / 'table.md'}"
               for name in figures if name not in table]
    for name, row in table.items():
        measured = values.get(name, {"corners": {}})["corners"]
        absent = [corner for corner in row["corners"] if corner not in measured]
        if absent:
            missing.append(f"row {name} ({figures[name]}) has no figure at {', '.join(absent)}")
    if missing:
        raise DatasheetError("\n".join(missing))

    header = ["Row", "Limit", *CORNERS, "Source", "Run", "Status"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 11 9 9 9 9 10 12 12", ""]
    lines += ["   * - " + header[0]] + [f"     - {cell}" for cell in header[1:]]
    for name, row in table.items():
        entry = values[name]
        bench = figures[name].split(".")[0]
        extracted = entry["netlists"] == {"extracted"}
        limit = f"{row['Limit']} {row['Unit']}".strip()
        corners = [plain(corner_figure(entry["corners"][corner]) if corner in row["corners"] else "-")
                   for corner in CORNERS]
        made_by = f"MDAC core {run}" if extracted and bench not in BENCH_SOURCES else run
        status = row["Status"].replace(" on the schematic", "")
        cells = [limit, *corners, row_source(bench, entry["netlists"]), made_by, plain(status)]
        lines += [f"   * - ``{name}``", "", f"       {plain(row['Row'])}"]
        lines += [f"     - {cell}" for cell in cells]
    return "\n".join(lines)


def fill(template, context, run_figures):
    """Replace the placeholders of a template, naming every one that the run cannot fill."""
    problems = []

    def replace(match):
        key = match.group(1)
        try:
            if key in context:
                return context[key]
            if key.startswith("linearity."):
                raise DatasheetError(f"{key} is not in the linearity summary, run `make linearity` first")
            if key.startswith("range "):
                name = key.removeprefix("range ").strip()
                if not FIGURE_NAME.match(name):
                    raise DatasheetError(f"placeholder {{{{ {key} }}}}: {name!r} is not BENCH.NAME")
                return span([run_figures.value(name, corner) for corner in CORNERS])
            names = [name.strip() for name in key.split("+")]
            unknown = [name for name in names if not FIGURE_NAME.match(name)]
            if unknown:
                raise DatasheetError(f"placeholder {{{{ {key} }}}} is unknown")
            return number(sum(run_figures.value(name) for name in names))
        except DatasheetError as error:
            problems.append(str(error))
            return ""

    text = PLACEHOLDER.sub(replace, template)
    if problems:
        raise DatasheetError("\n".join(dict.fromkeys(problems)))
    return text


def plot_levels(spec, out, run):
    # fit error of the 16 levels at every corner
    figure, (axes, ideal_axes) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in CORNERS:
        record = read_record(spec / "levels" / corner / "levels.txt", ["vin", "code"],
                             integer_column="code", code_range=(0, 1023))
        codes = record["code"]
        axes.plot(1000 * record["vin"], endpoint_deviation(codes), "o-", ms=3,
                  label=f"{corner} ({endpoint_fit_error(codes):.2f} LSB)")
        ideal = record["vin"] / LSB_V + 512
        ideal_axes.plot(1000 * record["vin"], codes - ideal, "o-", ms=3, label=corner)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("code - endpoint line (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.axhline(2, color="grey", lw=0.8, ls="--")
    axes.axhline(-2, color="grey", lw=0.8, ls="--")
    axes.set_title(f"16 DC levels, endpoint fit ({run})", fontsize=9)
    axes.legend(fontsize=8)
    ideal_axes.set_xlabel("differential input (mV)")
    ideal_axes.set_ylabel("code - (512 + vin / LSB)")
    ideal_axes.set_ylim(-2.5, 2.5)
    ideal_axes.set_title("offset and gain error, untrimmed", fontsize=9)
    ideal_axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "levels.png")
    plt.close(figure)


def plot_sine(spec, out, run):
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
                   f"SFDR {result['sfdr_db']:.2f} dB ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "sine.png")
    plt.close(figure)


def plot_residue(spec, out, run):
    # MDAC residue settling after the bias restart, worst of the eight tests
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    after = np.linspace(0, 240e-9, 481)
    for corner in CORNERS:
        path = spec / "residue" / corner / "residue_wave.txt"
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
    axes.axvline(200, color="grey", lw=0.8, ls="--")
    axes.axhline(0.5, color="grey", lw=0.8, ls="--")
    axes.set_ylim(1e-3, 1e3)
    axes.set_xlabel("time after phi2 rises (ns)")
    axes.set_ylabel("|residue - value at 240 ns| (LSB)")
    axes.set_title(f"MDAC residue settling on the extracted core, worst of 8 tests ({run})", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "residue.png")
    plt.close(figure)


def plot_supply(run_figures, out, run):
    # average current of each pin at tt
    pins = [pin for pin, _ in SUPPLY_PINS]
    currents = [1000 * run_figures.value(f"supply.{name}") for _, name in SUPPLY_PINS]
    total = run_figures.value("supply.current_ma")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    bars = axes.barh(pins[::-1], currents[::-1], color="tab:blue")
    axes.bar_label(bars, labels=[f"{current:.4g} uA" for current in currents[::-1]], padding=3, fontsize=8)
    axes.set_xlim(0, 1.25 * max(currents))
    axes.set_xlabel("average current (uA)")
    axes.set_title(f"supply current at tt, {total:.4g} mA in all ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "supply.png")
    plt.close(figure)


def missing_images(text, folder):
    return [path for path in IMAGE.findall(text) if not (folder / path).is_file()]


def main(argv):
    if len(argv) != 4:
        print("usage: python -m seicycle.datasheet CONFIG SIGNOFF_FOLDER TEMPLATE DATASHEET", file=sys.stderr)
        return 2
    config, folder, template, datasheet = (Path(argument) for argument in argv)
    figures_folder = datasheet.parent / "figures"
    try:
        # read the run and the linearity summary
        run = run_label()
        report = read_report(folder)
        print(f"reading {folder} as the {run}, verdict SIGNOFF {report['verdict']}")
        changed = changed_inputs(report)
        if changed:
            print(f"warning: {len(changed)} inputs of the run differ from this clone, first {changed[0]}",
                  file=sys.stderr)
        linearity_run, linearity = read_linearity(datasheet.parent / "linearity")
        print(f"reading {datasheet.parent / 'linearity'} as {linearity_run}")
        run_figures = RunFigures(folder)

        # fill the template
        context = {"run": run, "verdict": report["verdict"], "linearity.run": linearity_run}
        context.update({f"linearity.{name}": value for name, value in linearity.items()})
        try:
            source = template.read_text()
        except OSError as error:
            raise DatasheetError(f"{template}: cannot be read ({error.strerror})") from error
        problems = []
        try:
            context["results"] = results_table(config, folder, run)
        except DatasheetError as error:
            context["results"] = ""
            problems.append(str(error))
        try:
            text = fill(source, context, run_figures)
        except DatasheetError as error:
            problems.append(str(error))
        if problems:
            raise DatasheetError(f"the datasheet cannot be made from {folder}:\n" + "\n".join(problems))

        # plot the curves
        figures_folder.mkdir(parents=True, exist_ok=True)
        spec = folder / "spec"
        for name, plot in (("levels", plot_levels), ("sine", plot_sine), ("residue", plot_residue)):
            plot(spec, figures_folder, run)
            print(f"wrote {figures_folder / name}.png")
        plot_supply(run_figures, figures_folder, run)
        print(f"wrote {figures_folder / 'supply.png'}")
        absent = missing_images(text, datasheet.parent)
        if absent:
            raise DatasheetError(f"{datasheet}: no picture {', '.join(absent)}")
    except (DatasheetError, ResultsError, RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # write the datasheet
    head = (f".. Generated by make datasheet from the template {template} and the {run}.\n"
            "   Do not edit this file by hand. Edit the template and run make datasheet again.\n\n")
    datasheet.write_text(head + text)
    print(f"wrote {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
