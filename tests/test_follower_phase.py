import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from poisefilter import spice
from poisefilter.build import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "phase"

_spec = importlib.util.spec_from_file_location("follower_phase", ROOT / "benches" / "studies" / "follower_phase.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

StudyError = study.StudyError

SIZES = {
    "well_input": {"width_um": 6.0, "length_um": 3.0, "fingers": 1},
    "bump_diode": {"width_um": 0.42, "length_um": 16.0, "fingers": 1},
    "output_mirror": {"width_um": 1.41, "length_um": 13.4, "fingers": 1, "stack": 4, "rows": 2},
    "operating_point": {"vcm_v": 0.7},
}


def measure(name):
    return study.corner(*study.read_response(CASES / name))


# corner and phase

def test_one_pole_has_no_excess_phase():
    f3db, phase, peaking = measure("one_pole_500hz.dat")
    assert f3db == pytest.approx(500, rel=0.005)
    assert study.excess_phase(phase) == pytest.approx(0, abs=0.1)
    assert peaking == pytest.approx(0, abs=1e-6)


def test_two_poles_match_the_exact_corner():
    def transfer(frequency):
        return 1 / ((1 + 1j * frequency / 500) * (1 + 1j * frequency / 5000))

    exact_f = brentq(lambda frequency: abs(transfer(frequency)) - 1 / math.sqrt(2), 1, 1e6, xtol=1e-9)
    exact_phase = math.degrees(np.angle(transfer(exact_f)))

    f3db, phase, _ = measure("two_poles_500hz_5khz.dat")
    assert f3db == pytest.approx(exact_f, rel=0.005)
    assert phase == pytest.approx(exact_phase, abs=0.2)
    assert 5 < study.excess_phase(phase) < 6


def test_peaking_matches_the_true_maximum():
    quality = 2
    exact_db = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2)))
    _, _, peaking = measure("peaking_q2_1khz.dat")
    assert peaking == pytest.approx(exact_db, abs=0.05)


def test_gain_falling_short_of_3_db_fails():
    with pytest.raises(StudyError, match="never falls 3 dB"):
        measure("falls_2p9db.dat")


def test_gain_falling_just_past_3_db_gives_a_corner():
    # the shelf falls 3.1 dB over the last decade
    expected = 10 ** (5 + 20 * math.log10(math.sqrt(2)) / 3.1)
    f3db, _, _ = measure("falls_3p1db.dat")
    assert f3db == pytest.approx(expected, rel=0.005)


def test_gain_down_at_the_first_point_fails():
    with pytest.raises(StudyError, match="past the pass band"):
        measure("down_at_first_point.dat")


@pytest.mark.parametrize("order", [(1.5, 1.2), (1.2, 1.5)])
def test_peaking_and_corner_take_the_right_bump(order):
    frequency = 10 ** (np.arange(1201) / 200)
    magnitude = np.ones(len(frequency))
    magnitude[300:310], magnitude[600:610] = order
    magnitude[400:410], magnitude[800:810] = 0.5, 0.6
    f3db, _, peaking = study.corner(frequency, magnitude, np.zeros(len(frequency)))
    assert peaking == pytest.approx(20 * math.log10(1.5))
    assert frequency[399] < f3db < frequency[400]

    magnitude[400:410], magnitude[800:810] = 0.6, 0.5
    f3db, _, _ = study.corner(frequency, magnitude, np.zeros(len(frequency)))
    assert frequency[399] < f3db < frequency[400]


# broken files

