import importlib.util
import math
import os
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "thd"
POST = ROOT / "benches" / "range_post.py"

_spec = importlib.util.spec_from_file_location("range_post", POST)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

RangeError = post.RangeError
NOISE_RMS = 0.25e-3


def measure(name):
    return post.measure(CASES / name)


def run(amplitude, thd, noise=NOISE_RMS, name="range_0.dat"):
    return post.Run(path=Path(name), amp_rms_v=amplitude, vn_rms_v=noise, thd_pct=thd)


# crossing from files

def test_square_law_crosses_at_the_built_amplitude():
    result = measure("range_rising")
    assert result.amp_1pct_v == pytest.approx(0.3, rel=2e-3)
    assert result.vn_rms_v == NOISE_RMS
    assert result.dr_db == pytest.approx(20 * math.log10(0.3 / NOISE_RMS), abs=0.02)
    assert result.thd_max_pct == pytest.approx((0.4 / 0.3) ** 2, rel=3e-3)


def test_shuffled_files_give_the_same_answer():
    assert measure("range_shuffled") == measure("range_rising")


def test_falling_files_give_the_same_answer(tmp_path):
    files = sorted((CASES / "range_rising").glob("range_*.dat"))
    for k, path in enumerate(reversed(files)):
        shutil.copy(path, tmp_path / f"range_{k}.dat")
    assert post.measure(tmp_path) == measure("range_rising")


def test_thd_never_reaching_1pct_fails():
    with pytest.raises(RangeError, match=r"never reaches 1 %, the largest is 0.59\d* % at 200 mV rms"):
        measure("range_never")


def test_thd_at_1pct_at_the_smallest_amplitude_fails():
    with pytest.raises(RangeError, match="already 1.2\\d* % at the smallest amplitude, 100 mV rms"):
        measure("range_high_at_smallest")


def test_thd_just_below_1pct_at_the_largest_amplitude_fails():
    with pytest.raises(RangeError, match="never reaches 1 %, the largest is 0.98\\d* % at 400 mV rms"):
        measure("range_largest_0p99")


def test_thd_just_above_1pct_at_the_largest_amplitude_passes():
    result = measure("range_largest_1p01")
    assert result.amp_1pct_v == pytest.approx(0.4 / math.sqrt(1.01), rel=2e-3)


def test_first_of_two_crossings_is_taken():
    result = measure("range_dip")
    expected = 0.05 * 2 ** (math.log(1 / 0.3) / math.log(1.2 / 0.3))
    assert result.amp_1pct_v == pytest.approx(expected, rel=2e-3)
    assert result.thd_max_pct == pytest.approx(1.5, rel=3e-3)


# refused folders

@pytest.mark.parametrize("name, message", [
    ("range_unequal_vn", "vn_rms is 0.00025 V in range_0.dat but 0.00026 V in range_1.dat"),
    ("range_gap", "range_1.dat is missing, but range_2.dat is there"),
    ("range_same_amplitude", "range_0.dat and range_1.dat have the same amplitude, 100 mV rms"),
    ("range_amp_varies", "range_0.dat: amp_rms changes down the column"),
    ("range_garbled", "range_0.dat:31: not a number"),
    ("range_old_header", "range_0.dat: header is 'time v[(]in[)] v[(]out[)] amp_rms', expected"),
])
def test_bad_folder_fails(name, message):
    with pytest.raises(RangeError, match=message):
        measure(name)


def test_amplitude_label_must_match_the_input_sine():
    assert post.read_run(CASES / "range_label_0p9pct" / "range_0.dat").amp_rms_v == 0.1009
    with pytest.raises(RangeError, match="amp_rms is 101.1 mV rms, but v[(]in[)] holds 99.98 mV rms"):
        post.read_run(CASES / "range_label_1p1pct" / "range_0.dat")


def test_folder_without_files_fails(tmp_path):
    with pytest.raises(RangeError, match="no range_<k>.dat file"):
        post.measure(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RangeError, match="no such folder"):
        post.measure(tmp_path / "run")


def test_gap_at_zero_fails(tmp_path):
    shutil.copy(CASES / "range_rising" / "range_1.dat", tmp_path / "range_1.dat")
    with pytest.raises(RangeError, match="range_0.dat is missing"):
        post.measure(tmp_path)


@pytest.mark.parametrize("name", ["range_01.dat", "range_x.dat", "range_-1.dat"])
def test_odd_file_name_fails(tmp_path, name):
    for path in (CASES / "range_rising").glob("range_*.dat"):
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(CASES / "range_rising" / "range_1.dat", tmp_path / name)
    with pytest.raises(RangeError, match="name is not range_<k>.dat"):
        post.measure(tmp_path)


# crossing rule

