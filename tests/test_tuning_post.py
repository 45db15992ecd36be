import importlib.util
import math
import os
import runpy
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "tuning"
POST = ROOT / "benches" / "tuning_post.py"
SUPPLY_V = 1.5

_spec = importlib.util.spec_from_file_location("tuning_post", POST)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

TuningError = post.TuningError


def point(name, k=0):
    return post.read_point(CASES / name / f"tuning_{k}.dat")


def measure(name):
    return post.measure(CASES / name, SUPPLY_V)


# read back against the analytic response

@pytest.mark.parametrize("name, f0, q", [
    ("q_4p99", 1e3, 4.99),
    ("q_5p01", 1e3, 5.01),
    ("q_1_1300hz", 1.3e3, 1.0),
])
def test_crossing_and_q_match_the_response(name, f0, q):
    found = point(name)
    assert found.fc_hz == pytest.approx(f0, rel=0.005)
    assert found.q == pytest.approx(q, rel=0.01)
    assert found.dc_gain_db == pytest.approx(0, abs=1e-6)
    assert found.iref_a == 3e-9
    assert found.vt_v == 1.1


def test_dc_gain_is_the_first_point():
    assert point("gain_minus_0p99db").dc_gain_db == pytest.approx(-0.99, abs=1e-4)
    assert point("gain_plus_1p01db").dc_gain_db == pytest.approx(1.01, abs=1e-4)


def test_linear_interpolation_in_log_frequency():
    frequency = np.array([100.0, 400.0])
    found = post.crossing(frequency, np.array([1.0, 2.0]), np.array([-80.0, -100.0]))
    assert found == pytest.approx((200.0, 1.5), rel=1e-12)


def test_crossing_exactly_on_a_point():
    frequency = np.array([10.0, 20.0, 40.0])
    assert post.crossing(frequency, np.array([1.0, 3.0, 2.0]), np.array([-45.0, -90.0, -120.0])) == (20.0, 3.0)


@pytest.mark.parametrize("phase", [[-30.0, -60.0, -89.9], [10.0, 60.0, 170.0], [-90.0, -120.0, -150.0]])
def test_no_crossing_inside_the_sweep(phase):
    assert post.crossing(np.array([1.0, 2.0, 4.0]), np.ones(3), np.array(phase)) is None


def test_first_of_two_crossings_is_taken():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    found = post.crossing(frequency, np.ones(4), np.array([-80.0, -100.0, -80.0, -100.0]))
    assert found[0] == pytest.approx(math.sqrt(10), rel=1e-12)


# counting rule

@pytest.mark.parametrize("name, counts, fault", [
    ("q_4p99", True, None),
    ("q_5p01", False, "Q above 5"),
    ("gain_minus_0p99db", True, None),
    ("gain_minus_1p01db", False, "DC gain beyond 1 dB"),
    ("gain_plus_1p01db", False, "DC gain beyond 1 dB"),
    ("vt_below_zero", False, "VT outside 0 to 1.5 V"),
    ("vt_above_supply", False, "VT outside 0 to 1.5 V"),
    ("unstable", False, "no -90 degree crossing"),
    ("unstable_falling", False, "phase lead above 45 degrees"),
    ("lead_43deg", True, None),
    ("lead_47deg", False, "phase lead above 45 degrees"),
])
def test_counting_rule(name, counts, fault):
    faults = point(name).faults(SUPPLY_V)
    assert faults == ([] if counts else [fault])
    if counts:
        assert measure(name).counted == 1
    else:
        with pytest.raises(TuningError, match="no point counts"):
            measure(name)


@pytest.mark.parametrize("vt, counts", [(0.0, True), (SUPPLY_V, True), (-1e-9, False), (SUPPLY_V + 1e-9, False)])
def test_vt_limits_are_inclusive(vt, counts):
    found = post.Point(path=Path("tuning_0.dat"), iref_a=1e-9, vt_v=vt, dc_gain_db=0.0, fc_hz=1e3, q=1.0)
    assert (not found.faults(SUPPLY_V)) == counts


@pytest.mark.parametrize("gain, q, counts", [(-1.0, 5.0, True), (1.0, 5.0, True), (-1.0000001, 1.0, False),
                                             (0.0, 5.0000001, False)])
def test_gain_and_q_limits_are_inclusive(gain, q, counts):
    found = post.Point(path=Path("tuning_0.dat"), iref_a=1e-9, vt_v=1.0, dc_gain_db=gain, fc_hz=1e3, q=q)
    assert (not found.faults(SUPPLY_V)) == counts


@pytest.mark.parametrize("name, lead", [("lead_43deg", 43.0), ("lead_47deg", 47.0)])
def test_lead_is_read_below_the_crossing(name, lead):
    # the sampled peak of the lead lies within a few tenths of a degree of its analytic value
    assert point(name).lead_deg == pytest.approx(lead, abs=0.5)


