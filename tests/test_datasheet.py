"""Tests of the datasheet generator."""

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from seicycle.datasheet import main
from seicycle.records import write_record

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
CORNERS = ["tt", "ss", "ss_hot", "ff"]
LSB_V = 1.2 / 1024

CONFIG = """
[[spec]]
name = "levels"
about = "Whole converter, 16 DC levels, worst code distance from the endpoint-fit line"
figure = "levels.fit_error_lsb"
max = 2
unit = "LSB"

[[spec]]
name = "residue"
about = "MDAC residue error 200 ns after bias restart"
figure = "residue.error_lsb"
max = 0.5
unit = "LSB"
cell = "mdac_core"

[[spec]]
name = "gain"
about = "MDAC interstage gain error from 2, worst of 20 mismatch samples"
figure = "gain.error_pct"
max = 0.15
unit = "%"
samples = 20

[[spec]]
name = "supply"
about = "Average supply current at 200 kS/s"
figure = "supply.current_ma"
max = 0.70
unit = "mA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "sndr"
about = "SNDR from the model, near-full-scale sine"
figure = "model.sndr_db"
min = 56
unit = "dB"

[[spec]]
name = "setup_slack"
about = "Routed logic, worst setup slack"
figure = "pnr.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole converter, 16 DC levels, worst code distance from the endpoint-fit line | at most 2 | 0.8 | LSB | tt | 0 | 0.8 | met on the schematic |
| MDAC residue error 200 ns after bias restart | at most 0.5 | 0.04233 | LSB | ff | 0.01502 | 0.04233 | met on the schematic |
| MDAC interstage gain error from 2, worst of 20 mismatch samples | at most 0.15 | 0.03745 | % | tt sample 7 | 0.0008402 | 0.03745 | met on the schematic |
| Average supply current at 200 kS/s | at most 0.7 | 0.2304 | mA | tt | 0.2304 | 0.2304 | met on the schematic |
| SNDR from the model, near-full-scale sine | at least 56 | 58.21 | dB | ss_hot | 58.21 | 60.02 | met on the schematic |
| Routed logic, worst setup slack | at least 0 | 312.5 | ns | tt | 312.5 | 312.5 | met |
"""

VALUES = {
    "levels": {"tt": "0.8", "ss": "0.8", "ss_hot": "0", "ff": "0.4"},
    "residue": {"tt": "0.03021", "ss": "0.01502", "ss_hot": "0.0343", "ff": "0.04233"},
    "sndr": {"tt": "59.87", "ss": "60.02", "ss_hot": "58.21", "ff": "59.11"},
}

SAVING = {"sha_switched_ua": "39.27", "mdac_switched_ua": "85.47", "sha_on_ua": "80.03", "mdac_on_ua": "145.4",
          "sha_pct": "49.07", "mdac_pct": "58.8", "ratio_pct": "55.34"}
SUPPLY = {"vdd_ma": "0.2071", "ibias_ma": "0.01", "vrefp_ma": "0.0067", "vcm_ma": "0.0002", "vrefn_ma": "0.0066",
          "current_ma": "0.2306"}
POWER_UP = {"tt": "22.05", "ss": "22.1", "ss_hot": "21.98", "ff": "21.6"}

LINEARITY = """Linearity of model at tt, nominal parameters of commit 1234abc, tt
================================================================

Code histogram of 262144 samples.

==============  ==========
figure          value
==============  ==========
dnl_max_lsb     0.1234
dnl_min_lsb     -0.1187
inl_max_lsb     0.2051
inl_min_lsb     -0.1932
missing_codes   0
sndr_db         61.42
sfdr_db         74.88
enob            9.91
==============  ==========

Missing codes: none.
"""


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "q_vdd = -3.1e-09 from= 7e-06 to= 2.2e-05"]
    path.write_text("\n".join(lines + [f"{name} = {value}" for name, value in figures.items()]) + "\n")


