import importlib.util
import math
import shutil
from pathlib import Path

import pytest

from poisefilter import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise"

_spec = importlib.util.spec_from_file_location("noise_split", ROOT / "benches" / "studies" / "noise_split.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

StudyError = study.StudyError
Group = study.Group

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# what make_cases.py wrote into split.txt and figures.txt
CASE_N_EFF = 0.799309
CASE_SCALE = 1.0038e-12 / (CHARGE * 0.8673)


def split_case(name):
    return study.split(study.read_values(CASES / name), name)


def by_name(groups):
    return {group.name: group for group in groups}


# grouping

@pytest.mark.parametrize("instance, group", [
    ("mn1_0", "MN1"),
    ("MN1_2", "MN1"),
    ("mp1_0_0", "MP1"),
    ("mp1_0_3", "MP1"),
    ("mn10_0", "MN10"),
    ("mt_0_1", "MT"),
    ("ms3_0", "MS3"),
    ("mp1_part0_dummy_0", "dummies"),
    ("mgn2_dummy_1", "dummies"),
    ("mvss_dummy", "dummies"),
])
def test_group_of_an_instance(instance, group):
    assert study.group_of(instance) == group


def test_bench_device_is_its_own_group():
    assert study.group_of("mr_0_0", in_dut=False) == "MR (bench)"


@pytest.mark.parametrize("instance", ["mn1", "mn1_0_0_0", "mn1_dummyx", "mn1_a", "1mn_0", "mn1__0", ""])
def test_name_that_does_not_fit_is_refused(instance):
    with pytest.raises(StudyError, match="neither a dummy nor"):
        study.group_of(instance)


def test_split_joins_fingers_and_stacks():
    groups = by_name(split_case("split.txt"))
    assert list(groups) == ["MN1", "MG1", "MP1", "MN10", "MR (bench)", "dummies"]
    assert groups["MN1"].noise_mv == pytest.approx(math.sqrt(3) * 0.160, rel=1e-6)
    assert groups["MP1"].noise_mv == pytest.approx(2 * 0.060, rel=1e-6)
    assert groups["MN10"].noise_mv == pytest.approx(0.050, rel=1e-6)
    assert groups["MR (bench)"].noise_mv == pytest.approx(0.007, rel=1e-6)
    assert groups["dummies"].noise_mv == pytest.approx(1e-3 * math.sqrt(0.03 ** 2 + 0.02 ** 2 + 0.001 ** 2), rel=1e-5)


def test_flicker_fraction_is_a_ratio_of_squares():
    groups = by_name(split_case("split.txt"))
    assert groups["MN1"].flicker == pytest.approx((15 / 160) ** 2, rel=1e-5)
    assert groups["MP1"].flicker == pytest.approx((9 / 60) ** 2, rel=1e-5)
    assert groups["dummies"].flicker == 0


# squares against onoise_total

@pytest.mark.parametrize("name", ["squares_short_0p4.txt", "squares_over_0p4.txt"])
def test_squares_inside_the_tolerance_pass(name):
    assert by_name(split_case(name))["MN1"].noise_mv == pytest.approx(math.sqrt(3) * 0.160, rel=1e-6)


@pytest.mark.parametrize("name, percent", [("squares_short_0p6.txt", "99.40"), ("squares_over_0p6.txt", "100.60")])
def test_squares_past_the_tolerance_fail(name, percent):
    with pytest.raises(StudyError, match=rf"squares add up to {percent} % of onoise_total squared"):
        split_case(name)


# shares against n_eff

def test_shares_add_up_to_n_eff():
    groups = split_case("split.txt")
    parts = study.shares(groups, study.read_figures(CASES / "figures.txt"))
    assert sum(parts.values()) == pytest.approx(CASE_N_EFF, rel=1e-5)
    assert parts["MN1"] == pytest.approx(3 * 160e-6 ** 2 * CASE_SCALE, rel=1e-5)


@pytest.mark.parametrize("name", ["n_eff_low_0p4.txt", "n_eff_high_0p4.txt"])
def test_n_eff_inside_the_tolerance_passes(name):
    parts = study.shares(split_case("split.txt"), study.read_figures(CASES / name))
    assert sum(parts.values()) == pytest.approx(CASE_N_EFF, rel=1e-5)


@pytest.mark.parametrize("name", ["n_eff_low_0p6.txt", "n_eff_high_0p6.txt"])
def test_n_eff_past_the_tolerance_fails(name):
    with pytest.raises(StudyError, match=r"shares add up to 0\.7993, but the bench printed n_eff"):
        study.shares(split_case("split.txt"), study.read_figures(CASES / name))


# ranking

@pytest.mark.parametrize("order", [1, -1])
def test_larger_noise_comes_first_in_either_order(order):
    small, large = Group("MP1", 1e-8, 0.0), Group("MN1", 4e-8, 0.0)
    assert [group.name for group in study.ranked([small, large][::order])] == ["MN1", "MP1"]


@pytest.mark.parametrize("order", [1, -1])
def test_tie_keeps_the_given_order(order):
    groups = [Group("MN1", 1e-8, 0.0), Group("MN2", 1e-8, 0.0)][::order]
    assert study.ranked(groups) == groups


# broken summaries

@pytest.mark.parametrize("name, message", [
    ("empty.txt", r"empty\.txt: empty file"),
    ("garbled.txt", r"garbled\.txt:105: not a number"),
    ("no_value.txt", r"no_value\.txt:105: not a line of the form"),
    ("not_finite.txt", r"not_finite\.txt:105: value that is not finite"),
    ("twice.txt", r"twice\.txt:\d+: \S+ is given twice"),
])
def test_unreadable_summary_is_refused(name, message):
    with pytest.raises(StudyError, match=message):
        study.read_values(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("no_onoise_total.txt", "no onoise_total"),
    ("totals_only.txt", "no per-device entries"),
    ("no_flicker.txt", "device mn1_1 has no 1overf"),
    ("no_device_total.txt", "device mp1_0_2 has no total"),
    ("no_suffix.txt", "'mn1' is neither a dummy nor"),
    ("three_suffixes.txt", "'mn1_0_0_0' is neither a dummy nor"),
    ("dummy_lookalike.txt", "'mn1_dummyx' is neither a dummy nor"),
    ("nested.txt", r"m\.xdut\.xsub\.xmn1_0\.\S+ is not a transistor"),
    ("resistor.txt", "onoise_total_rload is not a transistor"),
])
def test_summary_that_cannot_be_split_is_refused(name, message):
    with pytest.raises(StudyError, match=message):
        split_case(name)


