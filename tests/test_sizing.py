import csv
import math
import random
import sys
import threading
import time
from pathlib import Path

import optuna
import pytest

from poisefilter import sizing
from poisefilter.sizing import Constraint, Record, TrialFailed

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "studies"))

import sizing as study  # noqa: E402

CORNERS, ROWS = sizing.limits()


def row(name, value, corner="tt"):
    return sizing.row_constraint(ROWS[name], value, corner)


def record_of(number, constraints, stopped_at=None):
    record = Record(number, {})
    for constraint in constraints:
        if not sizing.stage(record, constraint.key, [constraint]):
            break
    assert record.stopped_at == stopped_at
    return record


# every row needs 10 % of margin: a figure just inside passes, one just past fails

ROW_EDGES = {
    "supply_current": (22.49, 22.51),
    "stability": (4.49, 4.51),
    "tuning_low": (89.9, 90.1),
    "tuning_high": (11001.0, 10999.0),
    "compression": (6.61, 6.59),
    "thd": (0.899, 0.901),
    "noise": (0.899, 0.901),
    "linear_range": (0.441, 0.439),
}


@pytest.mark.parametrize("name", sorted(ROW_EDGES))
def test_row_margin_edges(name):
    inside, past = ROW_EDGES[name]
    assert row(name, inside).met
    assert not row(name, past).met
    assert record_of(1, [row(name, inside)]).feasible
    assert not record_of(2, [row(name, past)], stopped_at=f"tt.{name}").feasible


OTHER_EDGES = [
    ("widening", sizing.WIDENING_MIN, "min", 1.351, 1.349),
    ("fit_rms", sizing.FIT_RMS_MAX, "max", 0.0399, 0.0401),
    ("ota_area_um2", sizing.OTA_AREA_MAX_UM2, "max", 7499.0, 7501.0),
    ("section_area_um2", sizing.SECTION_AREA_MAX_UM2, "max", 19999.0, 20001.0),
    ("v1_min_v", sizing.SWING_LOW_V, "min", 0.101, 0.099),
    ("vout_max_v", 1.5 - sizing.SWING_HEADROOM_V, "max", 1.379, 1.381),
]


@pytest.mark.parametrize("name, limit, sense, inside, past", OTHER_EDGES)
def test_constraint_edges(name, limit, sense, inside, past):
    assert Constraint(name, "tt", inside, limit, sense).met
    assert not Constraint(name, "tt", past, limit, sense).met


def test_limits_match_the_specification():
    assert ROWS["supply_current"]["max"] == 25
    assert ROWS["compression"]["min"] == 6
    assert CORNERS["ss_hot"]["cap"] == "high"


def test_missing_figure_misses_by_the_whole_limit():
    constraint = sizing.row_constraint(ROWS["stability"], math.nan, "tt", "section: no figure")
    assert constraint.margin == -1.0
    assert not constraint.met


# a trial stops after its first stage with a miss

def test_trial_stops_at_its_first_missed_stage():
    record = Record(3, {})
    assert sizing.stage(record, "widening", [Constraint("widening", "tt", 1.4, 1.35, "min")])
    assert not sizing.stage(record, "fi tt", [row("thd", 1.2), row("noise", 0.5)])
    assert record.stopped_at == "fi tt"
    assert record.stages == 1
    slack = row("thd", 1.2).slack
    assert record.score == pytest.approx(1 + slack / (1 + abs(slack)))
    assert record.total_miss == pytest.approx(0.3)


def test_score_counts_stages_before_slack():
    near_miss = record_of(1, [Constraint("ota_area_um2", "layout", 7501.0, 7500.0, "max")],
                          stopped_at="layout.ota_area_um2")
    further = record_of(2, [Constraint("ota_area_um2", "layout", 7000.0, 7500.0, "max"), row("thd", 5.0)],
                        stopped_at="tt.thd")
    feasible = record_of(3, [Constraint("ota_area_um2", "layout", 7000.0, 7500.0, "max"), row("thd", 0.85)])
    assert near_miss.score < further.score < feasible.score
    assert feasible.score == pytest.approx(2 + 0.15)


