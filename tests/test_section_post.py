import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "section"
sys.path.insert(0, str(ROOT / "benches"))

import section_post  # noqa: E402
from section_post import SectionError  # noqa: E402

EXPECTED = {"peak_10mv_db": 7.0, "peak_200mv_db": 0.8, "gain_drop_db": 6.2, "thd_pct": 2.0}


def copy(tmp_path, case="rising"):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


def scale_column(path, column, factor, around=0.7):
    lines = path.read_text().splitlines()
    rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    rows[:, column] = around + factor * (rows[:, column] - around)
    path.write_text("\n".join([lines[0]] + ["".join(f"{value: .8e} " for value in row) for row in rows]) + "\n")


@pytest.mark.parametrize("case", ["rising", "falling"])
def test_figures_of_both_orders(case):
    figures = section_post.measure(CASES / case)
    assert set(figures) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.01), name


def test_peak_takes_the_largest_of_unequal_gains():
    tones = [section_post.Tone(Path(f"t{index}"), 300.0 * (index + 1), gain, 0.0)
             for index, gain in enumerate((1.5, -2.0, 0.5))]
    assert section_post.peak_db(tones) == 1.5
    assert section_post.peak_db(tones[::-1]) == 1.5


def test_no_tones_fail():
    with pytest.raises(SectionError, match="no tones"):
        section_post.peak_db([])


def test_drive_level_just_inside_passes(tmp_path):
    folder = copy(tmp_path)
    scale_column(folder / "section_10mv_1.dat", 1, 1.009)
    section_post.measure(folder)


def test_drive_level_just_past_fails(tmp_path):
    folder = copy(tmp_path)
    scale_column(folder / "section_10mv_1.dat", 1, 1.011)
    with pytest.raises(SectionError, match="section_10mv_1.dat: v\\(vin\\) holds 10.11 mV rms"):
        section_post.measure(folder)


def test_missing_file_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "section_200mv_1.dat").unlink()
    with pytest.raises(SectionError, match="section_200mv_1.dat: no such file"):
        section_post.measure(folder)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(SectionError, match="no such folder"):
        section_post.measure(tmp_path / "nothing")


def test_garbled_value_fails(tmp_path):
    folder = copy(tmp_path)
    edit_line(folder / "section_200mv_2.dat", 40, lambda line: line.replace("e-", "x-", 1))
    with pytest.raises(SectionError, match="section_200mv_2.dat:40: not a number"):
        section_post.measure(folder)


def test_short_row_fails(tmp_path):
    folder = copy(tmp_path)
    edit_line(folder / "section_thd.dat", 12, lambda line: " ".join(line.split()[:3]))
    with pytest.raises(SectionError, match="section_thd.dat:12: 3 columns"):
        section_post.measure(folder)


def test_wrong_header_fails(tmp_path):
    folder = copy(tmp_path)
    edit_line(folder / "section_10mv_0.dat", 1, lambda line: line.replace("v(vout)", "v(v1)"))
    with pytest.raises(SectionError, match="header"):
        section_post.measure(folder)


def test_tone_that_changes_down_its_column_fails(tmp_path):
    folder = copy(tmp_path)
    edit_line(folder / "section_10mv_2.dat", 30, lambda line: line.replace("9.10000000e+02", "9.20000000e+02"))
    with pytest.raises(SectionError, match="frequency_hz changes"):
        section_post.measure(folder)


def test_levels_at_different_tones_fail(tmp_path):
    folder = copy(tmp_path)
    shutil.copy(folder / "section_200mv_1.dat", folder / "section_200mv_2.dat")
    with pytest.raises(SectionError, match="section_10mv_1.dat is at 605 Hz but section_200mv_1.dat|"
                                           "section_10mv_2.dat is at 910 Hz but section_200mv_2.dat is at 605 Hz"):
        section_post.measure(folder)


def test_short_record_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "section_200mv_0.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(SectionError, match="section_200mv_0.dat: v\\(vin\\): record is"):
        section_post.measure(folder)


def test_script_prints_figures_and_fails_without_its_folder(tmp_path):
    script = ROOT / "benches" / "section_post.py"
    good = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(CASES / "rising")}, capture_output=True,
                          text=True, cwd=ROOT)
    assert good.returncode == 0, good.stderr
    printed = dict(line.split(" = ") for line in good.stdout.splitlines())
    assert float(printed["gain_drop_db"]) == pytest.approx(6.2, abs=0.01)

    bad = subprocess.run([sys.executable, script], env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True,
                         cwd=ROOT)
    assert bad.returncode != 0
    assert not bad.stdout
    assert "section_10mv_0.dat: no such file" in bad.stderr


def test_hand_gain_of_one_record():
    data = np.loadtxt(CASES / "rising" / "section_10mv_2.dat", skiprows=1)
    tone = section_post.read_tone(CASES / "rising" / "section_10mv_2.dat", 10)
    # peak to peak over the last whole periods, by hand
    last = data[-2 * 110:]
    hand = 20 * math.log10(np.ptp(last[:, 2]) / np.ptp(last[:, 1]))
    assert tone.gain_db == pytest.approx(hand, abs=0.01)
    assert tone.gain_db == pytest.approx(7.0, abs=0.001)