def write_waves(spec):
    # levels at every corner, sine at tt, residue waves at every corner
    vin = np.linspace(-0.56, 0.56, 16)
    for corner in CORNERS:
        (spec / "levels" / corner).mkdir(parents=True)
        codes = np.round(vin / LSB_V + 512).astype(int)
        write_record(spec / "levels" / corner / "levels.txt", [vin, codes], ["{:.6g}", "{:d}"])
    (spec / "sine" / "tt").mkdir(parents=True)
    codes = np.round(512 + 480 * np.sin(2 * np.pi * 11 * np.arange(32) / 32)).astype(int)
    write_record(spec / "sine" / "tt" / "sine.txt", [codes], ["{:d}"])
    time = np.arange(0, 10e-6, 5e-9)
    phase2 = np.where((time % 500e-9) >= 250e-9, 1.8, 0.0)
    residue = 0.1 + 0.01 * np.exp(-((time - 250e-9) % 500e-9) / 20e-9)
    for corner in CORNERS:
        (spec / "residue" / corner).mkdir(parents=True)
        rows = "\n".join(f"{t:.6e} {r:.6e} {p:.3f}" for t, r, p in zip(time, residue, phase2))
        (spec / "residue" / corner / "residue_wave.txt").write_text("time residue phase2\n" + rows + "\n")


@pytest.fixture
def project(tmp_path):
    """A whole fake run, the core's run, the linearity summary and the layout picture."""
    config = tmp_path / "seicycle.toml"
    config.write_text(CONFIG)
    run = tmp_path / "build" / "signoff" / "seicycle"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "OPEN"}))
    (spec / "table.md").write_text(TABLE)

    # row figures, with the residue from the extracted core
    lines = ["row,where,value,unit,netlist"]
    lines += [f"levels,{corner},{VALUES['levels'][corner]},LSB,schematic" for corner in CORNERS]
    lines += [f"residue,{corner},{VALUES['residue'][corner]},LSB,configured" for corner in CORNERS]
    lines += [f"gain,tt sample {index},{0.001 * (index + 1)},%,schematic" for index in range(20)]
    lines += ["supply,tt,0.2306,mA,schematic"]
    lines += [f"sndr,{corner},{VALUES['sndr'][corner]},dB,schematic" for corner in CORNERS]
    lines += ["setup_slack,tt,312.5,ns,configured"]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    core = tmp_path / "build" / "signoff" / "mdac_core" / "spec"
    core.mkdir(parents=True)
    core_lines = [f"residue,{corner},{VALUES['residue'][corner]},LSB,layout" for corner in CORNERS]
    (core / "values.csv").write_text("\n".join(["row,where,value,unit,netlist"] + core_lines) + "\n")

    # bench logs and records
    write_log(spec / "saving" / "tt" / "run.log", SAVING)
    write_log(spec / "supply" / "tt" / "run.log", SUPPLY)
    for corner in CORNERS:
        (spec / "power_up" / corner).mkdir(parents=True)
        (spec / "power_up" / corner / "run.log").write_text("Doing analysis\n")
        write_log(spec / "power_up" / corner / "post.log",
                  {"first_valid_us": POWER_UP[corner], "first_code": 939, "first_code_error_lsb": 0})
    write_log(spec / "noise" / "tt" / "run.log", {"input_estimate_uv": "276.5"})
    write_log(spec / "model" / "tt" / "command.log", {"sndr_m0p1_db": "40.83", "sfdr_m0p1_db": "48.66"})
    write_waves(spec)

    # pictures that other targets make
    doc = tmp_path / "doc"
    (doc / "linearity").mkdir(parents=True)
    (doc / "linearity" / "linearity.rst").write_text(LINEARITY)
    for name in ("histogram", "dnl", "inl", "spectrum"):
        (doc / "linearity" / f"{name}.png").write_bytes(b"png")
    (doc / "figures").mkdir()
    (doc / "figures" / "mdac_core_layout.png").write_bytes(b"png")
    return {"config": config, "run": run, "doc": doc, "datasheet": doc / "datasheet.rst"}


def generate(project):
    arguments = [project["config"], project["run"], TEMPLATE, project["datasheet"]]
    return main([str(argument) for argument in arguments])


