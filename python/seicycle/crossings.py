"""Run each block's shortest bench at the crossings of the specification's ranges."""

import csv
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .results import ResultsError, read_table, row_names, spec_rows

CONFIG = Path("benches/crossings.toml")
OUT = Path("build/crossings")
NOTES = Path("doc/design_notes.rst")
BEGIN = ".. crossings begin"
END = ".. crossings end"

# shortest bench of each block
BLOCKS = {
    "clocks": "clockgen",
    "decode": "dac_decode",
    "cmp_speed": "comparator",
    "sha": "sha",
    "loop_sha": "sha_ota",
    "restart_sha": "bias_gen (SHA)",
    "residue": "mdac",
    "loop_mdac": "mdac_ota",
    "restart_mdac": "bias_gen (MDAC)",
}
GENERAL_POINTS = ["ss_1v98_cold", "ff_1v62_cold", "ff_1v62_hot", "ss_rc_low", "ss_hot_rc_low", "ff_rc_high"]

# the comparators and the common-mode loops also see the skewed corners
SKEWED_POINTS = ["sf_1v62_hot", "fs_1v62_hot"]
SKEWED_BENCHES = ["cmp_speed", "loop_sha", "loop_mdac"]


def bench_of_rows(config):
    """The bench of each row of a configuration and its includes, by row name."""
    return {row["name"]: row["figure"].split(".")[0] for row in spec_rows(config)}


def corners(config):
    data = tomllib.loads(Path(config).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def run_point(point, benches, jobs):
    folder = OUT / point
    command = ["signoff", "sim", str(CONFIG), *benches, "--corner", point, "-j", str(jobs), "--out", str(folder)]
    print(" ".join(command), flush=True)
    log = subprocess.run(command, capture_output=True, text=True)
    (OUT / f"{point}.log").write_text(log.stdout + log.stderr)
    return folder / "spec" / "table.md"


def point_label(corner):
    passives = f", R and C {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C{passives}"


def collect(point, table_path, benches, names, bench_of):
    """One record for each row of the benches run at a point; a missing table is a failure."""
    try:
        table = read_table(table_path, names)
    except ResultsError as error:
        return [{"block": BLOCKS[bench], "bench": bench, "point": point, "row": "-", "figure": "no result",
                 "limit": "-", "status": f"failed to run ({error})"} for bench in benches]
    records = []
    for name, row in table.items():
        bench = bench_of.get(name)
        if bench not in benches:
            continue
        figure = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "no value"
        records.append({"block": BLOCKS[bench], "bench": bench, "point": point, "row": name,
                        "figure": figure, "limit": row["Limit"], "status": row["Status"]})
    found = {record["bench"] for record in records}
    for bench in benches:
        if bench not in found:
            records.append({"block": BLOCKS[bench], "bench": bench, "point": point, "row": "-",
                            "figure": "no result", "limit": "-", "status": "no row was printed"})
    return records


def render(records, points, header):
    """One line a row and one column a point; a figure that misses its row is marked."""
    ran = [point for point in points if any(record["point"] == point for record in records)]
    lines = [header, "", "Points:", ""]
    lines += [f"* {point}: {points[point]}" for point in ran]
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    columns = ["Block", "Row", "Limit", *ran]
    lines += ["   * - " + columns[0]] + [f"     - {column}" for column in columns[1:]]
    rows = {}
    for record in records:
        key = (list(BLOCKS).index(record["bench"]), record["row"])
        rows.setdefault(key, {"block": record["block"], "row": record["row"], "limit": record["limit"]})
        mark = "" if record["status"].startswith("met") else f" ({record['status']})"
        rows[key][record["point"]] = record["figure"] + mark
    for key in sorted(rows):
        row = rows[key]
        cells = [row["block"], row["row"], row["limit"], *[row.get(point, "-") for point in ran]]
        lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines)


def main(argv):
    jobs = int(argv[0]) if argv else 8
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        names, bench_of = row_names(CONFIG), bench_of_rows(CONFIG)
        points = {name: point_label(corner) for name, corner in corners(CONFIG).items()}
    except (ResultsError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    records = []
    plan = [(point, list(BLOCKS)) for point in GENERAL_POINTS] + [(point, SKEWED_BENCHES) for point in SKEWED_POINTS]
    for point, benches in plan:
        records += collect(point, run_point(point, benches, jobs), benches, names, bench_of)

    with open(OUT / "crossings.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "benches"], capture_output=True, text=True).stdout
    state = f"commit {commit or 'unknown'}" + (" with uncommitted changes" if dirty.strip() else "")
    stamp = time.strftime("%Y-%m-%d", time.gmtime())
    header = (f"Made by ``make crossings`` on {state}, {stamp}. Each block's bench ran once at each point "
              "with signoff sim (the MDAC core from its extracted netlist, the other blocks from their schematics), "
              "and a figure that missed its row is marked with signoff's verdict. "
              "A dash marks a point at which the bench did not run.")
    text = NOTES.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"error: {NOTES} needs one '{BEGIN}' and one '{END}'", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    NOTES.write_text(f"{head}{BEGIN}\n\n{render(records, points, header)}\n\n{END}{tail}")

    missed = [record for record in records if not record["status"].startswith("met")]
    print(f"{len(records)} results, {len(missed)} not met; table written into {NOTES}")
    for record in missed:
        print(f"  {record['bench']} at {record['point']}: {record['row']} {record['figure']} ({record['status']})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
