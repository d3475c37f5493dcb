"""Tests of the measurement code."""

from pathlib import Path
import subprocess
import sys

import numpy as np
import pytest

from seicycle.measure import code_from_digits, endpoint_fit_error, missing_codes, sine_figures
from seicycle.measure import long_sine_figures, sine_histogram
from seicycle.post import conversions, first_codes
from seicycle.records import RecordError, read_record, write_record
from seicycle.waveform import window_margins

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def read_codes(name):
    return read_record(CASES / name, ["code"], integer_column="code", code_range=(0, 1023))["code"]


# ideal quantizer
def test_ideal_sine_sndr():
    figures = sine_figures(read_codes("ideal_sine_10b.txt"))
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.1)
    assert figures["bin"] == 127


def test_halved_amplitude_loses_six_db():
    codes = read_codes("ideal_sine_10b.txt")
    halved = np.floor((codes - 512) / 2) + 512
    assert sine_figures(halved)["sndr_db"] == pytest.approx(61.96 - 6.02, abs=0.3)


# spurs of unequal size, in both orders
@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_takes_the_larger_spur(first, second):
    phase = 2 * np.pi * np.arange(1024) / 1024
    record = np.sin(31 * phase) + first * np.sin(62 * phase) + second * np.sin(93 * phase)
    expected = -20 * np.log10(max(first, second))
    assert sine_figures(record)["sfdr_db"] == pytest.approx(expected, abs=0.01)


def test_sndr_counts_every_spur():
    phase = 2 * np.pi * np.arange(1024) / 1024
    record = np.sin(31 * phase) + 1e-3 * np.sin(62 * phase) + 3e-3 * np.sin(93 * phase)
    expected = -10 * np.log10(1e-6 + 9e-6)
    assert sine_figures(record)["sndr_db"] == pytest.approx(expected, abs=0.01)


# missing codes
def test_ramp_finds_the_missing_code():
    assert missing_codes(read_codes("ramp_missing_517.txt")) == [517]


def test_complete_ramp_has_no_missing_code():
    codes = np.repeat(np.arange(1024), 3)
    assert missing_codes(codes) == []


@pytest.mark.parametrize("gaps", [(12, 900), (900, 12)])
def test_every_missing_code_is_found(gaps):
    codes = np.repeat(np.arange(1024), 3)
    codes = codes[~np.isin(codes, gaps)]
    assert missing_codes(codes) == sorted(gaps)


def test_short_ramp_fails():
    with pytest.raises(ValueError, match="spans codes"):
        missing_codes(np.arange(100, 900))


# endpoint fit
def test_fit_error_of_one_pulled_code():
    record = read_record(CASES / "levels_off_by_3.txt", ["vin", "code"], integer_column="code")
    assert endpoint_fit_error(record["code"]) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("offsets", [(2.0, -5.0), (-5.0, 2.0), (5.0, -2.0)])
def test_fit_error_takes_the_worst_side(offsets):
    codes = np.linspace(0, 1000, 16)
    codes[4] += offsets[0]
    codes[11] += offsets[1]
    assert endpoint_fit_error(codes) == pytest.approx(5.0)


def test_fit_error_ignores_gain_and_offset():
    assert endpoint_fit_error(37 + 0.9 * np.linspace(0, 1000, 16)) == pytest.approx(0.0, abs=1e-9)


# digit correction
@pytest.mark.parametrize("digits, code", [
    ([0] * 10, 512),
    ([1] * 10, 1023),
    ([-1] * 10, 0),
    ([1] + [-1] * 9, 512),
    ([-1] + [1] * 9, 511),
    ([0, 1] + [0] * 8, 640),
])
def test_code_from_digits(digits, code):
    assert code_from_digits(digits) == code


def test_code_from_digits_refuses_a_bad_digit():
    with pytest.raises(ValueError):
        code_from_digits([2] + [0] * 9)


@pytest.mark.parametrize("count", [0, 9, 11])
def test_code_from_digits_refuses_a_wrong_count(count):
    with pytest.raises(ValueError, match=f"ten digits, got {count}"):
        code_from_digits([1] * count)


# broken records
def test_truncated_record_names_the_file():
    with pytest.raises(RecordError, match=r"truncated_codes\.txt: truncated, 100 of 4096 rows"):
        read_codes("truncated_codes.txt")


