import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "startup_post.py"

_spec = importlib.util.spec_from_file_location("startup_post", POST)
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

StartupError = post.StartupError
VOP = 0.73

# tran 10u 30m, one row every 10 us
TIME = np.linspace(0, 30e-3, 3001)


def write(path, time, vout, vop=None, header="time v(vout) vop"):
    vop = np.full(len(time), VOP) if vop is None else vop
    rows = [f" {t:.8e}  {v:.8e}  {o:.8e} " for t, v, o in zip(time, vout, vop)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def step_trace(last_outside, error_outside, error_inside=0.0):
    """VOUT at error_outside from VOP up to row last_outside, then at error_inside to the end."""
    error = np.where(np.arange(len(TIME)) <= last_outside, error_outside, error_inside)
    return VOP + error


def measure(tmp_path, vout, **keywords):
    return post.measure(write(tmp_path / "startup.dat", TIME, vout, **keywords))


# settling

def test_exponential_settles_where_it_enters_the_band(tmp_path):
    tau = 0.2e-3
    settled = measure(tmp_path, VOP - 0.7 * np.exp(-TIME / tau))
    assert settled == pytest.approx(tau * math.log(0.7 / 0.01), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_ending_9p9mv_away_passes(tmp_path, sign):
    settled = measure(tmp_path, step_trace(500, -0.7, sign * 9.9e-3))
    # row 500 is at 5 ms, and the error reaches -10 mV on its way from -700 mV to the end value
    assert settled == pytest.approx(5e-3 + 10e-6 * 0.69 / (0.7 + sign * 9.9e-3), rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_ending_10p1mv_away_fails(tmp_path, sign):
    with pytest.raises(StartupError, match=rf"VOUT ends {'-' if sign < 0 else ''}10.1 mV from its .op value of "
                                           r"0.73 V, outside the 10 mV band"):
        measure(tmp_path, step_trace(500, -0.7, sign * 10.1e-3))


def test_late_excursion_resets_the_settle_time(tmp_path):
    vout = VOP - 0.7 * np.exp(-TIME / 0.2e-3)
    vout[1000:1006] = VOP + 0.02
    settled = measure(tmp_path, vout)
    # the error falls from 20 mV to 0 between rows 1005 and 1006, so it crosses 10 mV half way
    assert settled == pytest.approx(10.055e-3, rel=1e-6)


def test_hold_just_met_passes(tmp_path):
    settled = measure(tmp_path, step_trace(2798, 0.02))
    assert settled == pytest.approx(27.985e-3, rel=1e-6)
    assert TIME[-1] - settled > post.HOLD_S


def test_hold_just_missed_fails(tmp_path):
    with pytest.raises(StartupError, match=r"for only 1.995 ms at the end of the run, less than the 2 ms hold"):
        measure(tmp_path, step_trace(2800, 0.02))


def test_inside_from_the_first_row_settles_at_the_first_row(tmp_path):
    assert measure(tmp_path, np.full(len(TIME), VOP + 5e-3)) == 0.0


def test_irregular_time_steps_are_interpolated(tmp_path):
    time = np.array([0.0, 1e-6, 1e-3, 1.5e-3, 4e-3, 7e-3])
    vout = VOP + np.array([-0.7, -0.7, -0.03, 0.0, 0.0, 0.0])
    settled = post.measure(write(tmp_path / "startup.dat", time, vout))
    assert settled == pytest.approx(1e-3 + 0.5e-3 * 2 / 3, rel=1e-9)


# refused input

def test_missing_file_fails(tmp_path):
    with pytest.raises(StartupError, match="startup.dat: no such file"):
        post.measure(tmp_path / "startup.dat")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("")
    with pytest.raises(StartupError, match="startup.dat: empty file"):
        post.measure(path)


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("time v(vout) vop\n")
    with pytest.raises(StartupError, match="startup.dat: header but no data"):
        post.measure(path)


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path / "startup.dat", TIME, np.full(len(TIME), VOP), header="time v(v1) vop")
    with pytest.raises(StartupError, match="header is 'time v\\(v1\\) vop'"):
        post.measure(path)


def broken(tmp_path, change):
    """The passing trace with row 30, on file line 32, changed by change."""
    path = write(tmp_path / "startup.dat", TIME, VOP - 0.7 * np.exp(-TIME / 0.2e-3))
    lines = path.read_text().splitlines()
    lines[31] = change(lines[31])
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_value_fails_with_its_line(tmp_path):
    path = broken(tmp_path, lambda line: line.replace("e-0", "e-0x", 1))
    with pytest.raises(StartupError, match=r"startup.dat:32: not a number"):
        post.measure(path)


def test_short_row_fails_with_its_line(tmp_path):
    path = broken(tmp_path, lambda line: " ".join(line.split()[:2]))
    with pytest.raises(StartupError, match=r"startup.dat:32: 2 columns, expected 3"):
        post.measure(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails_with_its_line(tmp_path, value):
    path = broken(tmp_path, lambda line: " ".join([line.split()[0], value, line.split()[2]]))
    with pytest.raises(StartupError, match=r"startup.dat:32: value that is not finite"):
        post.measure(path)


def test_time_that_does_not_rise_fails_with_its_line(tmp_path):
    time = TIME.copy()
    time[30] = time[29]
    path = write(tmp_path / "startup.dat", time, np.full(len(TIME), VOP))
    with pytest.raises(StartupError, match=r"startup.dat:32: time 0.00029 s does not rise"):
        post.measure(path)


def test_single_row_fails(tmp_path):
    path = write(tmp_path / "startup.dat", TIME[:1], [VOP])
    with pytest.raises(StartupError, match="startup.dat: only one row"):
        post.measure(path)


def test_vop_that_changes_down_its_column_fails(tmp_path):
    vop = np.full(len(TIME), VOP)
    vop[2000] += 1e-6
    with pytest.raises(StartupError, match=r"vop changes down the column \(0.73 to 0.730001 V\)"):
        measure(tmp_path, np.full(len(TIME), VOP), vop=vop)


# script

def run_script(folder):
    return subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_script_prints_the_settle_time(tmp_path):
    write(tmp_path / "startup.dat", TIME, VOP - 0.7 * np.exp(-TIME / 0.2e-3))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "settle_ms = 0.8497\n"


def test_script_that_fails_prints_no_figure(tmp_path):
    write(tmp_path / "startup.dat", TIME, step_trace(500, -0.7, 0.15))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "startup_post:" in result.stderr and "has not settled" in result.stderr


def test_script_without_signoff_dir_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