def test_score_orders_misses_beyond_the_whole_limit():
    # compression and supply misses both past a slack of -1 at the first section stage
    smaller = record_of(1, [row("compression", 0.5), row("supply_current", 40.0)], stopped_at="tt.compression")
    larger = record_of(2, [row("compression", 0.1), row("supply_current", 40.0)], stopped_at="tt.compression")
    assert min(c.slack for c in smaller.constraints) < -1
    assert larger.score < smaller.score < 0


# the pick

def test_best_feasible_takes_the_larger_least_margin_in_both_orders():
    low = record_of(1, [row("thd", 0.8), row("noise", 0.5)])
    high = record_of(2, [row("thd", 0.7), row("noise", 0.6)])
    assert low.least_row_margin == pytest.approx(0.2)
    assert high.least_row_margin == pytest.approx(0.3)
    assert sizing.best_feasible([low, high]) is high
    assert sizing.best_feasible([high, low]) is high


def test_infeasible_and_failed_trials_are_never_picked():
    missed = record_of(1, [row("thd", 1.5)], stopped_at="tt.thd")
    failed = Record(2, {}, failed="section at tt: no q_ss printed")
    assert sizing.best_feasible([missed, failed]) is None
    assert failed.score is None


def test_least_miss_takes_the_furthest_then_the_smallest_miss():
    early = record_of(1, [row("thd", 0.95)], stopped_at="tt.thd")
    late_big = record_of(2, [row("noise", 0.5), row("thd", 2.0)], stopped_at="tt.thd")
    late_small = record_of(3, [row("noise", 0.5), row("thd", 1.1)], stopped_at="tt.thd")
    assert sizing.least_miss([early, late_big, late_small]) is late_small
    assert sizing.least_miss([late_small, late_big, early]) is late_small


# broken bench output fails the trial with its reason

def fake_runner(tmp_path, log, files=()):
    runner = sizing.Runner(tmp_path, CORNERS, 0.7, 0.03)
    folder = tmp_path / "run"
    folder.mkdir()
    for name, text in files:
        (folder / name).write_text(text)
    runner.deck = lambda *args, **values: ""
    runner.run = lambda name, deck: (folder, log)
    return runner


def test_garbled_figure_fails():
    with pytest.raises(TrialFailed, match="not a number"):
        sizing.printed("q_ss = 1.2.3\n")


def test_section_without_figures_or_reason_fails(tmp_path):
    runner = fake_runner(tmp_path, "Doing analysis at TEMP = 27\n")
    with pytest.raises(TrialFailed, match="no figure and nothing said"):
        runner.section("cell.spice", "tt")


def test_unstable_section_is_a_miss_with_its_reason(tmp_path):
    runner = fake_runner(tmp_path, "section: the phase leads by 118 degrees below 1 kHz\nsection: no figure\n")
    with pytest.raises(sizing.NoFigure, match="phase leads"):
        runner.section("cell.spice", "tt")


def test_section_missing_a_tone_file_fails(tmp_path):
    runner = fake_runner(tmp_path, "q_ss = 1.2\nidd_na = 20\n")
    with pytest.raises(TrialFailed, match="section at tt"):
        runner.section("cell.spice", "tt")


def test_garbled_dc_sweep_fails(tmp_path):
    runner = fake_runner(tmp_path, "", [("dc.dat", "v(inp) v(inn)\n0.1 zero\n")])
    with pytest.raises(TrialFailed, match="dc at tt"):
        runner.dc("cell.spice", "tt")


def test_missing_fi_transient_fails(tmp_path):
    runner = fake_runner(tmp_path, "vn_rms_mv = 0.5\n")
    with pytest.raises(TrialFailed, match="fi at tt"):
        runner.fi("cell.spice", "tt")


