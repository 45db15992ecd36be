import math
import os
import re
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poisefilter import spectrum, spice
from poisefilter.spectrum import SpectrumError, harmonics, thd_pct
from poisefilter.spice import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "thd"
POST = ROOT / "benches" / "fi_post.py"

FREQUENCY_HZ = 1e3
RMS = 0.1


def record(name):
    data = read_wrdata(CASES / name, ("time", "v(in)", "v(out)"))
    return data[:, 0], data[:, 1], data[:, 2]


def output_harmonics(name, periods=2):
    time, _, vout = record(name)
    return harmonics(time, vout, FREQUENCY_HZ, periods)


def uniform_sine(points_per_period=200, periods=3, extra=None):
    time = np.arange(points_per_period * periods + 1) / (points_per_period * FREQUENCY_HZ)
    value = 0.7 + np.sin(2 * np.pi * FREQUENCY_HZ * time)
    for order, amplitude in (extra or {}).items():
        value += amplitude * np.sin(2 * np.pi * order * FREQUENCY_HZ * time)
    return time, value


# known waveforms

def test_pure_sine_has_no_distortion():
    time, vin, vout = record("pure_sine.dat")
    assert np.min(np.diff(time)) < 0.9 * np.max(np.diff(time))
    amplitudes = harmonics(time, vout, FREQUENCY_HZ, 2)
    assert thd_pct(amplitudes) < 0.01
    assert amplitudes[0] == pytest.approx(RMS, rel=1e-3)
    assert harmonics(time, vin, FREQUENCY_HZ, 2)[0] == pytest.approx(math.sqrt(2) * RMS, rel=1e-3)


def test_third_harmonic_of_1pct():
    assert thd_pct(output_harmonics("hd3_1pct.dat")) == pytest.approx(1.0, abs=0.02)


def test_second_harmonic_reads_as_second():
    amplitudes = output_harmonics("hd2_2pct.dat")
    assert amplitudes[1] / amplitudes[0] == pytest.approx(0.02, abs=2e-4)
    assert amplitudes[2] / amplitudes[0] < 1e-4
    assert thd_pct(amplitudes) == pytest.approx(2.0, abs=0.02)


def test_every_harmonic_lands_in_its_own_bin():
    extra = {order: order / 1000 for order in range(2, 10)}
    time, value = uniform_sine(points_per_period=1000, extra=extra)
    amplitudes = harmonics(time, value, FREQUENCY_HZ, 2)
    expected = [1.0] + [order / 1000 for order in range(2, 10)]
    assert amplitudes == pytest.approx(expected, rel=5e-4)


def test_linear_resampling_reads_high_harmonics_low():
    # On a uniform grid of N points a period, linear interpolation scales harmonic h by sinc(h / N) squared.
    extra = {order: 0.01 for order in range(2, 10)}
    time, value = uniform_sine(extra=extra)
    amplitudes = harmonics(time, value, FREQUENCY_HZ, 2)
    droop = np.sinc(np.arange(1, 10) / 200) ** 2
    assert amplitudes / ([1.0] + [0.01] * 8) == pytest.approx(droop, rel=1e-5)
    assert 1 - droop[8] == pytest.approx(0.0067, abs=1e-4)


def test_only_the_last_periods_count():
    time, _, vout = record("pure_sine.dat")
    before = harmonics(time, vout, FREQUENCY_HZ, 2)
    # keep the sample that the window start interpolates from
    start = np.searchsorted(time, time[-1] - 2e-3, side="right") - 1
    disturbed = vout.copy()
    disturbed[:start] += 0.05 * np.sin(2 * np.pi * 3e3 * time[:start])
    assert np.array_equal(harmonics(time, disturbed, FREQUENCY_HZ, 2), before)
    assert thd_pct(harmonics(time, disturbed, FREQUENCY_HZ, 6)) > 1


# record length and density

def test_record_of_exactly_two_periods_passes():
    assert thd_pct(output_harmonics("two_periods.dat")) < 0.01


def test_record_one_sample_short_fails():
    with pytest.raises(SpectrumError, match="record is 1.995 ms long, 2 periods at 1000 Hz need 2 ms"):
        output_harmonics("short_by_one.dat")


