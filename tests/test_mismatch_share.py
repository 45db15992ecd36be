import importlib.util
import math
import re
from multiprocessing.pool import ThreadPool
from pathlib import Path

import pytest

from poisefilter import dcfit
from poisefilter.build import load
from poisefilter.ota import wlr_ota
from poisefilter.views import spice_text

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"

_spec = importlib.util.spec_from_file_location("mismatch_share", ROOT / "benches" / "studies" / "mismatch_share.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

Share = study.Share
CASE_NAMES = [*study.GROUPS, study.ALL]

# hand model of the MP share
KIT_MISMATCH_MV_UM = 10.9
KAPPA = 0.7
THERMAL_MV = 25.9
ARM_SHARE = 0.5


def ota_text():
    return spice_text(wlr_ota(load("wlr_ota")), "params/wlr_ota.toml")


def kit_instances(text):
    """Instance names of the kit device lines, without the X."""
    return [match.group(1) for match in re.finditer(r"^X(\S+) .* sky130_fd_pr__\w+ ", text, re.MULTILINE)]


def real(names):
    return {name for name in names if "dummy" not in name}


# group pattern

@pytest.mark.parametrize("group", list(study.GROUPS))
def test_group_keeps_its_own_devices(group):
    text = ota_text()
    expected = {name for name in real(kit_instances(text)) if name.split("_")[0] in study.GROUPS[group]}
    assert study.kept_instances(text, group) == expected


# neighbours whose names share a prefix, dummies and series stacks
FIXED = "\n".join(f"X{name} a b c d sky130_fd_pr__pfet_01v8_lvt w=1 l=1" for name in (
    "MS_dummy_0", "MS1_0", "MS2_0", "MS_dummy_1", "MS3_dummy_0", "MS3_0", "MS3_dummy_1",
    "MP1_part0_dummy_0", "MP1_0_0", "MP1_0_1", "MP2_0_0", "MP2_0_1", "MP2_part1_dummy_1",
    "MT_dummy_0", "MT_0_0", "MT_0_1", "MGN1_dummy_0", "MG1_0", "MN1_0", "MN1_1", "MN2_0")) + "\n"


@pytest.mark.parametrize("group, expected", [
    ("MS", {"MS1_0", "MS2_0"}),
    ("MS3", {"MS3_0"}),
    ("MP", {"MP1_0_0", "MP1_0_1", "MP2_0_0", "MP2_0_1"}),
    ("MT", {"MT_0_0", "MT_0_1"}),
    ("MG", {"MG1_0"}),
    ("MN", {"MN1_0", "MN1_1", "MN2_0"}),
    ("MR", set()),
])
def test_group_picks_no_neighbour_or_dummy(group, expected):
    assert study.kept_instances(FIXED, group) == expected


def test_every_real_device_is_in_exactly_one_group():
    text = ota_text()
    kept = [name for group in study.GROUPS for name in study.kept_instances(text, group)]
    assert sorted(kept) == sorted(real(kit_instances(text)))


def test_all_keeps_dummies_too():
    text = ota_text()
    names = set(kit_instances(text))
    assert any("dummy" in name for name in names)
    assert study.kept_instances(text, study.ALL) == names


def test_bench_bias_copy_is_group_mr():
    text = study.BENCH.read_text()
    copies = {line.split()[0][1:] for line in text.splitlines() if line.startswith("XMR")}
    assert copies and study.kept_instances(text, "MR") == copies
    assert study.kept_instances(text, "MT") == set()


@pytest.mark.parametrize("group", ["MX", "mp", "ALL", ""])
def test_unknown_group_is_refused(group):
    with pytest.raises(study.StudyError, match="unknown group"):
        study.kept_instances(ota_text(), group)


# scaled netlist

@pytest.mark.parametrize("group", CASE_NAMES)
def test_scaled_marks_exactly_the_dropped_instances(group):
    text = ota_text()
    kept = study.kept_instances(text, group)
    before, after = text.splitlines(), study.scaled(text, group).splitlines()
    assert len(after) == len(before)
    for old, new in zip(before, after):
        names = kit_instances(old + "\n")
        if names and names[0] not in kept:
            assert new == old + " mult=10000"
        else:
            assert new == old


def test_scaled_all_leaves_the_netlist_alone():
    text = ota_text()
    assert study.scaled(text, study.ALL) == text


@pytest.mark.parametrize("group", CASE_NAMES)
def test_bench_scales_the_bias_copy_but_not_the_dut(group):
    text = study.BENCH.read_text()
    before, after = text.splitlines(), study.scaled(text, group).splitlines()
    assert len(after) == len(before)
    copies = 0
    for old, new in zip(before, after):
        if old.startswith("XMR"):
            copies += 1
            assert new == (old if group in ("MR", study.ALL) else old + " mult=10000")
        else:
            assert new == old
    assert copies == sum(line.startswith("XMR") for line in before) >= 1
    assert any(line.startswith("xdut ") for line in after)


@pytest.mark.parametrize("mult", [
    "mult=2",
    "MULT=2",
    "mult = 2",
])
def test_instance_with_a_mult_is_refused(mult):
    line = f"XMP1_0 VDD PM PM VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 {mult}"
    with pytest.raises(study.StudyError, match="MP1_0 already has a mult"):
        study.scaled(line, "MN")


# ranking

@pytest.mark.parametrize("order", [1, -1])
def test_larger_share_comes_first_in_either_order(order):
    small, large = Share("MN", (1.0, 2.0, 3.0)), Share("MP", (0.0, 10.0, 20.0))
    everything = Share(study.ALL, (0.0, 50.0, 100.0))
    ranked = study.ranked([small, large, everything][::order])
    assert [share.group for share in ranked] == ["MP", "MN"]


@pytest.mark.parametrize("order", [1, -1])
def test_tie_keeps_the_given_order(order):
    shares = [Share("MN", (1.0, 2.0, 3.0)), Share("MP", (11.0, 12.0, 13.0))][::order]
    assert study.ranked(shares) == shares


def test_root_sum_square_of_two_shares():
    # sigmas of 3 mV and 4 mV
    shares = [Share("MP", (7.0, 10.0, 13.0)), Share("MN", (-4.0, 0.0, 4.0))]
    assert shares[0].sigma_mv == pytest.approx(3.0)
    assert study.root_sum_square(shares) == pytest.approx(5.0)


# offset of one sample

@pytest.mark.parametrize("name, offset_mv", [
    ("tanh_23mv.dat", 23.0),
    ("crossings_low_near.dat", -20.0),
    ("crossings_high_near.dat", 20.0),
    ("crossing_inside.dat", 95.0),
])
def test_offset_of_a_good_sweep(name, offset_mv):
    assert study.offset_mv(CASES / name) == pytest.approx(offset_mv, abs=0.5)


@pytest.mark.parametrize("name, message", [
    ("empty.dat", r"empty\.dat: empty file"),
    ("garbled.dat", r"garbled\.dat:31: not a number"),
    ("short_row.dat", r"short_row\.dat:31: 8 columns, expected 9"),
    ("old_header.dat", r"old_header\.dat: header is"),
    ("balance_forward.dat", r"balance_forward\.dat: a well junction is forward biased"),
    ("inverted.dat", r"inverted\.dat: I_out has no rising zero crossing in the fit window"),
    ("crossing_past.dat", r"crossing_past\.dat: I_out has no rising zero crossing in the fit window"),
])
def test_bad_sweep_is_refused(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.offset_mv(CASES / name)


def test_missing_sweep_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match=r"dc\.dat: no such file"):
        study.offset_mv(tmp_path / "dc.dat")


# collection

def test_collect_orders_by_group_and_seed():
    results = [("MN", 2, 4.0), ("MP", 1, 1.0), ("MN", 1, 3.0), ("MP", 2, 2.0)]
    shares = study.collect(results, ["MP", "MN"], [1, 2])
    assert shares == [Share("MP", (1.0, 2.0)), Share("MN", (3.0, 4.0))]


def test_collect_refuses_a_missing_seed():
    results = [("MP", 1, 1.0), ("MP", 2, 2.0), ("MP", 3, 3.0), ("MN", 1, 1.0), ("MN", 3, 3.0)]
    with pytest.raises(study.StudyError, match=r"group MN has no offset for seeds \[2\]"):
        study.collect(results, ["MP", "MN"], [1, 2, 3])


# simulation

@pytest.mark.simulation
@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: study 16.3 mV against 35.0 mV by hand for MP (1.41/53.6 um) over seeds 1 to 20, ratio 0.47, "
    "with V_L = 1459 mV from the dc bench. The hand value takes g_m/I_D = kappa/U_T = 27 /V and half the tail "
    "in each arm. MP1 runs at 17.1 /V, and since the bump pair went to full strength it carries 1.02 nA of the "
    "3.04 nA tail at balance (0.34 against 0.5; 1.72 nA, 0.56, at the sizes before trial 755), so the two give "
    "0.43 between them. test_mp_share_matches_a_gate_shift holds the same share to a simulated threshold step"))
