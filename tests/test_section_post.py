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

# VOUT's crests at 200 mV rms fall a quarter of a step off the samples, 30 uV short of the sine's
VOUT_AMPLITUDE_V = 0.2 * math.sqrt(2) * 10 ** (0.8 / 20)
EXPECTED = {"peak_10mv_db": 7.0, "peak_200mv_db": 0.8, "gain_drop_db": 6.2, "thd_pct": 2.0,
            "v1_min_v": 0.66 - 0.3, "v1_max_v": 0.74 + 0.3,
            "vout_min_v": 0.7 - VOUT_AMPLITUDE_V, "vout_max_v": 0.7 + VOUT_AMPLITUDE_V}
TOLERANCES = {"v1_min_v": 1e-6, "v1_max_v": 1e-6, "vout_min_v": 1e-4, "vout_max_v": 1e-4}
SWING = section_post.Swing(0.5, 0.9)


def copy(tmp_path, case="rising"):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


def edit_value(path, number, column, value):
    edit_line(path, number, lambda line: " ".join(value if k == column else word
                                                  for k, word in enumerate(line.split())))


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
        assert figures[name] == pytest.approx(value, abs=TOLERANCES.get(name, 0.01)), name


def test_peak_takes_the_largest_of_unequal_gains():
    tones = [section_post.Tone(Path(f"t{index}"), 300.0 * (index + 1), gain, 0.0, SWING, SWING)
             for index, gain in enumerate((1.5, -2.0, 0.5))]
    assert section_post.peak_db(tones) == 1.5
    assert section_post.peak_db(tones[::-1]) == 1.5


def test_no_tones_fail():
    with pytest.raises(SectionError, match="no tones"):
        section_post.peak_db([])


# V1 and VOUT swings at 200 mV rms

@pytest.mark.parametrize("case, least, greatest", [("rising", 0, 2), ("falling", 2, 0)])
def test_cases_put_v1_extremes_in_different_files(case, least, greatest):
    tones = [section_post.read_tone(CASES / case / f"section_200mv_{index}.dat", 200) for index in range(3)]
    assert min(range(3), key=lambda index: tones[index].v1.least_v) == least
    assert max(range(3), key=lambda index: tones[index].v1.greatest_v) == greatest
    # and no one file holds both
    assert tones[least].v1.greatest_v < EXPECTED["v1_max_v"] - 0.05
    assert tones[greatest].v1.least_v > EXPECTED["v1_min_v"] + 0.05


def test_widest_takes_the_least_and_the_greatest_of_unequal_swings():
    swings = [section_post.Swing(0.42, 0.95), section_post.Swing(0.36, 1.00), section_post.Swing(0.40, 1.04)]
    for order in (swings, swings[::-1]):
        assert section_post.widest(order) == section_post.Swing(0.36, 1.04)


def test_no_swings_fail():
    with pytest.raises(SectionError, match="no swings"):
        section_post.widest([])


# A record holds samples 0 to 222 at 110 a period, so the last two periods start on sample 2 (line 4), whose
# printed time may read a hair early, and sample 1 (line 3) lies a step before them.
@pytest.mark.parametrize("name, column, value", [("v1_max_v", 3, 1.3), ("v1_min_v", 3, 0.1),
                                                 ("vout_max_v", 2, 1.4), ("vout_min_v", 2, 0.05)])
@pytest.mark.parametrize("file", ["section_200mv_0.dat", "section_200mv_1.dat", "section_200mv_2.dat"])
def test_swing_window_starts_two_periods_before_the_end(tmp_path, name, column, value, file):
    folder = copy(tmp_path)
    path = folder / file
    edit_value(path, 3, column, f"{value:.8e}")
    assert section_post.measure(folder)[name] == pytest.approx(EXPECTED[name], abs=TOLERANCES[name])
    edit_value(path, 4, column, f"{value:.8e}")
    assert section_post.measure(folder)[name] == pytest.approx(value, abs=1e-9)


def test_other_levels_do_not_count_in_the_swings(tmp_path):
    folder = copy(tmp_path)
    scale_column(folder / "section_10mv_2.dat", 3, 30)
    scale_column(folder / "section_thd.dat", 3, 4)
    figures = section_post.measure(folder)
    assert figures["v1_min_v"] == pytest.approx(EXPECTED["v1_min_v"], abs=1e-6)
    assert figures["v1_max_v"] == pytest.approx(EXPECTED["v1_max_v"], abs=1e-6)


def test_garbled_v1_value_fails(tmp_path):
    folder = copy(tmp_path)
    edit_value(folder / "section_200mv_0.dat", 60, 3, "7.0o000000e-01")
    with pytest.raises(SectionError, match="section_200mv_0.dat:60: not a number"):
        section_post.measure(folder)


def test_missing_v1_column_fails(tmp_path):
    folder = copy(tmp_path)
    path = folder / "section_200mv_2.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(word for k, word in enumerate(line.split()) if k != 3) for line in lines) + "\n")
    with pytest.raises(SectionError, match="section_200mv_2.dat: header is 'time v\\(vin\\) v\\(vout\\) frequency_hz'"):
        section_post.measure(folder)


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
    assert float(printed["v1_min_v"]) == pytest.approx(0.36, abs=1e-6)
    assert float(printed["vout_max_v"]) == pytest.approx(EXPECTED["vout_max_v"], abs=1e-3)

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


def test_hand_swing_of_one_record():
    data = np.loadtxt(CASES / "rising" / "section_200mv_0.dat", skiprows=1)
    tone = section_post.read_tone(CASES / "rising" / "section_200mv_0.dat", 200)
    # the last two whole periods, by hand
    last = data[-2 * 110 - 1:]
    assert tone.v1 == section_post.Swing(last[:, 3].min(), last[:, 3].max())
    assert tone.v1.least_v == pytest.approx(0.36, abs=1e-9)
    assert tone.v1.greatest_v == pytest.approx(0.96, abs=1e-9)
    assert tone.vout.greatest_v == pytest.approx(0.7 + 0.2 * math.sqrt(2), abs=1e-4)
