"""Write the results table of the README from a signoff run."""

import csv
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
CORNERS = ["tt", "ss", "ss_hot", "ff"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# source of the rows whose bench is no transistor simulation
BENCH_SOURCES = {"model": "model", "logic": "logic", "pnr": "flow"}


class ResultsError(Exception):
    pass


def spec_rows(config):
    """The [[spec]] rows of a configuration and of every file that it includes."""
    paths = [Path(config)]
    while paths:
        path = paths.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"{path}: cannot be read ({error})") from error
        yield from data.get("spec", [])
        if "include" in data:
            includes = data["include"] if isinstance(data["include"], list) else [data["include"]]
            paths += [Path(include) for include in includes]


def row_names(config):
    """Row names of a configuration and its includes, keyed by their about text."""
    names = {}
    for row in spec_rows(config):
        default = ["tt"] if "samples" in row else CORNERS
        names[row.get("about", row["name"])] = (row["name"], row.get("corners", default))
    return names


def read_table(path, names):
    """Rows of signoff's spec/table.md, keyed by row name."""
    try:
        lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from error
    if len(lines) < 3:
        raise ResultsError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise ResultsError(f"{path}: unexpected columns {header}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ResultsError(f"{path}: cannot read row {line!r}")
        if cells[0] not in names:
            raise ResultsError(f"{path}: row {cells[0]!r} is not in the configuration")
        name, corners = names[cells[0]]
        rows[name] = dict(zip(header, cells), corners=corners)
    return rows


def read_values(path):
    """Measured values of spec/values.csv, by row and corner."""
    values = {}
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise ResultsError(f"{path}: unexpected columns {reader.fieldnames}")
            for record in reader:
                corner, kind = split_where(record["where"])
                try:
                    value = float(record["value"])
                except ValueError as error:
                    raise ResultsError(f"{path}: value {record['value']!r} of {record['row']}") from error
                entry = values.setdefault(record["row"], {"corners": {}, "netlists": set()})
                entry["corners"].setdefault(corner, {"kind": kind, "values": []})["values"].append(value)
                entry["netlists"].add(record["netlist"])
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from error
    return values


def split_where(where):
    # "tt", "tt sample 3" or "tt, 3sigma of 20 samples"
    corner = re.split(r"[ ,/]", where.strip())[0]
    rest = where.strip()[len(corner):].strip(" ,/")
    return corner, "samples" if rest.startswith("sample") else rest


def figure(entry):
    # one run prints its value, samples their range, a statistic its bounds
    if entry is None:
        return "not run"
    values = entry["values"]
    if len(values) == 1:
        return f"{values[0]:.4g}"
    label = f"{len(values)} samples" if entry["kind"] == "samples" else entry["kind"]
    return f"{min(values):.4g} to {max(values):.4g} ({label})"


def row_benches(config):
    """The bench of each row, from its figure."""
    return {row["name"]: row.get("figure", "").split(".")[0] for row in spec_rows(config)}


def render(table, values, run_line, benches):
    lines = [
        run_line,
        "",
        "| Row | Limit | Worst | " + " | ".join(CORNERS) + " | From | Status |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for name, row in table.items():
        measured = values.get(name, {"corners": {}, "netlists": set()})
        corners = [figure(measured["corners"].get(corner)) if corner in row["corners"] else "-"
                   for corner in CORNERS]
        source = BENCH_SOURCES.get(benches.get(name)) or ", ".join(sorted(measured["netlists"])) or "none"
        worst = f"{row['Worst']} {row['Unit']}".strip()
        lines.append(f"| {name} | {row['Limit']} | {worst} | " + " | ".join(corners) + f" | {source} | {row['Status']} |")
    return "\n".join(lines)


def mark_extracted(values, core_values):
    """Name the extracted core as the source of rows that its own sign-off judged equal."""
    for name, entry in core_values.items():
        if "layout" in entry["netlists"] and name in values and values[name]["corners"] == entry["corners"]:
            values[name]["netlists"] = {"extracted"}


def read_report(folder):
    """signoff's report of a run, which must hold its verdict."""
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"{path}: cannot be read ({error})") from error
    if "verdict" not in report:
        raise ResultsError(f"{path}: no verdict")
    return report


def run_line(folder):
    report_path = folder / "report.json"
    report = read_report(folder)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    stamp = time.strftime("%Y-%m-%d", time.gmtime(report_path.stat().st_mtime))
    return (f"Written by `make results` from `signoff run signoff/seicycle.toml` (signoff {report.get('version', '?')}) on commit "
            f"{commit or 'unknown'}, {stamp}, verdict SIGNOFF {report['verdict']}. Mismatch rows give the range of "
            "their samples or the bounds of their statistic, and Worst is the figure that was judged. Each bench "
            "with the MDAC core in it ran on its extracted netlist, with the other blocks' schematics and estimated "
            "wire loads. From says extracted where the core's own sign-off (signoff/mdac_core.toml) judged the same "
            "figures on the extracted core alone, model, logic or flow for the rows of the model, the logic bench and the "
            "OpenROAD flow, and otherwise the netlist kind that signoff reports. A dash marks a "
            "corner that the row does not take, and the rows that were not measured are on the pending list.")


def main(argv):
    if len(argv) != 3:
        print("usage: python -m seicycle.results CONFIG SIGNOFF_FOLDER README", file=sys.stderr)
        return 2
    config, folder, readme = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        table = read_table(folder / "spec" / "table.md", row_names(config))
        values = read_values(folder / "spec" / "values.csv")
        core = folder.parent / "mdac_core" / "spec" / "values.csv"
        if core.exists():
            mark_extracted(values, read_values(core))
        text = readme.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise ResultsError(f"{readme}: needs one {BEGIN} and one {END}")
        block = render(table, values, run_line(folder), row_benches(config))
    except ResultsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(f"{head}{BEGIN}\n{block}\n{END}{tail}")
    print(f"wrote {len(table)} rows into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