def run_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    return f"signoff run of commit {commit.stdout.strip()}"


# whole run
def test_whole_run_gives_the_figures_as_given(project, capsys):
    assert generate(project) == 0
    text = project["datasheet"].read_text()
    assert text.startswith(".. Generated by make datasheet from the template ")
    assert "Do not edit this file by hand" in text.splitlines()[1]
    assert "{{" not in text and "}}" not in text
    assert run_name() in text
    for value in [*SAVING.values(), *SUPPLY.values()]:
        assert f"     - {value}\n" in text
    assert "     - 225.4\n" in text and "     - 124.7\n" in text
    assert "21.6 to 22.1 us" in text
    assert "differs by 0 LSB" in text
    assert "276.5 uV rms" in text
    assert "(model at tt, nominal parameters of commit 1234abc, tt)" in text
    assert "-0.1187 to 0.1234 LSB" in text
    for name in ("levels", "sine", "residue", "supply"):
        assert (project["doc"] / "figures" / f"{name}.png").stat().st_size > 1000
    assert "wrote" in capsys.readouterr().out


def test_results_table_names_source_and_run(project):
    assert generate(project) == 0
    text = project["datasheet"].read_text()
    table = text.split("   * - Row\n")[1].split("\n\n.. figure::")[0]
    rows = {block.split("``")[0]: block for block in table.split("   * - ``")[1:]}
    assert set(rows) == {"levels", "residue", "gain", "supply", "sndr", "setup_slack"}
    for name, corners in VALUES.items():
        for value in corners.values():
            assert f"     - {value}\n" in rows[name]
    assert "     - model\n" in rows["sndr"]
    assert "     - flow\n" in rows["setup_slack"]
    assert "     - extracted layout\n" in rows["residue"]
    assert f"     - MDAC core {run_name()}\n" in rows["residue"]
    assert f"     - {run_name()}\n" in rows["levels"]
    assert "     - 0.001 to 0.02 (20 samples)\n" in rows["gain"]
    assert rows["supply"].count("     - \\-\n") == 3


# missing figures
def drop_printed_figure(spec):
    write_log(spec / "saving" / "tt" / "run.log", {name: value for name, value in SAVING.items() if name != "mdac_pct"})


def drop_log(spec):
    (spec / "noise" / "tt" / "run.log").unlink()


def drop_corner(spec):
    shutil.rmtree(spec / "power_up" / "ff")


def drop_row_value(spec):
    lines = (spec / "values.csv").read_text().splitlines()
    (spec / "values.csv").write_text("\n".join(line for line in lines if not line.startswith("sndr,ff")) + "\n")


@pytest.mark.parametrize("drop, named", [
    (drop_printed_figure, "saving.mdac_pct at tt"),
    (drop_log, "noise.input_estimate_uv at tt"),
    (drop_corner, "bench power_up did not run at ff"),
    (drop_row_value, "row sndr (model.sndr_db) has no figure at ff"),
])
def test_missing_figure_is_named(project, capsys, drop, named):
    drop(project["run"] / "spec")
    project["datasheet"].write_text("kept\n")
    assert generate(project) == 1
    assert named in capsys.readouterr().err
    assert project["datasheet"].read_text() == "kept\n"


def test_missing_linearity_asks_for_make_linearity(project, capsys):
    shutil.rmtree(project["doc"] / "linearity")
    assert generate(project) == 1
    assert "run `make linearity` first" in capsys.readouterr().err
    assert not project["datasheet"].exists()


# garbled table
@pytest.mark.parametrize("table", [
    TABLE.replace("| Status |", "| State |"),
    TABLE.replace("| at most 0.7 | 0.2304 |", "| at most 0.7 |"),
    "no table here\n",
])
def test_garbled_table_fails(project, capsys, table):
    (project["run"] / "spec" / "table.md").write_text(table)
    assert generate(project) == 1
    error = capsys.readouterr().err
    assert "table.md" in error
    assert not project["datasheet"].exists()
