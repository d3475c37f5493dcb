"""Write the results table of the README from a signoff run."""

import csv
import json
import subprocess
import sys
import time
from pathlib import Path

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
CORNERS = ["tt", "ss", "ss_hot", "ff"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class ResultsError(Exception):
    pass


def read_table(path):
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
        rows[cells[0]] = dict(zip(header, cells))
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
                corner = record["where"].split("/")[0]
                try:
                    value = float(record["value"])
                except ValueError as error:
                    raise ResultsError(f"{path}: value {record['value']!r} of {record['row']}") from error
                entry = values.setdefault(record["row"], {"corners": {}, "netlists": set()})
                entry["corners"].setdefault(corner, []).append(value)
                entry["netlists"].add(record["netlist"])
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from error
    return values


def figure(samples):
    # one run prints its value; mismatch samples print their range
    if not samples:
        return "not run"
    if len(samples) == 1:
        return f"{samples[0]:.4g}"
    return f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)"


def render(table, values, run_line):
    lines = [
        run_line,
        "",
        "| Row | Limit | Worst | " + " | ".join(CORNERS) + " | From | Status |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|---|",
    ]
    for name, row in table.items():
        measured = values.get(name, {"corners": {}, "netlists": set()})
        corners = [figure(measured["corners"].get(corner, [])) for corner in CORNERS]
        source = ", ".join(sorted(measured["netlists"])) or "none"
        worst = f"{row['Worst']} {row['Unit']}".strip()
        lines.append(f"| {name} | {row['Limit']} | {worst} | " + " | ".join(corners) + f" | {source} | {row['Status']} |")
    return "\n".join(lines)


def run_line(folder):
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"{report_path}: cannot be read ({error})") from error
    if "verdict" not in report:
        raise ResultsError(f"{report_path}: no verdict")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    stamp = time.strftime("%Y-%m-%d", time.gmtime(report_path.stat().st_mtime))
    return (f"Written by `make results` from `signoff run signoff/seicycle.toml` (signoff {report.get('version', '?')}) on commit "
            f"{commit or 'unknown'}, {stamp}, verdict SIGNOFF {report['verdict']}. Mismatch rows give the range of "
            "their samples at each corner and the judged statistic under Worst.")


def main(argv):
    if len(argv) != 2:
        print("usage: python -m seicycle.results SIGNOFF_FOLDER README", file=sys.stderr)
        return 2
    folder, readme = Path(argv[0]), Path(argv[1])
    try:
        table = read_table(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
        text = readme.read_text()
        if text.count(BEGIN) != 1 or text.count(END) != 1:
            raise ResultsError(f"{readme}: needs one {BEGIN} and one {END}")
        block = render(table, values, run_line(folder))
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