@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty file"),
    ("garbled.dat", ":31: not a number"),
    ("short_row.dat", ":31: 2 columns, expected 3"),
    ("falling_frequency.dat", "not positive and rising"),
    ("zero_magnitude.dat", "magnitude is not positive"),
    ("wrong_header.dat", "header is 'frequency ph mag'"),
])
def test_broken_file_fails(name, message):
    with pytest.raises(StudyError, match=message):
        study.read_response(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        study.read_response(tmp_path / "ac.dat")


def test_excess_phase_sign():
    assert study.excess_phase(-45) == 0
    assert study.excess_phase(-50) == 5


# section scaling

def test_scale_keeps_the_aspect_ratio():
    scaled = study.scaled_sizes(SIZES, {"well_input": 2})["well_input"]
    before = SIZES["well_input"]
    assert scaled["width_um"] == pytest.approx(2 * before["width_um"])
    assert scaled["length_um"] == pytest.approx(2 * before["length_um"])
    assert scaled["stack"] == 1
    area = scaled["width_um"] * scaled["length_um"] * scaled["stack"]
    assert area == pytest.approx(4 * before["width_um"] * before["length_um"])
    assert scaled["width_um"] / scaled["length_um"] == pytest.approx(before["width_um"] / before["length_um"])


def test_long_gate_is_split_into_a_stack():
    scaled = study.scaled_sizes(SIZES, {"bump_diode": 2})["bump_diode"]
    assert (scaled["width_um"], scaled["length_um"], scaled["stack"]) == (0.84, 16.0, 2)


@pytest.mark.parametrize("factor, stack", [(2.0, 1), (2.01, 2)])
def test_stack_starts_just_past_20_um(factor, stack):
    sizes = {"well_input": {"width_um": 1.0, "length_um": 10.0}}
    assert study.scaled_sizes(sizes, {"well_input": factor})["well_input"]["stack"] == stack


def test_stack_rounds_up_to_whole_rows():
    # 4 x 13.4 um x 1.5 is 80.4 um, five segments, so six over two rows
    scaled = study.scaled_sizes(SIZES, {"output_mirror": 1.5})["output_mirror"]
    assert scaled["stack"] == 6
    assert scaled["length_um"] == pytest.approx(13.4)
    assert scaled["rows"] == 2


@pytest.mark.parametrize("scales, message", [
    ({"nokit": 2}, "no device section 'nokit'"),
    ({"operating_point": 2}, "no device section 'operating_point'"),
    ({"well_input": 0}, "must be a positive number"),
    ({"well_input": -1}, "must be a positive number"),
    ({"well_input": math.nan}, "must be a positive number"),
])
def test_bad_scale_fails(scales, message):
    with pytest.raises(StudyError, match=message):
        study.scaled_sizes(SIZES, scales)


def test_infinite_scale_fails():
    with pytest.raises(StudyError):
        study.scaled_sizes(SIZES, study.parse_scales(["well_input=inf"]))


def test_scaling_leaves_the_input_alone():
    before = {name: dict(values) for name, values in SIZES.items()}
    study.scaled_sizes(SIZES, {"well_input": 2, "bump_diode": 3, "output_mirror": 1.5})
    assert SIZES == before


def test_parse_scales():
    assert study.parse_scales(["well_input=2", "bump_diode=1.5"]) == {"well_input": 2.0, "bump_diode": 1.5}
    for item in ("well_input", "well_input=x"):
        with pytest.raises(StudyError, match="SECTION=FACTOR"):
            study.parse_scales([item])


# measurement against ngspice

@pytest.mark.simulation
def test_rc_low_pass_through_the_study_deck(tmp_path):
    resistance, capacitance = 1e9, 1e-12
    text = study.deck(load("wlr_ota"))
    control = text[text.index(".control"):]
    deck = "\n".join([
        "* RC low-pass, 1 G and 1 pF",
        spice.header(study.PROCESS, study.TEMP_C).rstrip(),
        "VIN in 0 dc 0 ac 1",
        f"R1 in out {resistance:g}",
        f"C1 out 0 {capacitance:g}",
        control])

    (path,) = spice.run(tmp_path / "rc", deck, ["ac.dat"])
    f3db, phase, peaking = study.corner(*study.read_response(path))
    assert f3db == pytest.approx(1 / (2 * math.pi * resistance * capacitance), rel=0.005)
    assert study.excess_phase(phase) == pytest.approx(0, abs=0.2)
    assert peaking == pytest.approx(0, abs=1e-3)