def test_log_log_interpolation():
    assert post.first_crossing([0.1, 0.2], [0.5, 2.0]) == pytest.approx(0.1 * math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("last, passes", [(1.0, True), (math.nextafter(1.0, 0), False)])
def test_limit_is_reached_at_exactly_1pct(last, passes):
    if passes:
        assert post.first_crossing([0.1, 0.2, 0.4], [0.2, 0.5, last]) == pytest.approx(0.4, rel=1e-12)
    else:
        with pytest.raises(RangeError, match="never reaches"):
            post.first_crossing([0.1, 0.2, 0.4], [0.2, 0.5, last])


@pytest.mark.parametrize("first", [1.0, 3.0])
def test_limit_at_the_first_point_fails(first):
    with pytest.raises(RangeError, match="already"):
        post.first_crossing([0.1, 0.2], [first, 4.0])


def test_first_crossing_after_a_dip():
    amplitudes = [0.1, 0.2, 0.4, 0.8]
    assert post.first_crossing(amplitudes, [0.5, 2.0, 0.6, 3.0]) == pytest.approx(0.1 * math.sqrt(2), rel=1e-12)
    assert post.first_crossing(amplitudes, [0.25, 0.5, 2.0, 0.5]) == pytest.approx(0.2 * math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("thd, worst", [([0.2, 0.6], "0.6 % at 200 mV"), ([0.6, 0.2], "0.6 % at 100 mV")])
def test_failure_names_the_largest_thd(thd, worst):
    with pytest.raises(RangeError, match=worst):
        post.first_crossing([0.1, 0.2], thd)


def test_zero_thd_below_the_crossing_fails():
    with pytest.raises(RangeError, match="THD is zero at 100 mV rms"):
        post.first_crossing([0.1, 0.2], [0.0, 2.0])


@pytest.mark.parametrize("amplitudes, thd, message", [
    ([0.2, 0.1], [0.5, 2.0], "rise strictly"),
    ([0.1, 0.1], [0.5, 2.0], "rise strictly"),
    ([0.0, 0.1], [0.5, 2.0], "positive"),
    ([0.1, 0.2], [0.5, math.nan], "not finite"),
    ([0.1, 0.2], [0.5], "one length"),
    ([], [], "one length"),
])
def test_bad_crossing_input_fails(amplitudes, thd, message):
    with pytest.raises(RangeError, match=message):
        post.first_crossing(amplitudes, thd)


# summary

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_summary_takes_the_largest_thd_in_any_order(order):
    runs = [run(0.1, 0.5), run(0.2, 3.0), run(0.4, 1.5)]
    result = post.summarize([runs[i] for i in order])
    assert result.thd_max_pct == 3.0
    assert result.amp_1pct_v == pytest.approx(0.1 * 2 ** (math.log(2) / math.log(6)), rel=1e-12)


@pytest.mark.parametrize("noise", [[NOISE_RMS, NOISE_RMS * (1 + 1e-12)], [NOISE_RMS * (1 + 1e-12), NOISE_RMS]])
def test_summary_refuses_unequal_noise(noise):
    runs = [run(0.1, 0.5, noise[0], "range_0.dat"), run(0.2, 2.0, noise[1], "range_1.dat")]
    with pytest.raises(RangeError, match="vn_rms is .* in range_0.dat but .* in range_1.dat"):
        post.summarize(runs)


def test_summary_of_nothing_fails():
    with pytest.raises(RangeError, match="no runs"):
        post.summarize([])


# post script

def run_post(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(POST), run_name="__main__")
        raise SystemExit(0)
    return stop.value.code


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_post_prints_four_figures(monkeypatch, capsys):
    assert run_post(monkeypatch, CASES / "range_rising") == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["amp_1pct_mv", "vn_rms_mv", "dr_db", "thd_max_pct"]
    assert figures["amp_1pct_mv"] == pytest.approx(300, rel=2e-3)
    assert figures["vn_rms_mv"] == pytest.approx(0.25, rel=1e-9)
    assert figures["thd_max_pct"] == pytest.approx((0.4 / 0.3) ** 2, rel=3e-3)


@pytest.mark.parametrize("name", ["range_rising", "range_dip", "range_largest_1p01"])
def test_printed_dynamic_range_matches_the_printed_figures(monkeypatch, capsys, name):
    assert run_post(monkeypatch, CASES / name) == 0
    figures = printed(capsys.readouterr().out)
    ratio_db = 20 * math.log10(figures["amp_1pct_mv"] / figures["vn_rms_mv"])
    # four significant digits on each figure
    assert figures["dr_db"] == pytest.approx(ratio_db, abs=0.02)


@pytest.mark.parametrize("name, message", [
    ("range_never", "never reaches 1 %"),
    ("range_high_at_smallest", "at the smallest amplitude"),
    ("range_gap", "range_1.dat is missing"),
    ("range_unequal_vn", "vn_rms is"),
    ("range_garbled", "not a number"),
])
def test_post_fails_without_figures(monkeypatch, capsys, name, message):
    code = run_post(monkeypatch, CASES / name)
    assert isinstance(code, str) and code.startswith("range_post: ")
    assert message in code
    assert capsys.readouterr().out == ""


def test_post_fails_on_an_empty_folder(monkeypatch, tmp_path, capsys):
    code = run_post(monkeypatch, tmp_path)
    assert "no range_<k>.dat file" in str(code)
    assert capsys.readouterr().out == ""


def test_post_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        runpy.run_path(str(POST), run_name="__main__")


def test_post_runs_from_the_project_root():
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / "range_dip"))
    result = subprocess.run([sys.executable, "benches/range_post.py"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["thd_max_pct"] == pytest.approx(1.5, rel=3e-3)

    env["SIGNOFF_DIR"] = str(CASES / "range_never")
    result = subprocess.run([sys.executable, "benches/range_post.py"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "never reaches 1 %" in result.stderr
    assert result.stdout == ""