def test_garbled_record_names_the_file():
    with pytest.raises(RecordError, match=r"garbled_codes\.txt: row 16 is garbled"):
        read_codes("garbled_codes.txt")


def test_missing_record_names_the_file(tmp_path):
    with pytest.raises(RecordError, match=r"absent\.txt: cannot be read"):
        read_codes(tmp_path / "absent.txt")


def test_code_out_of_range_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write_record(path, [[3, 1024, 5]], ["{:d}"])
    with pytest.raises(RecordError, match="leaves 0 to 1023"):
        read_record(path, ["code"], integer_column="code", code_range=(0, 1023))


# whole-converter waveforms
def test_conversions_recover_codes_and_margins():
    samples, codes, margins = conversions(CASES / "levels_wave.txt", 16)
    expected = read_record(CASES / "levels_off_by_3.txt", ["vin", "code"], integer_column="code")
    assert list(codes) == list(expected["code"])
    assert samples == pytest.approx(expected["vin"], abs=1e-6)
    assert 1e9 * margins["sel"].min() == pytest.approx(4.1, abs=0.01)
    assert 1e9 * margins["digit"].min() == pytest.approx(3.1, abs=0.01)


def test_conversions_of_a_cut_run_fail():
    with pytest.raises(RecordError, match=r"levels_wave_truncated\.txt: 10 codes and 12 samples, 16 expected"):
        conversions(CASES / "levels_wave_truncated.txt", 16)


@pytest.mark.parametrize("edge, expected", [(10.0, 2.0), (13.0, 1.0), (15.0, -1.0), (16.5, -1.5)])
def test_window_margins_are_signed(edge, expected):
    opens, closes = np.array([8.0, 18.0]), np.array([3.0, 14.0])
    assert window_margins(np.array([edge]), opens, closes)[0] == pytest.approx(expected)