def test_missing_printed_figure_fails():
    with pytest.raises(TrialFailed, match="no v1_min_v printed"):
        sizing.need({"q_ss": 1.0}, ("q_ss", "v1_min_v"), "section at tt")


def test_refused_build_is_a_failed_trial(tmp_path, monkeypatch):
    def refuse(*args):
        raise sizing.RoutingError("wlr_ota channel 4: cyclic stub order among ['G1', 'VSS']")
    monkeypatch.setattr(sizing, "wlr_ota", refuse)
    record = sizing.evaluate(Record(0, dict(sizing.DRAWN)), tmp_path, CORNERS, ROWS)
    assert record.failed.startswith("build: wlr_ota channel 4")
    assert record.score is None


def test_deck_without_the_parameter_fails():
    with pytest.raises(TrialFailed, match="no single va0"):
        sizing.set_params(".param vcm=0.7\n", vcm=0.6, va0=0.03)
    assert sizing.set_params("* t\n.param vcm=0.7 va0=0.030\n", vcm=0.65, va0=0.0) == "* t\n.param vcm=0.65 va0=0\n"


def test_bump_pair_removal_keeps_the_dummies():
    netlist = "\n".join(["XMB1_dummy_0 m a3 m INP p w=1 l=1", "XMB1_0 a3 G1 m INP p w=1 l=1",
                         "XMB2_0_1 m G2 VSS INN p w=1 l=1", "XMW1_0 a1 G1 G1 INP p w=6 l=3"])
    kept = sizing.without_bump_pair(netlist).splitlines()
    assert kept == ["XMB1_dummy_0 m a3 m INP p w=1 l=1", "XMW1_0 a1 G1 G1 INP p w=6 l=3"]
    with pytest.raises(TrialFailed, match="no MB1 or MB2"):
        sizing.without_bump_pair("XMW1_0 a1 G1 G1 INP p w=6 l=3\n")


# the point drawn before the study, and the chosen trial

def test_first_run_trial_zero_is_the_point_drawn_before_it():
    ota, section = sizing.sizes(sizing.DRAWN_FIRST)
    assert (ota["well_input"]["width_um"], ota["well_input"]["length_um"]) == (6.0, 3.0)
    assert (ota["bump_diode"]["width_um"], ota["bump_diode"]["length_um"]) == (0.42, 16.0)
    assert (section["fuse"]["fingers_w1"], section["fuse"]["fingers_w2"]) == (14, 52)
    assert section["operating_point"]["va0_v"] == 0.030


def test_second_run_variant_of_trial_zero_is_todays_section():
    # the section drawn after the second run is its trial 0 with MB at 1.5 um and g0 of 2.80 (V_A0 5.75 mV)
    ota, section = sizing.sizes(dict(sizing.DRAWN, mb_width_um=1.5, g0=2.80))
    today_ota, today_section = sizing.load("wlr_ota"), sizing.load("fuse_section")
    for table in ("well_input", "degeneration", "gate_degeneration", "bump", "bump_diode", "operating_point"):
        for key, value in today_ota[table].items():
            assert ota[table][key] == value, (table, key)
    for table in ("c1", "c2", "fuse", "cascode", "operating_point"):
        assert section[table] == today_section[table], table


def test_chosen_trial_gives_todays_files():
    chosen = trial_row(755)
    params = {name: (int(chosen[name]) if name in sizing.INTEGERS or name in sizing.CHOICES else float(chosen[name]))
              for name in [*sizing.FLOATS, *sizing.INTEGERS, *sizing.CHOICES] if name in chosen}
    ota, section = sizing.sizes(params)
    today_ota, today_section = sizing.load("wlr_ota"), sizing.load("fuse_section")
    # the floorplan for node load then set the input dummies and both capacitors anew
    for table in ("well_input", "degeneration", "gate_degeneration", "bump", "bump_diode", "operating_point"):
        for key, value in today_ota[table].items():
            if table in ("well_input", "bump") and key == "dummy_length_um":
                continue
            # the second run drew MB narrower for a widening under 1.6
            if table == "bump" and key == "width_um":
                continue
            assert ota[table][key] == value, (table, key)
    # the DC gain work after the study set the fuse fingers and V_A0 anew, for the cascoded arms
    for key in ("width_um", "length_um", "dummy_length_um"):
        assert section["fuse"][key] == today_section["fuse"][key], key


