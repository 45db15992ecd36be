"""The second sizing run's constraints and pick: the widening's two bounds, the Q agreement at tt, THD at the
ss_cold_1v4 crossing, the tuning bench in every trial that reaches the section at tt, the offset tie-break and the
1/Q margin over mismatch samples."""

import math
import shutil
import subprocess

import pytest

from poisefilter import sizing
from poisefilter.sizing import Candidate, Constraint, Record, TrialFailed

CORNERS, ROWS = sizing.limits()


def row(name, value, corner="tt"):
    return sizing.row_constraint(ROWS[name], value, corner)


def staged(number, *stages):
    record = Record(number, {})
    for name, constraints in stages:
        if not sizing.stage(record, name, constraints):
            break
    return record


# the widening at tt on the schematic lies between 1.35 and 1.6

@pytest.mark.parametrize("widening, feasible", [(1.349, False), (1.351, True), (1.599, True), (1.601, False)])
def test_widening_has_both_bounds(widening, feasible):
    record = staged(1, ("widening", sizing.widening_constraints(widening)))
    assert record.feasible is feasible
    assert record.stopped_at == (None if feasible else "widening")


# the schematic's Q and the extracted Q at tt agree within 30 %, on either side

@pytest.mark.parametrize("ratio, met", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_q_agreement_edges(ratio, met):
    constraint = sizing.q_agreement_constraint(2.5 * ratio, 2.5)
    assert constraint.met is met
    assert staged(1, ("section and tuning tt", [constraint])).feasible is met


@pytest.mark.parametrize("schematic, extracted", [(math.nan, 2.5), (2.5, math.nan), (None, 2.5), (2.5, 0.0)])
def test_q_agreement_without_a_q_misses_by_the_whole_limit(schematic, extracted):
    constraint = sizing.q_agreement_constraint(schematic, extracted, "schematic: no figure")
    assert math.isnan(constraint.value)
    assert constraint.margin == -1.0
    assert not constraint.met


# THD at the locked crossing ss_cold_1v4, with the rows' 10 % of margin

def test_crossing_corner_comes_from_the_crossings_lock():
    crossing = CORNERS[sizing.THD_CROSSING]
    assert (crossing["process"], crossing["vdd"], crossing["temp"]) == ("ss", 1.4, -20)


@pytest.mark.parametrize("thd, met", [(0.899, True), (0.901, False)])
def test_crossing_thd_edges(thd, met):
    constraints = [row("thd", 0.5, "ss_cold"), row("noise", 0.5, "ss_cold"), row("thd", thd, sizing.THD_CROSSING)]
    record = staged(1, ("fi ss_cold", constraints))
    assert record.feasible is met
    if not met:
        assert [c.key for c in record.constraints if not c.met] == ["ss_cold_1v4.thd"]


def test_crossing_lock_without_the_corner_fails(tmp_path):
    lock = tmp_path / "crossings.limits.toml"
    lock.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n')
    with pytest.raises(ValueError, match="no corner named ss_cold_1v4"):
        sizing.limits(crossings=lock)


# a trial that misses the supply at tt still carries its tuning figures

class FakeRunner(sizing.Runner):
    section_figures = {"q_ss": 2.6, "idd_na": 38.0, "gain_drop_db": 7.0, "v1_min_v": 0.5, "v1_max_v": 1.3,
                       "vout_min_v": 0.5, "vout_max_v": 1.3}

    def dc(self, cell_file, corner, tag="extracted"):
        return type("Fit", (), {"rms": 0.01, "vl_v": 1.2, "vl_small_v": 1.2})()

    def fi(self, cell_file, corner):
        return {"thd_pct": 0.5, "vn_rms_mv": 0.5}

    def section(self, cell_file, corner):
        return dict(self.section_figures)

    def section_q(self, cell_file, corner, tag):
        return 2.4

    def tuning(self, cell_file, corner):
        return {"fc_min_hz": 60.0, "fc_max_hz": 4100.0}


def fake_trial(tmp_path, monkeypatch, runner=FakeRunner):
    monkeypatch.setattr(sizing, "build", lambda folder, ota, section: {"wlr_ota": 4000.0, "fuse_section": 15000.0,
                                                                       "follower_integrator": 7500.0})
    monkeypatch.setattr(sizing, "bump_widening", lambda runner, schematic: (1.45, None, FakeRunner.dc(None, "", "")))
    monkeypatch.setattr(sizing, "extract", lambda folder: {name: f"{name}.spice" for name in sizing.SOURCES})
    monkeypatch.setattr(sizing, "Runner", runner)
    return sizing.evaluate(Record(5, dict(sizing.DRAWN)), tmp_path, CORNERS, ROWS)


def test_supply_miss_at_tt_keeps_the_tuning_figures(tmp_path, monkeypatch):
    record = fake_trial(tmp_path, monkeypatch)
    assert record.stopped_at == "section and tuning tt"
    table = sizing.table_rows([record])[0]
    assert (table["tt.supply_current"], table["tt.tuning_low"], table["tt.tuning_high"]) == ("38", "60", "4100")
    assert table["tt.q_agreement"] == f"{0.2 / 2.6:.4g}"
    assert table["tt_q_schematic"] == 2.4


def test_unstable_section_at_tt_still_runs_the_tuning_bench(tmp_path, monkeypatch):
    class Unstable(FakeRunner):
        def section(self, cell_file, corner):
            raise sizing.NoFigure("section: the phase leads")

        def section_q(self, cell_file, corner, tag):
            raise sizing.NoFigure("section: the phase leads")

    record = fake_trial(tmp_path, monkeypatch, Unstable)
    keys = {c.key: c for c in record.constraints}
    assert keys["tt.tuning_high"].value == 4100.0
    assert math.isnan(keys["tt.q_agreement"].value)
    assert "schematic: section: the phase leads" in keys["tt.q_agreement"].note


# the score sums the stopping stage's misses, so a tuning run without a counted point still leaves an order

def test_score_orders_trials_with_the_same_tuning_miss():
    def trial(number, supply):
        return staged(number, ("section and tuning tt", [row("supply_current", supply), row("tuning_low", math.nan),
                                                         row("tuning_high", math.nan)]))
    smaller, larger = trial(1, 30.0), trial(2, 40.0)
    assert smaller.score > larger.score
    assert min(c.slack for c in smaller.constraints) == min(c.slack for c in larger.constraints)


# the tie-break: within 0.05 of the best least margin, the least offset sigma

def feasible(number, margin):
    record = staged(number, ("thd", [Constraint("thd", "tt", 1.0 - margin, 1.0, "max", 0.0, True)]))
    assert record.least_row_margin == pytest.approx(margin)
    return record


def kept(record, sigma_mv):
    return Candidate(record, offset_sigma_mv=sigma_mv, q_margin=0.3)


def test_tie_break_takes_the_smaller_sigma_in_both_orders():
    best, near = feasible(1, 0.30), feasible(2, 0.27)
    assert sizing.candidates([best, near]) == [best, near] == sizing.candidates([near, best])
    wide, narrow = kept(best, 40.0), kept(near, 20.0)
    assert sizing.choose([wide, narrow]) is narrow
    assert sizing.choose([narrow, wide]) is narrow
    assert sizing.choose([kept(best, 20.0), kept(near, 40.0)]).record is best


def test_tie_break_never_reaches_outside_the_band():
    best, outside = feasible(1, 0.30), feasible(2, 0.249)
    infeasible = staged(3, ("thd", [row("thd", 1.5)]))
    assert sizing.candidates([outside, infeasible, best]) == [best]
    edge = feasible(4, 0.251)
    assert sizing.candidates([edge, best]) == [best, edge]
    assert sizing.candidates([infeasible]) == []


def test_candidate_with_a_failed_offset_run_is_never_a_zero_sigma():
    failed = Candidate(feasible(1, 0.3), offset_sigma_mv=None, offset_note="offset: no log", q_margin=0.3)
    other = kept(feasible(2, 0.28), 35.0)
    assert failed.refused.startswith("offset run failed")
    assert sizing.choose([failed, other]) is other
    assert sizing.choose([failed]) is None


def write_samples(folder, bench, texts):
    for index, text in enumerate(texts, 1):
        sample = folder / "spec" / bench / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        if text is not None:
            (sample / "run.log").write_text(text)


def test_offset_samples_missing_or_garbled_fail(tmp_path):
    write_samples(tmp_path / "gap", "offset", ["vos_mv = 1.0\n", None])
    with pytest.raises(TrialFailed, match="no log for sample 2"):
        sizing.sample_figures(tmp_path / "gap", "offset", "vos_mv", 2)
    write_samples(tmp_path / "garbled", "offset", ["vos_mv = 1.0\n", "vos_mv = nan.3\n"])
    with pytest.raises(TrialFailed, match="not a number"):
        sizing.sample_figures(tmp_path / "garbled", "offset", "vos_mv", 2)
    with pytest.raises(TrialFailed, match="no vos_mv in sample 2"):
        sizing.offset_sigma_mv([1.0, None, 3.0])
    assert sizing.offset_sigma_mv([1.0, 3.0]) == pytest.approx(math.sqrt(2))


def test_run_candidate_records_a_garbled_offset_run_as_failed(tmp_path, monkeypatch):
    # signoff sim takes folders under the project's root, so the run goes to build/ and starts empty
    folder = sizing.ROOT / "build" / "tests" / "sizing_pick" / "run_candidate"
    shutil.rmtree(folder, ignore_errors=True)
    record = feasible(7, 0.3)
    record.params, record.derived = {"vcm_v": 0.95}, {"va0_v": 0.00725}
    monkeypatch.setattr(sizing, "OFFSET_SAMPLES", 2)
    monkeypatch.setattr(sizing, "Q_SAMPLES", 3)

    def fake_sim(command, cwd, capture_output, text):
        out = sizing.ROOT / command[command.index("--out") + 1]
        if command[3] == "offset":
            write_samples(out, "offset", ["vos_mv = 4.0\n", "vos_mv = four\n"])
        else:
            write_samples(out, "section", ["q_ss = 2.0\n", "q_ss = 2.5\n", "section: no figure\n"])
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(sizing.subprocess, "run", fake_sim)
    candidate = sizing.run_candidate(record, folder)
    assert candidate.offset_sigma_mv is None
    assert "not a number" in candidate.offset_note
    assert candidate.q_failed == 1
    assert candidate.refused.startswith("offset run failed")
    assert "va0=0.00725" in (folder / "decks" / "section.sp").read_text()


# the 1/Q margin over the mismatch samples

def test_q_margin_by_hand():
    # 1/Q of 0.5 and 0.25: mean 0.375, sigma 0.1768
    margin, failed = sizing.q_margin([2.0, 4.0])
    assert margin == pytest.approx(0.375 - 3 * 0.25 / math.sqrt(2))
    assert failed == 0


def test_sample_without_q_is_a_failed_sample_never_a_q():
    margin, failed = sizing.q_margin([2.0, None, 4.0])
    assert failed == 1
    assert margin == pytest.approx(sizing.q_margin([2.0, 4.0])[0])
    assert Candidate(feasible(1, 0.3), offset_sigma_mv=10.0, q_margin=0.5, q_failed=1).refused == \
        "1 of the Q samples gave no Q"
    assert sizing.q_margin([None, None]) == (None, 2)
    with pytest.raises(ValueError):
        sizing.q_margin([2.0, 0.0])


@pytest.mark.parametrize("margin, refused", [(0.199, True), (0.201, False)])
def test_q_margin_edges(margin, refused):
    candidate = Candidate(feasible(1, 0.3), offset_sigma_mv=10.0, q_margin=margin)
    assert (candidate.refused is not None) is refused


def test_q_margin_refuses_the_lower_in_both_orders():
    low = Candidate(feasible(1, 0.30), offset_sigma_mv=10.0, q_margin=0.15)
    high = Candidate(feasible(2, 0.28), offset_sigma_mv=30.0, q_margin=0.25)
    assert sizing.choose([low, high]) is high
    assert sizing.choose([high, low]) is high
    assert sizing.choose([low]) is None


# where no trial is feasible, the point drawn misses only the rows that were pending before the run

def test_nearest_on_pending_skips_a_smaller_miss_on_a_met_row():
    supply_only = staged(1, ("section and tuning tt", [row("supply_current", 30.0), row("compression", 7.0)]))
    compression = staged(2, ("section and tuning tt", [row("supply_current", 23.0), row("compression", 5.5)]))
    assert compression.total_miss < supply_only.total_miss
    assert sizing.least_miss([supply_only, compression]) is compression
    assert sizing.nearest_on_pending([supply_only, compression]) is supply_only
    assert sizing.nearest_on_pending([compression, supply_only]) is supply_only


def test_nearest_on_pending_takes_the_smaller_miss_in_both_orders():
    near = staged(1, ("section and tuning tt", [row("supply_current", 26.0), row("tuning_high", 9000.0)]))
    far = staged(2, ("section and tuning tt", [row("supply_current", 40.0), row("tuning_high", 9000.0)]))
    assert sizing.nearest_on_pending([near, far]) is near
    assert sizing.nearest_on_pending([far, near]) is near


def test_nearest_on_pending_refuses_widening_and_failed_trials():
    widening = staged(1, ("widening", sizing.widening_constraints(1.7)))
    failed = Record(2, {}, failed="section at tt: no q_ss printed")
    assert sizing.nearest_on_pending([widening, failed]) is None


def test_trial_table_reads_back_with_its_misses(tmp_path):
    near = staged(1, ("section and tuning tt", [row("supply_current", 26.0), row("tuning_high", 9000.0)]))
    near.params = dict(sizing.DRAWN)
    wide = staged(2, ("widening", sizing.widening_constraints(1.7)))
    wide.params = dict(sizing.DRAWN)
    failed = Record(3, dict(sizing.DRAWN), failed="build: refused")
    table = tmp_path / "trials.csv"
    sizing.write_table(table, [near, wide, failed], "tests")
    back = sizing.records_from_table(table, CORNERS, ROWS)
    assert [r.total_miss for r in back] == pytest.approx([r.total_miss for r in (near, wide, failed)], abs=1e-3)
    assert [r.stopped_at for r in back] == ["section and tuning tt", "widening", None]
    assert back[2].failed == "build: refused"
    assert sizing.nearest_on_pending(back).number == 1


def test_trial_table_with_an_unknown_column_fails(tmp_path):
    table = tmp_path / "trials.csv"
    table.write_text("# generated\ntrial,state,stopped_at,reason,stages,core_s,tt.gremlin\n"
                     "1,infeasible,x,,0,1,2.0\n")
    with pytest.raises(ValueError, match="names no constraint"):
        sizing.records_from_table(table, CORNERS, ROWS)


def test_nearest_on_pending_takes_no_record_without_a_miss():
    rounded = Record(4, {}, stopped_at="widening", constraints=[Constraint("widening_max", "tt", 1.6, 1.6, "max")])
    assert sizing.nearest_on_pending([rounded]) is None


# the schematic's Q at tt comes from the section deck stopped before its tones

def test_q_only_stops_after_the_small_signal_figures():
    deck = (sizing.ROOT / "benches" / "section.sp").read_text()
    lines = sizing.q_only(deck).splitlines()
    index = lines.index("    quit")
    assert lines[index - 1].strip() == sizing.Q_ONLY_AFTER
    assert 'echo "q_ss = $&q"' in "\n".join(lines[:index])
    assert "tran" not in "\n".join(lines[:index])


@pytest.mark.parametrize("count", [0, 2])
def test_q_only_without_a_single_anchor_fails(count):
    with pytest.raises(TrialFailed, match=f"has {count} lines"):
        sizing.q_only("* deck\n" + f"    {sizing.Q_ONLY_AFTER}\n" * count)


def q_runner(tmp_path, log):
    runner = sizing.Runner(tmp_path, CORNERS, 0.97, 0.00575)
    runner.deck = lambda *args, **values: f"    {sizing.Q_ONLY_AFTER}\n"
    runner.run = lambda name, deck: (tmp_path, log)
    return runner


def test_schematic_q_without_figure_or_reason_fails(tmp_path):
    with pytest.raises(TrialFailed, match="no figure and nothing said"):
        q_runner(tmp_path, "Doing analysis at TEMP = 27\n").section_q("cell.spice", "tt", "schematic_")
    with pytest.raises(sizing.NoFigure, match="phase leads"):
        q_runner(tmp_path, "section: the phase leads by 120 degrees\n").section_q("cell.spice", "tt", "schematic_")
    assert q_runner(tmp_path, "q_ss = 3.19\n").section_q("cell.spice", "tt", "schematic_") == 3.19