def test_missing_summary_is_refused(tmp_path):
    with pytest.raises(StudyError, match=r"noise_all\.txt: no such file"):
        study.read_values(tmp_path / "noise_all.txt")


# printed figures

def test_figures_are_read():
    assert study.read_figures(CASES / "figures.txt") == {
        "c_pf": 1.0038, "vl_v": 0.8673, "vn_rms_mv": 0.332639, "n_eff": CASE_N_EFF}


@pytest.mark.parametrize("name, message", [
    ("figures_no_vl.txt", r"no vl_v printed$"),
    ("figures_no_corner.txt", r"no c_pf, vl_v, vn_rms_mv, n_eff printed \(fi: no 1 kHz corner"),
    ("figures_garbled.txt", r"figures_garbled\.txt:5: not a number"),
    ("figures_zero_c.txt", r"figures_zero_c\.txt:5: c_pf must be a positive number"),
    ("figures_twice.txt", r"figures_twice\.txt:9: n_eff is printed twice"),
])
def test_bad_figures_are_refused(name, message):
    with pytest.raises(StudyError, match=message):
        study.read_figures(CASES / name)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(StudyError, match=r"deck\.log: no such file"):
        study.read_figures(tmp_path / "deck.log")


# corners

@pytest.mark.parametrize("name, expected", [("tt", ("tt", 27)), ("ss_cold", ("ss", -20)), ("ff_hot", ("ff", 85))])
def test_corner_by_name(name, expected):
    assert study.corner(name) == expected


@pytest.mark.parametrize("name", ["tt_warm", "TT", "sf", "nokit", ""])
def test_unknown_corner_is_refused(name):
    with pytest.raises(StudyError, match="unknown corner"):
        study.corner(name)


def test_unknown_corner_fails_the_command(capsys, tmp_path):
    assert study.main(["--corner", "tt_warm", "--out", str(tmp_path)]) == 1
    assert "unknown corner 'tt_warm'" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# fi deck

def test_fi_deck_prints_the_summary_and_runs_no_transient():
    deck = study.fi_deck("tt", 27)
    lines = [line.strip() for line in deck.splitlines()]
    noise = lines.index("noise v(out) vin dec 20 1 1meg 1")
    assert lines[noise + 1] == "print all > noise_all.txt"
    assert not any(line.startswith(("tran ", "wrdata ")) for line in lines)
    assert "{vdd}" not in deck and "VDD VDD 0 1.5" in lines
    assert ".subckt follower_integrator VDD VSS IN OUT VT" in lines


# single device readout