def test_fuse_source_follows_the_fuse_gain():
    # g0 one factor e lower puts V_A0 one thermal voltage higher, and a g0 above the fuse's reach holds it at 0 V
    lower = dict(sizing.DRAWN, g0=sizing.DRAWN["g0"] / math.e)
    assert sizing.va0_v(lower) - sizing.va0_v(sizing.DRAWN) == pytest.approx(sizing.THERMAL_VOLTAGE_V, abs=1e-3)
    assert sizing.va0_v(dict(sizing.DRAWN, g0=1.95, fuse_to_mg=3.0, w2_over_w1=1.5)) == 0.0


# the same seed and trial count give the same trials, whatever order the runs finish in

def fake_evaluate(record, folder, corners, rows):
    time.sleep(random.random() * 0.02)
    width = record.params["mw_width_um"]
    sizing.stage(record, "fake", [Constraint("widening", "tt", width / 6, 1.35, "min")])
    return record


def params_of(seed, trials=24, workers=3):
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    _, records = study.run_study(trials, seed, workers, "unused", evaluate=fake_evaluate, log=lambda line: None)
    return [record.params for record in records]


def test_same_seed_gives_the_same_trials():
    random.seed(threading.get_ident())
    first = params_of(17)
    random.seed(threading.get_ident() + 1)
    again = params_of(17)
    assert first == again
    assert first[0] == {name: sizing.DRAWN[name] for name in first[0]}
    assert params_of(18)[1:] != first[1:]


# the least margin of the chosen trial, worked by hand from its printed figures in the committed table

def trial_row(number):
    with open(ROOT / "benches" / "studies" / "sizing_trials.csv") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["trial"] == str(number)]
    assert len(rows) == 1
    return rows[0]


def test_least_margin_of_trial_755_by_hand():
    row_755 = trial_row(755)
    figure = {name: float(row_755[f"tt.{name}"]) for name in
              ("thd", "noise", "linear_range", "stability", "supply_current", "compression", "v1_max_v")}
    margins = {"thd": (1.0 - figure["thd"]) / 1.0,  # 0.405
               "noise": (1.0 - figure["noise"]) / 1.0,  # 0.502
               "linear_range": (figure["linear_range"] - 0.4) / 0.4,  # 2.645
               "stability": (5.0 - figure["stability"]) / 5.0,  # 0.466
               "supply_current": (25.0 - figure["supply_current"]) / 25.0,  # -0.207
               "compression": (figure["compression"] - 6.0) / 6.0}  # 0.160
    assert min(margins, key=margins.get) == "supply_current"
    assert float(row_755["least_row_margin"]) == pytest.approx(min(margins.values()), abs=1e-3)
    # the supply misses its 10 % margin and V1 rises past VDD - 0.12 V
    total = (0.1 - margins["supply_current"]) + (figure["v1_max_v"] - 1.38) / 1.38
    assert float(row_755["total_miss"]) == pytest.approx(total, abs=1e-3)


# the variant script reads one trial of the table and refuses what it does not know

import sizing_variant  # noqa: E402


def test_variant_reads_the_chosen_trial():
    params = sizing_variant.trial_params(755)
    assert params["vcm_v"] == 0.97
    assert params["mg_fingers"] == 1


def test_variant_refuses_a_missing_trial(tmp_path):
    table = tmp_path / "trials.csv"
    table.write_text("# generated\ntrial,state\n1,failed\n")
    with pytest.raises(SystemExit, match="0 rows for trial 2"):
        sizing_variant.trial_params(2, table)


def test_variant_refuses_an_unknown_variable():
    with pytest.raises(SystemExit):
        sizing_variant.main(["755", "bad", '{"mq_width_um": 1.0}'])
