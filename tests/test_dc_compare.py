import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import curve_fit

from poisefilter import dcfit

DECK = Path(__file__).resolve().parent / "cases" / "dc" / "compare.sp"
LIMIT_V = 0.25


def tanh_vl(vd, iout, bias):
    (vl, _), _ = curve_fit(lambda v, vl, vos: bias * np.tanh((v - vos) / vl), vd, iout, p0=(0.5, 0.0))
    return vl


@pytest.mark.simulation
def test_three_estimates_of_vl_agree(tmp_path):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert (tmp_path / "compare.dat").exists(), run.stdout[-2000:] + run.stderr[-2000:]

    data = np.loadtxt(tmp_path / "compare.dat", skiprows=1)
    inp, inn, current, a1, a2, a3, m, reference, tail = data[:, 1:].T
    iref = reference[0]

    # junction window around balance, with I_out rising through zero
    valid = (a1 - inp <= LIMIT_V) & (a3 - inp <= LIMIT_V) & (a2 - inn <= LIMIT_V) & (m - inn <= LIMIT_V) & (inp >= -LIMIT_V)
    vd, iout, imt = (inp - inn)[valid], current[valid], np.abs(tail[valid])
    assert np.all(np.diff(iout) > 0)
    crossing = np.interp(0.0, iout, vd)

    # tail current and slope at the crossing
    bias = np.interp(crossing, vd, imt)
    near = np.argsort(np.abs(vd - crossing))[:6]
    gm = np.polyfit(vd[near], iout[near], 1)[0]

    estimates = {"fit, I_ref": float(tanh_vl(vd, iout, iref)), "fit, I_MT": float(tanh_vl(vd, iout, bias)),
                 "I_MT/g_m": float(bias / gm)}
    print(estimates)
    assert min(estimates.values()) > 0
    assert max(estimates.values()) / min(estimates.values()) < 1.15, estimates
    assert 0.8 < bias / iref < 1.25

    # product fit on the same sweep
    sweep = dcfit.Sweep(inp, inn, current, a1, a2, a3, m, iref=iref)
    assert dcfit.fit(sweep).vl_v == pytest.approx(estimates["fit, I_ref"], rel=0.01)