def test_mp_share_matches_the_hand_value(tmp_path):
    output = load("wlr_ota")["output_mirror"]
    width_um = output["width_um"] * output["fingers"]
    length_um = output["length_um"] * output.get("stack", 1)
    device_mv = KIT_MISMATCH_MV_UM / math.sqrt(width_um * length_um)
    current = KAPPA * math.sqrt(2) * device_mv / THERMAL_MV
    vl_mv = 1e3 * dcfit.fit_file(bench_sweep(tmp_path / "nominal", ota_text())).vl_v
    hand_mv = ARM_SHARE * current * vl_mv

    seeds = list(range(1, 21))
    with ThreadPool(4) as pool:
        results = pool.map(study.run_sample, [("MP", seed, tmp_path) for seed in seeds])
    (share,) = study.collect(results, ["MP"], seeds)

    assert 1 / 1.4 < share.sigma_mv / hand_mv < 1.4, (
        f"study {share.sigma_mv:.1f} mV, hand {hand_mv:.1f} mV at V_L = {vl_mv:.0f} mV, "
        f"ratio {share.sigma_mv / hand_mv:.2f}")


def bench_sweep(folder, ota):
    """The dc bench's sweep of one OTA netlist at tt, 27 C, without mismatch."""
    (Path(folder) / "ota.spice").parent.mkdir(parents=True, exist_ok=True)
    (Path(folder) / "ota.spice").write_text(ota)
    bench = study.BENCH.read_text().splitlines()
    deck = "\n".join([bench[0], study.spice.header(study.PROCESS, study.TEMP_C).rstrip(),
                      f".param vdd={study.VDD_V:g}", ".include ota.spice", *bench[1:]]) + "\n"
    (path,) = study.spice.run(folder, deck, ["dc.dat"])
    return path