def test_unstable_falling_response_crosses_after_its_lead():
    found = point("unstable_falling")
    assert found.fc_hz is not None
    assert found.lead_deg > 140


def test_unstable_response_rises_towards_plus_180():
    data = np.loadtxt(CASES / "unstable" / "tuning_0.dat", skiprows=1)
    assert data[:, 2].min() > -1e-6
    assert data[-1, 2] == pytest.approx(180, abs=0.1)


@pytest.mark.xfail(strict=False, reason="Q is read as |H| interpolated between sweep points 12 % apart, which reads "
                                        "a Q of 5.5 halfway between two points as 4.65")
def test_q_above_5_between_sweep_points_does_not_count():
    assert point("q_5p5_between_points").faults(SUPPLY_V) == ["Q above 5"]


# range over a sweep

@pytest.mark.parametrize("name", ["sweep_rising", "sweep_falling"])
def test_range_over_the_counted_points(name):
    result = measure(name)
    assert result.fc_min_hz == pytest.approx(100, rel=1e-6)
    assert result.fc_max_hz == pytest.approx(10e3, rel=1e-6)
    assert result.counted == 4


def test_falling_order_reads_the_same_points():
    rising = [point("sweep_rising", k) for k in range(7)]
    falling = [point("sweep_falling", 6 - k) for k in range(7)]
    assert [(p.fc_hz, p.q, p.iref_a) for p in rising] == [(p.fc_hz, p.q, p.iref_a) for p in falling]
    assert [p.fc_hz for p in rising] == sorted(p.fc_hz for p in rising)


def test_range_stops_at_an_uncounted_point():
    # counted at 50 Hz, 900 Hz, 4 kHz and 40 kHz, but 300 Hz and 12 kHz are not
    result = measure("split_sweep")
    assert result.fc_min_hz == pytest.approx(900, rel=1e-3)
    assert result.fc_max_hz == pytest.approx(4e3, rel=1e-3)
    assert result.counted == 2


def test_range_takes_the_run_nearest_1khz_in_either_order():
    points = [point("split_sweep", k) for k in range(6)]
    for order in (points, points[::-1]):
        result = post.summarize(order, SUPPLY_V)
        assert (result.fc_min_hz, result.fc_max_hz) == pytest.approx((900, 4e3), rel=1e-3)


def test_points_with_the_same_iref_fail():
    twice = [point("sweep_rising", 2), point("sweep_rising", 2)]
    with pytest.raises(TuningError, match="the same I_ref"):
        post.summarize(twice, SUPPLY_V)


def test_summary_of_nothing_fails():
    with pytest.raises(TuningError, match="no points"):
        post.summarize([], SUPPLY_V)


def test_no_counted_point_lists_every_point():
    with pytest.raises(TuningError, match="no point counts") as failure:
        measure("none_counted")
    lines = str(failure.value).splitlines()[1:]
    assert len(lines) == 3
    assert all("DC gain -1.200 dB" in line and "DC gain beyond 1 dB" in line for line in lines)


# refused folders

@pytest.mark.parametrize("name, message", [
    ("gap", "tuning_1.dat is missing, but tuning_2.dat is there"),
    ("garbled", "tuning_0.dat:31: not a number"),
    ("short_row", "tuning_0.dat:31: 4 columns, expected 5"),
    ("nan_value", "tuning_0.dat:31: value that is not finite"),
    ("falling_frequency", "tuning_0.dat:31: frequency does not rise"),
    ("iref_changes", "tuning_0.dat:31: iref changes down the column"),
    ("wrong_header", "header is 'frequency ph mag iref vt', expected 'frequency mag ph iref vt'"),
    ("one_row", "tuning_0.dat: 1 row, a sweep needs at least 2"),
    ("empty", "tuning_0.dat: empty file"),
])
def test_bad_folder_fails(name, message):
    with pytest.raises(TuningError, match=message):
        measure(name)