def test_white_noise_leaves_out_the_flicker_part():
    total, flicker = study.current_noise(study.read_values(CASES / "spectrum_nfet.txt"))
    white_square = total ** 2 - flicker ** 2
    assert white_square / (2 * CHARGE * 1e-9) == pytest.approx(2.0, rel=1e-5)
    assert flicker ** 2 / total ** 2 == pytest.approx(0.01 / 1.01, rel=1e-4)


def test_read_device_gives_the_shot_ratio(tmp_path):
    shutil.copy(CASES / "spectrum_nfet.txt", tmp_path / "spectrum.txt")
    shutil.copy(CASES / "device_1na.txt", tmp_path / "deck.log")
    result = study.read_device(tmp_path, 1e-9)
    assert result["drain_current"] == 1.0001e-9
    assert result["gate_source_v"] == 0.194612
    assert result["shot_ratio"] == pytest.approx(2.0 / 1.0001, rel=1e-5)


def test_resistor_names_are_read():
    total, flicker = study.current_noise(study.read_values(CASES / "spectrum_resistor.txt"))
    assert flicker == 0
    assert total ** 2 == pytest.approx(4 * BOLTZMANN * 300.15 / 700e6, rel=1e-5)


@pytest.mark.parametrize("name, message", [
    ("spectrum_no_flicker.txt", "no 1overf entry"),
    ("spectrum_10khz.txt", "noise at 10000 Hz, expected 100000 Hz"),
    ("spectrum_flicker_above.txt", "is not above its 1overf part"),
])
def test_bad_spectrum_is_refused(name, message):
    with pytest.raises(StudyError, match=message):
        study.current_noise(study.read_values(CASES / name), name)


def test_missing_spectrum_is_refused(tmp_path):
    shutil.copy(CASES / "device_1na.txt", tmp_path / "deck.log")
    with pytest.raises(StudyError, match=r"spectrum\.txt: no such file"):
        study.read_device(tmp_path, 1e-9)


@pytest.mark.parametrize("measured", [0.981e-9, 1.019e-9])
def test_current_inside_2_percent_passes(measured):
    study.check_current(measured, 1e-9)


@pytest.mark.parametrize("measured", [0.979e-9, 1.021e-9])
def test_current_past_2_percent_fails(measured):
    with pytest.raises(StudyError, match="not within 2 % of 1e-09 A"):
        study.check_current(measured, 1e-9)


# simulation

@pytest.fixture(scope="module")
def tt_split(tmp_path_factory):
    return study.run_split("tt", tmp_path_factory.mktemp("split"))


@pytest.mark.simulation
def test_split_reproduces_the_bench_n_eff(tt_split, tmp_path):
    """The shares against n_eff of the unchanged bench, transient and all, as sign-off assembles it."""
    title, *body = study.BENCH.read_text().replace("{vdd}", "1.5").splitlines()
    deck = "\n".join([title, spice.header("tt", 27), *(cell.read_text() for cell in study.CELLS), *body])
    spice.run(tmp_path, deck, ["fi_tran.dat"])
    bench = study.read_figures(tmp_path / "deck.log")

    figures, groups, parts = tt_split
    assert sum(parts.values()) == pytest.approx(bench["n_eff"], rel=0.005)
    assert figures["n_eff"] == pytest.approx(bench["n_eff"], rel=0.005)


@pytest.mark.simulation
def test_mirrors_carry_most_of_n(tt_split):
    _, groups, parts = tt_split
    mirrors = {"MN1", "MN2", "MG1", "MG2"}
    assert {group.name for group in groups[:4]} == mirrors
    assert sum(parts[name] for name in mirrors) > 0.5 * sum(parts.values())


@pytest.mark.simulation
def test_nfet_channel_noise_is_between_one_and_three_shot(tmp_path):
    result = study.run_device("nfet", 10.5, 3.95, 1e-9, "tt", tmp_path)
    assert result["drain_current"] == pytest.approx(1e-9, rel=0.02)
    assert 1 < result["shot_ratio"] < 3, result


@pytest.mark.simulation
def test_device_deck_reads_4kt_over_r_of_a_resistor(tmp_path):
    """The device deck with the transistor swapped for 700 Mohm, which draws 1 nA at 0.7 V whatever the gate."""
    resistance = 700e6
    deck = study.device_deck("nfet", 10.5, 3.95, 1e-9, "tt", 27)
    element = study.device_element("nfet", 10.5, 3.95)
    assert deck.count(element) == 1
    spice.run(tmp_path, deck.replace(element, f"R1 D S {resistance:g}"), [study.SPECTRUM])
    result = study.read_device(tmp_path, 1e-9)
    assert result["white"] ** 2 == pytest.approx(4 * BOLTZMANN * (27 + KELVIN) / resistance, rel=0.01)
