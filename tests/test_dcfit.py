import dataclasses
import math
import runpy
import shutil
from pathlib import Path

import numpy as np
import pytest

from poisefilter import dcfit
from poisefilter.dcfit import FitError, fit, fit_file, read_sweep, window

CASES = Path(__file__).resolve().parent / "cases" / "dc"
POST = Path(__file__).resolve().parent.parent / "benches" / "dc_post.py"


def case(name):
    return CASES / name


# known curve

def test_tanh_recovers_vl():
    result = fit_file(case("tanh.dat"))
    assert result.vl_v == pytest.approx(0.8, rel=0.01)
    assert result.vl_small_v == pytest.approx(0.8, rel=0.01)
    assert result.vos_v == pytest.approx(-0.03, abs=1e-3)
    assert result.rms < 1e-3
    assert result.points == 61


def test_descending_file_fits_the_same(tmp_path):
    header, *rows = case("tanh.dat").read_text().splitlines()
    reversed_file = tmp_path / "reversed.dat"
    reversed_file.write_text("\n".join([header, *rows[::-1]]) + "\n")
    forward, backward = fit_file(case("tanh.dat")), fit_file(reversed_file)
    assert backward.vl_v == pytest.approx(forward.vl_v, rel=1e-9)
    assert backward.crossing_v == pytest.approx(forward.crossing_v, abs=1e-12)
    assert backward.swing == pytest.approx(forward.swing, rel=1e-12)


# bounds, just past and just inside

@pytest.mark.parametrize("name, message", [
    ("swing_049.dat", "swings 0.490 I_B"),
    ("rms_051.dat", "I_B rms"),
    ("points_19.dat", "19 points"),
    ("window_past.dat", "19 points"),
])
def test_just_past_a_bound_fails(name, message):
    with pytest.raises(FitError, match=message):
        fit_file(case(name))


@pytest.mark.parametrize("name, points", [
    ("swing_051.dat", 41),
    ("rms_049.dat", 61),
    ("points_20.dat", 20),
    ("window_inside.dat", 40),
])
def test_just_inside_a_bound_passes(name, points):
    result = fit_file(case(name))
    assert result.points == points
    assert result.swing >= dcfit.MIN_SWING
    assert result.rms <= dcfit.MAX_RMS


def test_window_drops_forward_biased_points():
    past, inside = read_sweep(case("window_past.dat")), read_sweep(case("window_inside.dat"))
    assert window(past) == slice(21, 40)
    assert window(inside) == slice(0, 40)


@pytest.mark.parametrize("junction, well", [("a1", "inp"), ("a3", "inp"), ("a2", "inn"), ("m", "inn")])
@pytest.mark.parametrize("bias, kept", [(0.2501, 19), (0.2499, 40)])
def test_each_junction_limits_the_window(junction, well, bias, kept):
    sweep = read_sweep(case("window_inside.dat"))
    level = getattr(sweep, junction).copy()
    level[:21] = getattr(sweep, well)[:21] + bias
    part = window(dataclasses.replace(sweep, **{junction: level}))
    assert part.stop - part.start == kept


@pytest.mark.parametrize("lowest, kept", [(-0.2501, 60), (-0.25, 61)])
def test_input_below_the_limit_is_dropped(lowest, kept):
    sweep = read_sweep(case("tanh.dat"))
    inp, a1, a3 = sweep.inp.copy(), sweep.a1.copy(), sweep.a3.copy()
    inp[0] = a1[0] = a3[0] = lowest
    part = window(dataclasses.replace(sweep, inp=inp, a1=a1, a3=a3))
    assert part.stop - part.start == kept


def test_forward_bias_at_balance_fails():
    sweep = read_sweep(case("tanh.dat"))
    a2 = sweep.inn + 0.2501
    with pytest.raises(FitError, match="forward biased .* at balance"):
        window(dataclasses.replace(sweep, a2=a2))


# choices

@pytest.mark.parametrize("name", ["crossing_spurious_low.dat", "crossing_spurious_high.dat"])
def test_crossing_nearest_the_offset_is_used(name):
    sweep = read_sweep(case(name))
    assert len(dcfit.rising_crossings(sweep.vd, sweep.iout)) == 2
    result = fit(sweep)
    assert result.crossing_v == pytest.approx(0.05, abs=1e-6)
    assert result.vl_small_v == pytest.approx(0.5, rel=0.01)


@pytest.mark.parametrize("invalid, fails", [(31, False), (30, True)])
def test_balance_tie_takes_the_lower_vd(invalid, fails):
    # binary fractions, so that points 30 and 31 sit exactly 2**-7 V either side of balance
    sweep = read_sweep(case("tanh.dat"))
    inn = np.full(len(sweep.inp), 0.5)
    inp = inn + (np.arange(len(inn)) - 30.5) / 64
    a1 = sweep.a1.copy()
    a1[invalid] = inp[invalid] + 0.3
    tied = dataclasses.replace(sweep, inp=inp, inn=inn, a1=a1)
    assert abs(tied.vd[30]) == abs(tied.vd[31])
    if fails:
        with pytest.raises(FitError, match="at balance"):
            window(tied)
    else:
        assert window(tied) == slice(0, 31)


def test_swing_takes_max_less_min():
    sweep = read_sweep(case("tanh.dat"))
    expected = (sweep.iout.max() - sweep.iout.min()) / sweep.iref
    assert fit(sweep).swing == pytest.approx(expected, rel=1e-12)


# refusals

@pytest.mark.parametrize("name, message", [
    ("missing.dat", "no such file"),
    ("empty.dat", "empty file"),
    ("garbled.dat", ":31: not a number"),
    ("short_row.dat", ":31: 8 columns"),
])
def test_unreadable_file_fails(name, message):
    with pytest.raises(FitError, match=message):
        fit_file(case(name))


def test_curve_that_never_crosses_zero_fails():
    with pytest.raises(FitError, match="does not change sign"):
        fit_file(case("no_crossing.dat"))


def test_falling_curve_fails():
    with pytest.raises(FitError, match="no rising zero crossing"):
        fit_file(case("inverted.dat"))


def test_fit_that_does_not_converge_fails(monkeypatch):
    monkeypatch.setattr(dcfit, "MAX_EVALUATIONS", 1)
    with pytest.raises(FitError, match="did not converge"):
        fit_file(case("tanh.dat"))


@pytest.mark.parametrize("vl", [-0.8, 0.0, math.inf, math.nan])
def test_vl_that_is_not_positive_and_finite_fails(monkeypatch, vl):
    monkeypatch.setattr(dcfit, "curve_fit", lambda *args, **kwargs: ((vl, 0.0), None))
    with pytest.raises(FitError, match="tanh fit gave V_L"):
        fit_file(case("tanh.dat"))


# post script

def run_post(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as stop:
        runpy.run_path(str(POST), run_name="__main__")
        raise SystemExit(0)
    return stop.value.code


def test_post_prints_three_figures(monkeypatch, tmp_path, capsys):
    shutil.copy(case("tanh.dat"), tmp_path / "dc.dat")
    assert run_post(monkeypatch, tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["vl_v", "vl_small_v", "vos_mv"]
    assert float(figures["vl_v"]) == pytest.approx(0.8, rel=1e-3)
    assert float(figures["vos_mv"]) == pytest.approx(-30, abs=0.1)


def test_post_refuses_without_figures(monkeypatch, tmp_path, capsys):
    shutil.copy(case("swing_049.dat"), tmp_path / "dc.dat")
    code = run_post(monkeypatch, tmp_path)
    assert code not in (0, None)
    assert "swings" in str(code)
    assert capsys.readouterr().out == ""