def shifted_offset_mv(folder, shift_mv):
    """Offset of the nominal OTA, no mismatch, with MP2's gate moved by shift_mv from PM."""
    lines = []
    for line in ota_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XMP2_"):
            words[2] = "pm_shifted"
            line = " ".join(words)
        if line.startswith(".ends"):
            lines.append(f"VSHIFT pm_shifted PM {shift_mv / 1000:g}")
        lines.append(line)
    return study.offset_mv(bench_sweep(folder, "\n".join(lines) + "\n"))


@pytest.mark.simulation
def test_mp_share_matches_a_gate_shift(tmp_path):
    """The MP share against the kit coefficient times the offset that a known threshold step gives."""
    output = load("wlr_ota")["output_mirror"]
    width_um = output["width_um"] * output["fingers"]
    length_um = output["length_um"] * output.get("stack", 1)
    device_mv = KIT_MISMATCH_MV_UM / math.sqrt(width_um * length_um)

    step_mv = 2.0
    slope = (shifted_offset_mv(tmp_path / "up", step_mv) - shifted_offset_mv(tmp_path / "down", -step_mv)) / (
        2 * step_mv)
    expected_mv = abs(slope) * math.sqrt(2) * device_mv

    seeds = list(range(1, 21))
    with ThreadPool(4) as pool:
        results = pool.map(study.run_sample, [("MP", seed, tmp_path / "study") for seed in seeds])
    (share,) = study.collect(results, ["MP"], seeds)

    assert 1 / 1.4 < share.sigma_mv / expected_mv < 1.4, (
        f"study {share.sigma_mv:.1f} mV, from the gate shift {expected_mv:.1f} mV "
        f"(slope {slope:.2f} mV/mV, device sigma {device_mv:.2f} mV)")
