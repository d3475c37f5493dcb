"""Tests of the routed-logic bench."""

import os
from pathlib import Path
import subprocess
import sys

import pytest

from seicycle.pnr import PnrError, derate_pct, listed_violations, route_violations, worst_slacks

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

# A stand-in for the flow's Makefile: it reports success and prints its
# variables, but writes no results.
EMPTY_FLOW = """\
RESULTS_DIR = $(WORK_HOME)/results
REPORTS_DIR = $(WORK_HOME)/reports
LOG_DIR = $(WORK_HOME)/logs
CORNERS = slow fast
SLOW_LIB_FILES = slow.lib
FAST_LIB_FILES = fast.lib
all:
\t@echo flow done
print-%:
\t@echo "$*: $($*)"
"""


def case(name):
    return (CASES / name).read_text()


def run_module(run, flow_home):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if run is not None:
        environment["SIGNOFF_DIR"] = str(run)
    environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run([sys.executable, "-m", "seicycle.pnr"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known reports
def test_known_slacks():
    assert worst_slacks(case("pnr_sta_known.log"), "known") == (148.7634, 0.1093)


def test_known_route_violations():
    assert route_violations(case("pnr_route_known.log"), "known") == 3
    assert listed_violations(case("pnr_route_known.rpt")) == 3
    assert listed_violations("") == 0


def test_known_derate():
    assert derate_pct(case("pnr_final_known.sdc"), "known") == 5


def test_split_derate_takes_the_smallest():
    assert derate_pct(case("pnr_final_split.sdc"), "split") == 6


# reports with a section missing
def test_missing_hold_report_fails():
    with pytest.raises(PnrError, match="no 'worst slack min' line"):
        worst_slacks(case("pnr_sta_no_hold.log"), "no_hold")


def test_unfinished_route_fails():
    with pytest.raises(PnrError, match="did not complete"):
        route_violations(case("pnr_route_unfinished.log"), "unfinished")


def test_route_log_without_counts_fails():
    with pytest.raises(PnrError, match="no 'Number of violations' line"):
        route_violations(case("pnr_sta_known.log"), "other")


def test_missing_derate_fails():
    with pytest.raises(PnrError, match="no derate for early cell, early net, late cell, late net"):
        derate_pct(case("pnr_final_no_derate.sdc"), "no_derate")


def test_derate_on_cells_alone_fails():
    with pytest.raises(PnrError, match="no derate for early net, late net"):
        derate_pct(case("pnr_final_cells_only.sdc"), "cells_only")


# garbled reports
def test_garbled_slack_fails():
    with pytest.raises(PnrError, match="'0.10.93' is not a number"):
        worst_slacks(case("pnr_sta_garbled.log"), "garbled")


def test_infinite_slack_fails():
    with pytest.raises(PnrError, match="'INF' is not a number"):
        worst_slacks(case("pnr_sta_infinite.log"), "infinite")


def test_garbled_route_count_fails():
    with pytest.raises(PnrError, match="'3x' is not a whole number"):
        route_violations(case("pnr_route_garbled.log"), "garbled")


def test_garbled_derate_fails():
    with pytest.raises(PnrError, match="'1.05x0' is not a number"):
        derate_pct(case("pnr_final_garbled.sdc"), "garbled")


def test_derate_of_unread_form_fails():
    with pytest.raises(PnrError, match="not of a form this bench reads"):
        derate_pct(case("pnr_final_clock_only.sdc"), "clock_only")


def test_slack_reported_twice_fails():
    with pytest.raises(PnrError, match="reported twice"):
        worst_slacks(case("pnr_sta_known.log") * 2, "twice")


# the command as signoff runs it, on stand-in flows
def test_command_without_run_folder_fails(tmp_path):
    result = run_module(None, tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_command_with_failing_flow_fails(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n\t@echo stage failed; false\n")
    result = run_module(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert "slack" not in result.stdout


def test_command_with_flow_that_wrote_nothing_fails(tmp_path):
    (tmp_path / "Makefile").write_text(EMPTY_FLOW)
    result = run_module(tmp_path / "run", tmp_path)
    assert result.returncode != 0
    assert "6_final.v: missing" in result.stderr
    assert result.stdout == ""