# post scripts
def run_post(bench, folder):
    return subprocess.run([sys.executable, "-m", "seicycle.post", bench], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_post_levels_prints_the_figures(tmp_path):
    (tmp_path / "levels_wave.txt").write_text((CASES / "levels_wave.txt").read_text())
    result = run_post("levels", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "code_06 = 415" in lines
    assert "fit_error_lsb = 3" in lines
    assert "sel_margin_ns = 4.1" in lines
    assert "digit_margin_ns = 3.1" in lines
    assert (tmp_path / "levels.txt").exists()


def test_post_sine_fails_on_a_cut_run(tmp_path):
    (tmp_path / "sine_wave.txt").write_text((CASES / "levels_wave_truncated.txt").read_text())
    result = run_post("sine", tmp_path)
    assert result.returncode != 0
    assert "sine_wave.txt: 10 codes and 12 samples, 32 expected" in result.stderr
    assert "sndr_db" not in result.stdout


# README results table
def write_run(folder, table_header):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(
        table_header + "\n|---|---|---|---|---|---|---|---|\n"
        "| Sixteen levels | at most 2 | 0.5 | LSB | ff | 0 | 0.5 | met on the schematic |\n"
        "| Offset | at most 20 | 29 | mV | tt | -27 | 29 | missed on the schematic |\n")
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\nlevels,tt,0,LSB,schematic\nlevels,ff,0.5,LSB,schematic\n"
        'offset,"tt, 3sigma of 20 samples",-27,mV,schematic\noffset,"tt, 3sigma of 20 samples",29,mV,schematic\n')
    (folder / "limits.toml").write_text('[[spec]]\nname = "offset"\nabout = "Offset"\n')
    (folder / "config.toml").write_text(
        f'include = "{folder / "limits.toml"}"\n[[spec]]\nname = "levels"\nabout = "Sixteen levels"\n')
    (folder / "report.json").write_text('{"version": "1", "verdict": "OPEN"}')
    readme = folder / "README.md"
    readme.write_text("# x\n<!-- results begin -->\nold\n<!-- results end -->\ntail\n")
    return readme


def test_results_fill_the_readme(tmp_path):
    from seicycle.results import main
    readme = write_run(tmp_path, "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |")
    assert main([str(tmp_path / "config.toml"), str(tmp_path), str(readme)]) == 0
    text = readme.read_text()
    assert "| levels | at most 2 | 0.5 LSB | 0 | not run | not run | 0.5 | schematic |" in text
    assert "| offset | at most 20 | 29 mV | -27 to 29 (3sigma of 20 samples) |" in text
    assert "old" not in text and text.endswith("tail\n")


def test_results_refuse_an_unknown_table(tmp_path, capsys):
    from seicycle.results import main
    readme = write_run(tmp_path, "| Row | Limit | Status |")
    assert main([str(tmp_path / "config.toml"), str(tmp_path), str(readme)]) == 1
    assert "table.md" in capsys.readouterr().err


# power-up record
def write_power_up_wave(path, codes):
    rows = []
    for index, code in enumerate(codes):
        start = 1e-6 * (index + 1)
        for time, valid in ((start, 0.0), (start + 10e-9, 1.8), (start + 500e-9, 1.8), (start + 510e-9, 0.0)):
            bits = [1.8 * ((code >> bit) & 1) for bit in range(10)]
            rows.append([time, 1.8, valid, *bits])
    header = "time vdd valid " + " ".join(f"code{bit}" for bit in range(10))
    np.savetxt(path, np.array(rows), header=header, comments="")


def test_first_code_against_the_code_three_frames_on(tmp_path):
    path = tmp_path / "power_up_wave.txt"
    write_power_up_wave(path, [930, 936, 941, 938, 938])
    first_time, first, settled = first_codes(path)
    assert (first, settled) == (930, 938)
    assert first_time == pytest.approx(1e-6 + 55e-9, abs=1e-9)


def test_power_up_with_too_few_codes_fails(tmp_path):
    path = tmp_path / "power_up_wave.txt"
    write_power_up_wave(path, [930, 938, 938])
    with pytest.raises(RecordError, match="3 VALID pulses, 4 expected"):
        first_codes(path)


# sine histogram
HISTOGRAM_SIZE = 2**18


def quantize(volts, shifts=()):
    """Codes of an ideal quantizer whose transition k sits at k LSB, some of them moved."""
    transitions = np.arange(1, 1024, dtype=float)
    for transition, shift in shifts:
        transitions[transition - 1] += shift
    return np.searchsorted(transitions, volts, side="right")


def histogram_sine(size=HISTOGRAM_SIZE, centre=512.3, amplitude=520.7):
    phase = 2 * np.pi * 1001 * np.arange(size) / size + 0.1
    return centre + amplitude * np.sin(phase)


def test_ideal_sine_histogram_is_flat():
    result = sine_histogram(quantize(histogram_sine()))
    print(f"ideal: DNL within {np.abs(result['dnl']).max():.4f} LSB, "
          f"INL within {np.abs(result['inl']).max():.4f} LSB")
    assert list(result["code"]) == list(range(1, 1023))
    assert np.abs(result["dnl"]).max() < 0.02
    assert np.abs(result["inl"]).max() < 0.01
    assert result["missing"] == []
    assert result["offset_lsb"] == pytest.approx(0.3, abs=0.01)
    assert result["amplitude_lsb"] == pytest.approx(520.7, abs=0.01)


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_moved_transition_gives_half_lsb_of_dnl(shift):
    # moving transition 301 up widens code 300 and narrows code 301, and down the other way
    result = sine_histogram(quantize(histogram_sine(), [(301, shift)]))
    dnl, inl = result["dnl"], result["inl"]
    print(f"shift {shift:+}: DNL {dnl[299]:+.4f} at 300, {dnl[300]:+.4f} at 301")
    assert dnl[299] == pytest.approx(shift, abs=0.02)
    assert dnl[300] == pytest.approx(-shift, abs=0.02)
    assert np.abs(np.delete(dnl, [299, 300])).max() < 0.02
    assert inl[299] == pytest.approx(shift, abs=0.01)
    assert np.abs(np.delete(inl, [299])).max() < 0.02


def test_histogram_names_the_missing_code():
    result = sine_histogram(quantize(histogram_sine(), [(518, -1.0)]))
    print(f"missing {result['missing']}")
    assert result["missing"] == [517]
    assert result["dnl"][516] == pytest.approx(-1.0, abs=1e-9)
    assert result["dnl"][517] == pytest.approx(1.0, abs=0.02)


def test_short_histogram_fails():
    with pytest.raises(ValueError, match="has 131072 codes, at least 261632"):
        sine_histogram(quantize(histogram_sine(size=2**17)))


def test_histogram_out_of_range_fails():
    codes = quantize(histogram_sine())
    codes[7] = 1024
    with pytest.raises(ValueError, match="spans codes 0 to 1024, outside 0 to 1023"):
        sine_histogram(codes)


def test_histogram_short_of_the_ends_fails():
    with pytest.raises(ValueError, match="must reach past 1 and 1022"):
        sine_histogram(quantize(histogram_sine(amplitude=505.0)))


@pytest.mark.parametrize("codes, message", [
    (np.full(HISTOGRAM_SIZE, 512), "constant at code 512"),
    (np.where(np.arange(HISTOGRAM_SIZE) == 9, np.nan, 512), "not finite"),
    (np.full(HISTOGRAM_SIZE, 512.5), "not an integer"),
    (np.array(["12", "x"] * (HISTOGRAM_SIZE // 2)), "not a number"),
])
def test_garbled_histogram_fails(codes, message):
    with pytest.raises(ValueError, match=message):
        sine_histogram(codes)


# long coherent sine
def long_sine(amplitude=511.5, size=8192, cycles=1021):
    phase = 2 * np.pi * cycles * np.arange(size) / size + 0.2
    return quantize(512 + amplitude * np.sin(phase))


def test_long_sine_of_an_ideal_quantizer():
    figures = long_sine_figures(long_sine(), 1021)
    print(f"ideal: SNDR {figures['sndr_db']:.2f} dB, ENOB {figures['enob']:.3f}")
    assert figures["bin"] == 1021
    assert figures["enob"] == pytest.approx(10.0, abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(20 * np.log10(511.5 / 512), abs=0.01)
    assert figures["spectrum_dbfs"].size == figures["frequency"].size == 4097
    assert figures["frequency"][1021] == pytest.approx(1021 / 8192)


def test_halved_long_sine_loses_one_bit_and_six_db():
    full, half = long_sine_figures(long_sine(), 1021), long_sine_figures(long_sine(255.7), 1021)
    assert half["signal_dbfs"] - full["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert half["enob"] - full["enob"] == pytest.approx(-1.0, abs=0.1)


@pytest.mark.parametrize("codes, cycles, message", [
    (long_sine(size=2048, cycles=255), 255, "has 2048 codes, at least 4096"),
    (long_sine(), 1020, "largest bin is 1021, not the 1020"),
    (long_sine(), 4096, "do not fit a record of 8192"),
    (long_sine(), 10.5, "do not fit"),
    (np.append(long_sine()[1:], -1), 1021, "outside 0 to 1023"),
])
def test_bad_long_sine_fails(codes, cycles, message):
    with pytest.raises(ValueError, match=message):
        long_sine_figures(codes, cycles)


# linearity script
def run_linearity(tmp_path, histogram_codes, *options):
    write_record(tmp_path / "histogram.txt", [histogram_codes], ["{:d}"])
    write_record(tmp_path / "fft.txt", [long_sine()], ["{:d}"], "model sine, cycles 1021")
    return subprocess.run([sys.executable, "-m", "seicycle.linearity", str(tmp_path / "histogram.txt"),
                           str(tmp_path / "fft.txt"), str(tmp_path / "out"), "ideal check", "tt", *options],
                          cwd=ROOT, capture_output=True, text=True)


def test_linearity_prints_figures_and_plots(tmp_path):
    result = run_linearity(tmp_path, quantize(histogram_sine(), [(518, -1.0)]))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    print(figures)
    assert figures["missing_codes"] == "1"
    assert float(figures["dnl_min_lsb"]) == pytest.approx(-1.0, abs=1e-3)
    assert float(figures["enob"]) == pytest.approx(10.0, abs=0.05)
    for name in ("histogram.png", "dnl.png", "inl.png", "spectrum.png"):
        assert (tmp_path / "out" / name).stat().st_size > 0
    assert "Missing codes: 517." in (tmp_path / "out" / "linearity.rst").read_text()


def test_linearity_fails_on_a_short_histogram(tmp_path):
    result = run_linearity(tmp_path, quantize(histogram_sine(size=2**17)))
    assert result.returncode == 1
    assert "histogram.txt: 131072 codes, at least 262144 are needed" in result.stderr
    assert "dnl_max_lsb" not in result.stdout