def test_points_per_period_just_below_the_minimum_fails():
    assert spectrum.MIN_POINTS_PER_PERIOD == 100
    with pytest.raises(SpectrumError, match="99 points a period, at least 100 needed"):
        output_harmonics("points_99.dat")


def test_points_per_period_at_the_minimum_passes():
    assert thd_pct(output_harmonics("points_100.dat")) < 0.01


def test_one_wide_step_fails_in_a_dense_record():
    time, _, _ = record("wide_step.dat")
    assert len(time) / 2.5 > 190
    with pytest.raises(SpectrumError, match="widest time step in the last 2 periods is 15 us"):
        output_harmonics("wide_step.dat")


def test_wide_step_before_the_window_is_allowed():
    time, value = uniform_sine(periods=4)
    time, value = np.delete(time, [50, 51]), np.delete(value, [50, 51])
    assert thd_pct(harmonics(time, value, FREQUENCY_HZ, 2)) < 0.01
    with pytest.raises(SpectrumError, match="66.67 points a period"):
        harmonics(time, value, FREQUENCY_HZ, 4)


def test_repeated_time_fails():
    with pytest.raises(SpectrumError, match="not strictly increasing at index 29"):
        output_harmonics("time_repeats.dat")


def test_falling_time_fails():
    time, value = uniform_sine()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(SpectrumError, match="not strictly increasing at index 101"):
        harmonics(time, value, FREQUENCY_HZ, 2)


# fundamental

def test_flat_output_fails():
    with pytest.raises(SpectrumError, match="fundamental at 1000 Hz has no amplitude"):
        output_harmonics("flat_output.dat")


def test_zero_record_fails():
    time, _ = uniform_sine()
    with pytest.raises(SpectrumError, match="no amplitude"):
        harmonics(time, np.zeros(len(time)), FREQUENCY_HZ, 2)


@pytest.mark.parametrize("ratio, passes", [(0.5e-9, False), (2e-9, True)])
def test_fundamental_floor(ratio, passes):
    time, _ = uniform_sine()
    value = 0.7 + ratio * 0.7 * np.sin(2 * np.pi * FREQUENCY_HZ * time)
    if passes:
        assert harmonics(time, value, FREQUENCY_HZ, 2)[0] == pytest.approx(ratio * 0.7, rel=1e-3)
    else:
        with pytest.raises(SpectrumError, match="no amplitude"):
            harmonics(time, value, FREQUENCY_HZ, 2)


# bad arguments

@pytest.mark.parametrize("column, index, bad", [
    (0, 10, math.nan), (1, 10, math.nan), (1, 300, math.inf), (0, 600, -math.inf),
])
def test_value_that_is_not_finite_fails(column, index, bad):
    arrays = list(uniform_sine())
    arrays[column][index] = bad
    with pytest.raises(SpectrumError, match=f"not finite at index {index}"):
        harmonics(*arrays, FREQUENCY_HZ, 2)


@pytest.mark.parametrize("frequency", [0, -1e3, math.nan, math.inf, True, "1k"])
def test_bad_frequency_fails(frequency):
    with pytest.raises(SpectrumError, match="fundamental frequency must be a positive number"):
        harmonics(*uniform_sine(), frequency, 2)


@pytest.mark.parametrize("periods", [0, -1, 1.5, 2.0, True, None])
def test_bad_period_count_fails(periods):
    with pytest.raises(SpectrumError, match="periods must be a whole number"):
        harmonics(*uniform_sine(), FREQUENCY_HZ, periods)


def test_unequal_lengths_fail():
    time, value = uniform_sine()
    with pytest.raises(SpectrumError, match="1-D arrays of one length"):
        harmonics(time, value[:-1], FREQUENCY_HZ, 2)


def test_values_that_are_not_numbers_fail():
    time, value = uniform_sine()
    with pytest.raises(SpectrumError, match="must be numbers"):
        harmonics(time, ["0.7"] * (len(time) - 1) + ["0.7x"], FREQUENCY_HZ, 2)
    with pytest.raises(SpectrumError, match="must be numbers"):
        thd_pct([1.0, "x"] + [0.0] * 7)


def test_single_point_fails():
    with pytest.raises(SpectrumError, match="1 time points"):
        harmonics([0.0], [0.7], FREQUENCY_HZ, 1)