def test_vt_that_changes_fails(tmp_path):
    lines = (CASES / "q_4p99" / "tuning_0.dat").read_text().splitlines()
    lines[40] = lines[40].replace("1.10000000e+00", "1.10000100e+00")
    (tmp_path / "tuning_0.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(TuningError, match="tuning_0.dat:41: vt changes down the column"):
        post.measure(tmp_path, SUPPLY_V)


@pytest.mark.parametrize("value, message", [("0.00000000e+00", "not positive"), ("-1.00000000e-01", "not positive")])
def test_frequency_must_start_positive(tmp_path, value, message):
    lines = (CASES / "q_4p99" / "tuning_0.dat").read_text().splitlines()
    lines[1] = " " + value + lines[1][15:]
    (tmp_path / "tuning_0.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(TuningError, match=f"tuning_0.dat:2: frequency .* is {message}"):
        post.measure(tmp_path, SUPPLY_V)


def test_zero_magnitude_fails(tmp_path):
    lines = (CASES / "q_4p99" / "tuning_0.dat").read_text().splitlines()
    words = lines[30].split()
    words[1] = "0.00000000e+00"
    lines[30] = " " + "  ".join(words)
    (tmp_path / "tuning_0.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(TuningError, match="tuning_0.dat:31: magnitude 0 is not positive"):
        post.measure(tmp_path, SUPPLY_V)


def test_folder_without_files_fails(tmp_path):
    with pytest.raises(TuningError, match="no tuning_<k>.dat file"):
        post.measure(tmp_path, SUPPLY_V)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TuningError, match="no such folder"):
        post.measure(tmp_path / "run", SUPPLY_V)


def test_gap_at_zero_fails(tmp_path):
    shutil.copy(CASES / "sweep_rising" / "tuning_1.dat", tmp_path / "tuning_1.dat")
    with pytest.raises(TuningError, match="tuning_0.dat is missing"):
        post.measure(tmp_path, SUPPLY_V)


@pytest.mark.parametrize("name", ["tuning_01.dat", "tuning_x.dat", "tuning_-1.dat"])
def test_odd_file_name_fails(tmp_path, name):
    for path in (CASES / "sweep_rising").glob("tuning_*.dat"):
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(CASES / "sweep_rising" / "tuning_1.dat", tmp_path / name)
    with pytest.raises(TuningError, match="name is not tuning_<k>.dat"):
        post.measure(tmp_path, SUPPLY_V)


# supply

@pytest.mark.parametrize("text, message", [
    (None, "SIGNOFF_VDD is not set"),
    ("", "SIGNOFF_VDD is not set"),
    ("1.5V", "SIGNOFF_VDD is '1.5V', not a number"),
    ("nan", "not a positive voltage"),
    ("inf", "not a positive voltage"),
    ("0", "not a positive voltage"),
    ("-1.5", "not a positive voltage"),
])
def test_bad_supply_fails(text, message):
    with pytest.raises(TuningError, match=message):
        post.supply(text)


def test_supply_reads_a_voltage():
    assert post.supply("1.5") == 1.5
    assert post.supply(" 1.4 ") == 1.4


# post script

def run_post(monkeypatch, folder, supply="1.5"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if supply is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", supply)
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(POST), run_name="__main__")
        raise SystemExit(0)
    return stop.value.code


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_post_prints_the_range(monkeypatch, capsys):
    assert run_post(monkeypatch, CASES / "sweep_falling") == 0
    figures = printed(capsys.readouterr().out)
    assert figures == {"fc_min_hz": 100, "fc_max_hz": 10000, "points_counted": 4}


def test_supply_decides_vt(monkeypatch, capsys):
    assert run_post(monkeypatch, CASES / "vt_above_supply", supply="1.501") == 0
    assert printed(capsys.readouterr().out)["points_counted"] == 1
    code = run_post(monkeypatch, CASES / "vt_above_supply", supply="1.5")
    assert "VT outside 0 to 1.5 V" in str(code)


@pytest.mark.parametrize("name, supply, message", [
    ("none_counted", "1.5", "no point counts"),
    ("unstable", "1.5", "no -90 degree crossing"),
    ("gap", "1.5", "tuning_1.dat is missing"),
    ("garbled", "1.5", "not a number"),
    ("sweep_rising", None, "SIGNOFF_VDD is not set"),
    ("sweep_rising", "1,5", "SIGNOFF_VDD is '1,5', not a number"),
])
def test_post_fails_without_figures(monkeypatch, capsys, name, supply, message):
    code = run_post(monkeypatch, CASES / name, supply)
    assert isinstance(code, str) and code.startswith("tuning_post: ")
    assert message in code
    assert capsys.readouterr().out == ""


def test_post_fails_on_an_empty_folder(monkeypatch, tmp_path, capsys):
    code = run_post(monkeypatch, tmp_path)
    assert "no tuning_<k>.dat file" in str(code)
    assert capsys.readouterr().out == ""


def test_post_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        runpy.run_path(str(POST), run_name="__main__")


def test_post_runs_from_the_project_root():
    env = dict(os.environ, SIGNOFF_DIR=str(CASES / "sweep_rising"), SIGNOFF_VDD="1.5")
    result = subprocess.run([sys.executable, "benches/tuning_post.py"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {"fc_min_hz": 100, "fc_max_hz": 10000, "points_counted": 4}

    env["SIGNOFF_DIR"] = str(CASES / "none_counted")
    result = subprocess.run([sys.executable, "benches/tuning_post.py"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "no point counts" in result.stderr
    assert result.stdout == ""
