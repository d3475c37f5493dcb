"""Tests of the model's parameter extraction and runs."""

import subprocess

import numpy as np
import pytest

from seicycle import model
from seicycle.measure import sine_figures
from seicycle.records import write_record

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
IDEAL = {"vref_v": 0.6, "sha_gain": 1.0, "sha_offset_v": 0.0, "mdac_a": 1.0, "mdac_offset_v": 0.0,
         "mdac_settle": 0.0, "trip_hi_v": 0.15, "trip_lo_v": -0.15, "noise_sample_v": 0.0,
         "noise_hold_v": 0.0, "noise_amp_v": 0.0}


def mdac_log(rows):
    return "\n".join(f"test {number}: held {held} V, d = {digit}, residue {residue} V"
                     for number, (held, digit, residue) in enumerate(rows, start=1))


# header edits
def test_mismatch_header_sets_switch_and_seed():
    text = model.mismatch_header(HEADER, 104)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=104" in text
    assert ".param MC_PR_SWITCH=0" in text


def test_mismatch_header_without_switch_fails():
    with pytest.raises(model.ModelError):
        model.mismatch_header(HEADER.replace("MC_MM_SWITCH", "OTHER"), 104)


# block figures
def test_gain_bench_step():
    gain, sha_offset, mdac_offset = 1.996, 1.5e-3, -2e-3
    helds = np.array([0.1, -0.1]) + sha_offset
    rows = [(held, 0, gain * held + mdac_offset) for held in helds]
    step = model.mdac_step(model.table(mdac_log(rows), model.MDAC_LINE, 2, "gain"))
    assert step["gain"] == pytest.approx(gain, rel=1e-9)
    assert step["sha_offset_v"] == pytest.approx(sha_offset, rel=1e-9)
    assert step["mdac_offset_v"] == pytest.approx(mdac_offset, rel=1e-6)


def test_gain_bench_with_a_digit_fails():
    rows = [(0.1, 1, -0.4), (-0.1, 0, -0.2)]
    with pytest.raises(model.ModelError):
        model.mdac_step(model.table(mdac_log(rows), model.MDAC_LINE, 2, "gain"))


@pytest.mark.parametrize("a", [0.98, 1.02])
def test_residue_fit_recovers_the_gain(a):
    helds = np.array([0.6, -0.6, 0.16, 0.6, 0.14, -0.6, -0.14, -0.16])
    digits = np.array([1, -1, 1, 1, 0, -1, 0, -1])
    residues = (1 + a) * helds - a * digits * 0.6 + 3e-4
    rows = np.column_stack([helds, digits, residues])
    assert model.residue_gain(rows, 0.6) == pytest.approx(1 + a, rel=1e-9)


def test_sha_fit():
    inputs = np.array([0.6, -0.6, 0.45, -0.3, 0.15, 0.05])
    rows = np.column_stack([inputs, 0.9995 * inputs - 2e-4])
    gain, offset = model.sha_fit(rows)
    assert gain == pytest.approx(0.9995)
    assert offset == pytest.approx(-2e-4)


def test_missing_test_line_fails():
    rows = [(0.1, 0, 0.2)]
    with pytest.raises(model.ModelError, match="1 to 2 expected"):
        model.table(mdac_log(rows), model.MDAC_LINE, 2, "gain")


def test_missing_or_garbled_figure_fails():
    with pytest.raises(model.ModelError, match="no figure offset_mv"):
        model.figures("other = 1\n", ["offset_mv"], "comparator")
    with pytest.raises(model.ModelError, match="not a number"):
        model.figures("offset_mv = 1.2.3\n", ["offset_mv"], "comparator")


# parameter files
def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "corner.params"
    model.write_parameters(path, IDEAL)
    assert model.read_parameters(path) == pytest.approx(IDEAL)


def test_short_parameter_file_fails(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("vref_v 0.6\n")
    with pytest.raises(model.ModelError, match="1 of 11"):
        model.read_parameters(path)


# model runs in Icarus
@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def test_ideal_model_is_a_uniform_quantizer(binary, tmp_path):
    inputs = np.linspace(-0.62, 0.62, 64)
    codes = model.run_model(binary, tmp_path, "ramp", IDEAL, inputs)
    expected = np.clip(np.floor(inputs / model.LSB_V + 512.25), 0, 1023)
    assert np.array_equal(codes, expected)


def test_ideal_model_sine_is_near_ten_bits(binary, tmp_path):
    codes = model.run_model(binary, tmp_path, "sine", IDEAL, model.coherent_sine(-0.5))
    assert sine_figures(codes, model.SINE_CYCLES)["sndr_db"] == pytest.approx(61.5, abs=0.6)


def test_gain_error_costs_sfdr(binary, tmp_path):
    short = dict(IDEAL, mdac_a=0.98)
    codes = model.run_model(binary, tmp_path, "short", short, model.coherent_sine(-0.5))
    assert sine_figures(codes, model.SINE_CYCLES)["sfdr_db"] < 55


def test_unknown_parameter_stops_the_model(binary, tmp_path):
    path = tmp_path / "bad.params"
    model.write_parameters(path, IDEAL)
    path.write_text(path.read_text().replace("mdac_a", "mdac_b"))
    write_record(tmp_path / "bad.inputs", [[0.1, 0.2]], ["{:.6f}"])
    done = subprocess.run(["vvp", "-n", str(binary), f"+params={path}", f"+inputs={tmp_path / 'bad.inputs'}",
                           f"+codes={tmp_path / 'bad.codes'}"], capture_output=True, text=True)
    assert "unknown parameter mdac_b" in done.stdout + done.stderr
    assert "run: " not in done.stdout