@pytest.mark.parametrize("amplitudes, message", [
    ([0.0] + [0.01] * 8, "fundamental amplitude is 0"),
    ([1.0] * 8, "expected 9 finite amplitudes"),
    ([1.0, math.nan] + [0.0] * 7, "expected 9 finite amplitudes"),
])
def test_bad_amplitudes_fail(amplitudes, message):
    with pytest.raises(SpectrumError, match=message):
        thd_pct(amplitudes)


def test_thd_adds_harmonics_in_power():
    assert thd_pct([2.0, 0.03, 0.04] + [0.0] * 6) == pytest.approx(2.5)


# post script

def run_post(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(POST), run_name="__main__")
        raise SystemExit(0)
    return stop.value.code


def test_post_prints_thd(monkeypatch, tmp_path, capsys):
    shutil.copy(CASES / "hd3_1pct.dat", tmp_path / "fi_tran.dat")
    assert run_post(monkeypatch, tmp_path) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "thd_pct"
    assert float(value) == pytest.approx(1.0, abs=0.02)


def test_post_prints_small_thd_without_an_exponent(monkeypatch, tmp_path, capsys):
    shutil.copy(CASES / "pure_sine.dat", tmp_path / "fi_tran.dat")
    assert run_post(monkeypatch, tmp_path) == 0
    value = capsys.readouterr().out.split(" = ")[1].strip()
    assert "e" not in value
    assert 0 < float(value) < 0.01


@pytest.mark.parametrize("name, message", [
    (None, "fi_tran.dat: no such file"),
    ("empty.dat", "empty file"),
    ("garbled.dat", ":31: not a number"),
    ("short_row.dat", ":31: 2 columns, expected 3"),
    ("nan_value.dat", ":31: value that is not finite"),
    ("wrong_header.dat", "header is 'time v[(]out[)] v[(]in[)]'"),
    ("short_by_one.dat", "v[(]out[)]: record is 1.995 ms long"),
    ("points_99.dat", "99 points a period"),
    ("flat_output.dat", "no amplitude"),
])
def test_post_fails_on_a_bad_file(monkeypatch, tmp_path, capsys, name, message):
    if name:
        shutil.copy(CASES / name, tmp_path / "fi_tran.dat")
    code = run_post(monkeypatch, tmp_path)
    assert isinstance(code, str) and code.startswith("fi_post: ")
    assert re.search(message, code), code
    assert capsys.readouterr().out == ""


def test_post_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        runpy.run_path(str(POST), run_name="__main__")


def test_post_runs_from_the_project_root(tmp_path):
    shutil.copy(CASES / "hd2_2pct.dat", tmp_path / "fi_tran.dat")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, "benches/fi_post.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    name, value = run.stdout.strip().split(" = ")
    assert name == "thd_pct"
    assert float(value) == pytest.approx(2.0, abs=0.02)

    (tmp_path / "fi_tran.dat").unlink()
    run = subprocess.run([sys.executable, "benches/fi_post.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert run.stdout == ""


# measurement against ngspice

@pytest.mark.simulation
def test_post_reads_an_ngspice_transient(tmp_path, monkeypatch, capsys):
    # A cubic term k x^3 on a sine of amplitude A gives HD3 = y / (1 + 3 y) with y = k A^2 / 4.
    amplitude = 0.1
    cubic = 4 * (0.01 / 0.97) / amplitude**2
    deck = "\n".join([
        "* RC low-pass at 1 kHz with a cubic term, read by fi_post",
        f"VIN in 0 sin(0.7 {amplitude} 1k)",
        "R1 in rc 159.155k",
        "C1 rc 0 1n",
        f"BOUT out 0 v=0.7+(v(rc)-0.7)*{math.sqrt(2)}+{cubic:.6g}*((v(rc)-0.7)*{math.sqrt(2)})^3",
        ".tran 1u 6m",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata fi_tran.dat v(in) v(out)",
        ".endc",
        ".end"])
    (path,) = spice.run(tmp_path, deck, ["fi_tran.dat"])

    time = read_wrdata(path, ("time", "v(in)", "v(out)"))[:, 0]
    assert 1e-3 / np.max(np.diff(time[time > 4e-3])) >= 999
    assert run_post(monkeypatch, tmp_path) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "thd_pct"
    assert float(value) == pytest.approx(1.0, abs=0.02)
