"""Tests of the summing-node coupling measurement."""

import os
from pathlib import Path
import subprocess
import sys

import pytest

from seicycle.coupling import CouplingError, coupling_figures, spice_value

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def run_module(netlist):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, "-m", "seicycle.coupling"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# known coupling
def test_known_coupling_is_summed_over_pieces():
    figures = coupling_figures(CASES / "coupling_known.sp")
    assert figures["sump_outp_ff"] == pytest.approx(0.15, abs=1e-9)
    assert figures["sumn_outn_ff"] == pytest.approx(0.02, abs=1e-9)
    assert figures["sump_outn_ff"] == 0.0
    assert figures["sumn_outp_ff"] == 0.0
    assert figures["worst_ff"] == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("text, farads", [("1e-16", 1e-16), ("0.15f", 0.15e-15), ("0.15fF", 0.15e-15),
                                          ("2p", 2e-12), ("1meg", 1e6), (".5a", 0.5e-18)])
def test_spice_values(text, farads):
    assert spice_value(text) == pytest.approx(farads, rel=1e-12)


# unequal couplings, in both orders
@pytest.mark.parametrize("case, worst_pair", [("coupling_unequal_a.sp", "sumn_outp_ff"),
                                              ("coupling_unequal_b.sp", "sump_outn_ff")])
def test_worst_pair_is_picked(case, worst_pair):
    figures = coupling_figures(CASES / case)
    assert figures["worst_ff"] == pytest.approx(0.31, abs=1e-9)
    assert figures[worst_pair] == pytest.approx(0.31, abs=1e-9)


# inputs that must fail
def test_missing_file_fails():
    with pytest.raises(CouplingError, match="cannot be read"):
        coupling_figures(CASES / "no_such_netlist.sp")


def test_netlist_without_the_nets_fails():
    with pytest.raises(CouplingError, match="no net OUTP, OUTN"):
        coupling_figures(CASES / "coupling_no_outputs.sp")


def test_netlist_without_the_cell_fails():
    with pytest.raises(CouplingError, match="no subcircuit sha_core"):
        coupling_figures(CASES / "coupling_known.sp", cell="sha_core")


def test_garbled_capacitor_line_fails():
    with pytest.raises(CouplingError, match=r"coupling_garbled.sp:4: .*'1.2e-1x' is not a number"):
        coupling_figures(CASES / "coupling_garbled.sp")


# the command as signoff runs it
def test_command_prints_figures():
    result = run_module(CASES / "coupling_known.sp")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"sump_outp_ff", "sump_outn_ff", "sumn_outp_ff", "sumn_outn_ff", "worst_ff"}
    assert float(lines["worst_ff"]) == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("netlist", [None, CASES / "no_such_netlist.sp", CASES / "coupling_garbled.sp"])
def test_command_that_cannot_measure_exits_non_zero(netlist):
    result = run_module(netlist)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "worst_ff" not in result.stdout
