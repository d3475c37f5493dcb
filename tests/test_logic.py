"""Tests of the logic bench's figure reading."""

import os
from pathlib import Path
import subprocess
import sys

import pytest

from seicycle.logic import LogicError, read_figures, sources

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = (CASES / "logic_known.log").read_text()


def edited(old, new):
    assert old in KNOWN
    return KNOWN.replace(old, new)


# a known log
def test_known_log_gives_its_figures():
    figures = read_figures(KNOWN)
    assert figures == {"failures": 1, "checks": 3411, "reset_unknowns": 0, "ideal_checks": 2903,
                       "pattern_checks": 508, "reset_positions": 10}
    assert list(figures)[:3] == ["failures", "checks", "reset_unknowns"]


# logs that must fail
@pytest.mark.parametrize("name", ["failures", "checks", "reset_unknowns"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in KNOWN.splitlines() if not line.startswith(f"{name} = "))
    with pytest.raises(LogicError, match=f"no {name}"):
        read_figures(text)


def test_run_cut_before_the_summary_fails():
    text = KNOWN[:KNOWN.index("logic_tb: summary")]
    with pytest.raises(LogicError, match="0 'logic_tb: summary' lines"):
        read_figures(text)


def test_summary_without_its_end_fails():
    with pytest.raises(LogicError, match="does not end"):
        read_figures(edited("logic_tb: finished\n", ""))


@pytest.mark.parametrize("old, new", [("checks = 3411", "checks = 34x1"), ("checks = 3411", "checks = 3411.5"),
                                      ("checks = 3411", "checks =3411"), ("failures = 1", "failures = "),
                                      ("reset_positions = 10", "reset positions = 10")])
def test_garbled_figure_fails(old, new):
    with pytest.raises(LogicError, match="is not 'name = integer'"):
        read_figures(edited(old, new))


def test_figure_printed_twice_fails():
    with pytest.raises(LogicError, match="printed twice"):
        read_figures(edited("checks = 3411\n", "checks = 3411\nchecks = 3411\n"))


def test_two_summaries_fail():
    with pytest.raises(LogicError, match="2 'logic_tb: summary' lines"):
        read_figures(KNOWN + KNOWN)


# compile sources
def test_gate_level_puts_the_cell_models_before_the_netlist(tmp_path):
    options, files = sources(tmp_path, tmp_path / "final.v", "/kit")
    assert options == ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
    assert [path.name for path in files] == ["logic_tb.sv", "seicycle_model.sv", "primitives.v",
                                             "sky130_fd_sc_hd.v", "final.v"]
    assert files[2].parent == Path("/kit/sky130A/libs.ref/sky130_fd_sc_hd/verilog")


def test_gate_level_without_pdk_root_fails(tmp_path):
    with pytest.raises(LogicError, match="PDK_ROOT"):
        sources(tmp_path, tmp_path / "final.v", None)


# the command outside a project
def test_command_without_the_bench_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "-m", "seicycle.logic"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error: missing" in result.stderr
    assert "failures = " not in result.stdout
