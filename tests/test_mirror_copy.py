import importlib.util
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from poisefilter import dcfit
from poisefilter.build import load
from poisefilter.ota import wlr_ota

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mirror_copy", ROOT / "benches" / "studies" / "mirror_copy.py")
mirror_copy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mirror_copy)

GOOD = "ratios\nMG1 1e-9\nMN1 1.1e-9\nMG2 1e-9\nMN2 1.2e-9\nMP1 1.2e-9\nMP2 1.2e-9\nPM 1.0\nG1 0.2\n"


def write(tmp_path, text):
    path = tmp_path / "copy.dat"
    path.write_text(text)
    return path


def test_reads_every_group(tmp_path):
    values = mirror_copy.read_currents(write(tmp_path, GOOD))
    assert values["MN2"] == pytest.approx(1.2e-9)
    assert values["PM"] == 1.0


@pytest.mark.parametrize("text, message", [
    ("", "ratios"),
    (GOOD.replace("MP2 1.2e-9\n", ""), "no value for MP2"),
    (GOOD.replace("MN1 1.1e-9", "MN1 1.1e-9 A"), "name and a value"),
    (GOOD.replace("MN1 1.1e-9", "MN1 nan-ish"), "not a number"),
    (GOOD.replace("MG2 1e-9", "MG2 0"), "not positive"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(mirror_copy.StudyError, match=message):
        mirror_copy.read_currents(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(mirror_copy.StudyError, match="no such file"):
        mirror_copy.read_currents(tmp_path / "copy.dat")


def test_offset_sign_follows_the_high_copy():
    equal = {"MG1": 1.0, "MN1": 1.1, "MG2": 1.0, "MN2": 1.1, "MP1": 1.0, "MP2": 1.0}
    assert mirror_copy.predicted_offset_mv(equal, 1.0)[2] == pytest.approx(0.0)
    arm2_high = dict(equal, MN2=1.2)
    arm1_high = dict(equal, MN1=1.2, MN2=1.1)
    assert mirror_copy.predicted_offset_mv(arm2_high, 1.0)[2] < 0
    assert mirror_copy.predicted_offset_mv(arm1_high, 1.0)[2] > 0
    # 10 % high on arm 2 at V_L = 1 V: -1000 atanh(0.1/2.1) mV
    assert mirror_copy.predicted_offset_mv(dict(equal, MN1=1.0, MN2=1.1), 1.0)[2] == pytest.approx(-47.66, abs=0.01)


def test_fingers_skip_dummies():
    comp = wlr_ota(load("wlr_ota"))
    names = [device.name for device in mirror_copy.fingers(comp, "MG1")]
    assert names and all(name.startswith("MG1_") for name in names)
    with pytest.raises(mirror_copy.StudyError):
        mirror_copy.fingers(comp, "MX9")


@pytest.mark.simulation
def test_predicted_offset_matches_the_dc_sweep(tmp_path):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    deck = ROOT / "tests" / "cases" / "dc" / "compare.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env, capture_output=True, timeout=120)
    data = np.loadtxt(tmp_path / "compare.dat", skiprows=1)
    inp, inn, current, a1, a2, a3, m, reference, _ = data[:, 1:].T
    result = dcfit.fit(dcfit.Sweep(inp, inn, current, a1, a2, a3, m, iref=reference[0]))

    _, _, (_, _, predicted) = mirror_copy.run_corner(("tt", "tt", 27, tmp_path / "copy", result.vl_v))
    crossing_mv = 1e3 * result.crossing_v
    assert predicted < 0 and crossing_mv < 0
    assert 0.6 < predicted / crossing_mv < 1.6, (predicted, crossing_mv)
