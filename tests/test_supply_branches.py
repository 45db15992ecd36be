import importlib.util

import pytest

from poisefilter import branches, spice
from poisefilter.build import ROOT, load

CASES = ROOT / "tests" / "cases" / "branches"
DRAWN = CASES / "fuse_section_drawn.spice"

_spec = importlib.util.spec_from_file_location("supply_branches", ROOT / "benches" / "studies" / "supply_branches.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

NANO = 1e-9


def case(name):
    return (CASES / name).read_text()


def measured(name="op_tt.dat"):
    columns = dict(branches.probes(), **study.NODES)
    values = branches.read_op(CASES / name, columns)
    values["total"] = -values["total"]
    return values


def without(name):
    return [branch for branch in branches.BRANCHES if branch.name != name]


# the splice

def test_splice_puts_a_source_on_each_branch():
    spliced, unclaimed, wells = branches.splice(case("compact_section.spice"))
    lines = spliced.splitlines()
    assert "XO1MT_0 o1_vc VT branch_o1_mt branch_wells sky130_fd_pr__pfet_01v8_lvt w=2.7 l=25.6" in lines
    assert "XO2MG1_0 branch_o2_mg1 o2_G1 o2_G1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.94 l=3.66" in lines
    assert "XO1MS3_0 branch_o1_bump o1_a3 o1_a3 o1_vc sky130_fd_pr__pfet_01v8_lvt w=15.36 l=2.52" in lines
    assert "XO1MVSS_dummy VSS branch_o1_mvss VSS branch_o1_mvss sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5" in lines
    assert "XO1MT_dummy_0 branch_wells branch_wells branch_wells branch_wells sky130_fd_pr__pfet_01v8_lvt w=2.7 l=4" \
        in lines
    # drawing branches from their net, sinking ones into it
    assert "V_o1_mt VDD branch_o1_mt dc 0" in lines
    assert "V_fuse_pos o1_PM branch_fuse_pos dc 0" in lines
    assert "V_o2_mn2 branch_o2_mn2 VSS dc 0" in lines
    assert lines.index("V_wells VDD branch_wells dc 0") < lines.index(".ends fuse_section")
    assert unclaimed == [] and wells


def test_splice_reads_every_vdd_terminal_of_the_drawn_section():
    spliced, unclaimed, _ = branches.splice(case("fuse_section_drawn.spice"))
    sources = [line for line in spliced.splitlines() if line.startswith("V_")]
    assert len(sources) == len(branches.BRANCHES) + 1
    instances = [line.split() for line in spliced.splitlines() if line.startswith("X")]
    assert not [words[0] for words in instances if "VDD" in words[1:5]]
    assert unclaimed == []


def test_splice_sums_the_parallel_fingers_and_takes_the_stack_at_its_supply_end():
    spliced = branches.splice(case("fuse_section_drawn.spice"))[0].splitlines()
    assert sum("branch_fuse_pos" in line for line in spliced if line.startswith("XMC1_")) == 2
    assert sum("branch_o2_bump" in line for line in spliced if line.startswith("XO2MS3_")) == 2
    # MP1's four gates in series meet VDD at one finger
    assert [line.split()[0] for line in spliced
            if line.startswith("X") and "branch_o1_mp1" in line.split()[1:5]] == ["XO1MP1_0_3"]


def test_branch_missing_from_the_netlist_fails_with_its_name():
    with pytest.raises(branches.BranchError, match="no XMQ_ instance for branch mq"):
        branches.splice(case("missing_mq.spice"))


def test_branch_left_out_of_the_list_leaves_its_vdd_terminal_unread():
    _, unclaimed, _ = branches.splice(case("fuse_section_drawn.spice"), without("mq"))
    assert unclaimed == ["XMQ_0_3:3"]


@pytest.mark.parametrize("name, message", [
    ("garbled_line.spice", r"garbled_line.spice:24: XO2MP2_0 is not a kit device: model 'VDD'"),
    ("no_ends.spice", r"no_ends.spice: no .ends for fuse_section"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(branches.BranchError, match=message):
        branches.splice(case(name), where=name)


def test_netlist_without_a_subcircuit_fails():
    text = "\n".join(line for line in case("compact_section.spice").splitlines() if not line.startswith(".subckt"))
    with pytest.raises(branches.BranchError, match="0 .subckt lines, expected one"):
        branches.splice(text)


def test_stray_line_in_the_subcircuit_fails():
    text = case("compact_section.spice").replace("XMQ_0 ", "MQ_0 ", 1)
    with pytest.raises(branches.BranchError, match=r"netlist:43: not an instance line: 'MQ_0 VCAS"):
        branches.splice(text)


def test_fet_with_three_nets_fails():
    text = case("compact_section.spice").replace("XMD1_0 VCAS VCAS VSS VSS", "XMD1_0 VCAS VCAS VSS", 1)
    with pytest.raises(branches.BranchError, match="XMD1_0 has 3 nets for a sky130_fd_pr__nfet_01v8_lvt"):
        branches.splice(text)


# the .op file

@pytest.mark.parametrize("name, message", [
    ("op_missing_column.dat", r"no column for o2_mp2 \(i\(v.xdut.v_o2_mp2\)\)"),
    ("op_not_a_number.dat", r"op_not_a_number.dat:2: not a number for wells: '5.2e-13x'"),
    ("op_two_rows.dat", r"2 rows, expected the one row of an .op"),
    ("op_none.dat", r"op_none.dat: no such file"),
])
def test_unreadable_op_file_fails(name, message):
    with pytest.raises(branches.BranchError, match=message):
        measured(name)


# the supply check

def test_drawn_section_branches_sum_to_its_vdd_current():
    values = measured()
    assert branches.check_supply(values, values["total"]) == pytest.approx(values["total"], rel=1e-6)


def test_sum_without_a_branch_fails_with_the_shortfall():
    values = measured()
    short = values["o1_mp2"]
    with pytest.raises(branches.SupplyError) as raised:
        branches.check_supply(values, values["total"], without("o1_mp2"), unclaimed=["XO1MP2_0_3:3"])
    message = str(raised.value)
    assert f"{short / NANO:.4f} nA ({100 * short / values['total']:.2f} %) short of" in message
    assert "VDD terminals in no branch: XO1MP2_0_3:3" in message


def test_sum_without_a_figure_for_a_vdd_branch_fails_with_its_name():
    values = measured()
    del values["mq"]
    with pytest.raises(branches.SupplyError, match="no current for the VDD branch mq"):
        branches.check_supply(values, values["total"])


@pytest.mark.parametrize("ratio, passes", [(0.979, False), (0.981, True), (1.019, True), (1.021, False)])
def test_sum_limit_is_two_percent(ratio, passes):
    values = {name: 0.0 for name in branches.supply_names({})}
    values["o1_mt"] = 0.6 * ratio * 100 * NANO
    values["mq"] = 0.4 * ratio * 100 * NANO
    if passes:
        assert branches.check_supply(values, 100 * NANO) == pytest.approx(ratio * 100 * NANO)
    else:
        with pytest.raises(branches.SupplyError, match="past the 2 % limit"):
            branches.check_supply(values, 100 * NANO)


def test_section_that_draws_nothing_fails():
    values = measured()
    with pytest.raises(branches.SupplyError, match="draws 0 A from VDD"):
        branches.check_supply(values, 0.0)


# the budget

def test_budget_terms_of_the_drawn_section():
    values = measured()
    terms = branches.budget(values, 1.768, 4.0)
    ib = (values["o1_mt"] + values["o2_mt"]) / 2
    a = sum(values[f"{ota}_{arm}"] for ota in ("o1", "o2") for arm in ("mg1", "mg2")) / 4
    fuse = (values["fuse_pos"] + values["fuse_neg"]) / 2
    assert terms["formula"] == pytest.approx(2 * (ib + 2 * a) + 2 * fuse)
    assert terms["g"] == pytest.approx(fuse / (4 * a))
    assert terms["form"] - terms["formula"] == pytest.approx(2 * (2 * 1.768 * a - ib))


@pytest.mark.parametrize("form", [False, True])
def test_misses_close_the_gap_to_the_measured_current(form):
    values = measured()
    terms = branches.budget(values, 1.768, 4.0)
    missed = branches.misses(values, terms, form=form)
    found = terms["form" if form else "formula"]
    # what is left is the junctions that no branch source sees, well under 1 pA
    assert values["total"] - found - sum(missed.values()) == pytest.approx(0, abs=1e-12)
    assert ("o1_bump" in missed) == form


def test_formula_takes_the_uncascoded_copies_low_and_leaves_out_mq():
    values = measured()
    missed = branches.misses(values, branches.budget(values, 1.768, 4.0))
    assert branches.largest(missed) == "o2_copies"
    assert missed["mq"] == pytest.approx(values["mq"])
    assert missed["o2_copies"] > missed["mq"] > 0 > missed["o1_copies"]


@pytest.mark.parametrize("values, name", [
    ({"mq": 2e-10, "o2_copies": 3e-10}, "o2_copies"),
    ({"mq": 3e-10, "o2_copies": 2e-10}, "mq"),
    ({"o1_copies": -5e-10, "mq": 4e-10}, "o1_copies"),
    ({"mq": 4e-10, "o1_copies": -5e-10}, "o1_copies"),
])
def test_largest_part_is_named_in_either_order(values, name):
    assert branches.largest(values) == name


@pytest.mark.parametrize("fingers, expected", [((3, 5), 4.0), ((2, 4), 3.0), ((1, 10), 11 / 9)])
def test_rho_from_the_fuse_fingers(fingers, expected):
    assert branches.rho({"fingers_w1": fingers[0], "fingers_w2": fingers[1]}) == pytest.approx(expected)


def test_rho_without_a_wider_w2_fails():
    with pytest.raises(branches.BranchError, match="w2 must exceed w1"):
        branches.rho({"fingers_w1": 4, "fingers_w2": 4})


def test_fuse_fingers_of_the_drawn_section():
    assert branches.fuse_fingers(case("fuse_section_drawn.spice")) == {"positive": (3, 5), "negative": (3, 5)}


def test_widening_from_params_when_recorded_and_from_the_sizing_note_otherwise():
    assert branches.widening({"bump_diode": {"widening": 1.5}}) == (1.5, "params, bump_diode widening")
    value, source = branches.widening({"bump_diode": {"width_um": 7.68}})
    assert value == 1.592
    assert source == "sizing study note, Second run, Variants of the drawn section"


# the bench result and the table

def test_bench_figures_from_its_log():
    printed = study.bench_figures(CASES / "section_tt.txt")
    assert printed == {"iref_na": 2.77531, "idd_na": 26.0705, "ifuse_na": 8.28178}


def test_bench_figures_from_a_signoff_folder(tmp_path):
    log = tmp_path / "spec" / "section" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(case("section_tt.txt"))
    assert study.bench_figures(tmp_path)["iref_na"] == 2.77531


def test_bench_without_a_crossing_fails_with_its_message():
    with pytest.raises(study.StudyError, match="printed no iref_na, idd_na, ifuse_na; section: no -90 degree"):
        study.bench_figures(CASES / "section_no_crossing.txt")


def test_bench_that_ran_another_netlist_fails(tmp_path):
    (tmp_path / "run.log").write_text(case("section_tt.txt"))
    (tmp_path / "cells.spice").write_text(case("compact_section.spice"))
    with pytest.raises(study.StudyError, match="ran another netlist"):
        study.check_bench_netlist(tmp_path / "run.log", DRAWN)


def test_circuit_is_the_bench_at_a_fixed_iref():
    text = study.circuit(3.62498e-9)
    assert "IREF VT VSS 3.62498e-09" in text.splitlines()
    assert "xload VDDL VSS VOUT VOUTL V1L VT VAL fuse_section" in text
    assert ".control" not in text
    drawn = load("fuse_section")["operating_point"]["va0_v"], load("wlr_ota")["operating_point"]["vcm_v"]
    assert study.bench_params((ROOT / "benches" / "section.sp").read_text()) == (drawn[1], drawn[0])


def test_table_reads_back(tmp_path):
    rows = {"o1_mt_na": 3.66561869, "vt_v": 1.09240612}
    branches.write_table(tmp_path / "branches.txt", rows, "heading")
    assert branches.read_table(tmp_path / "branches.txt") == rows


# against a second simulation

def plain_op(folder, netlist, vt_v, vcm_v, va0_v):
    """The section's VDD current from an .op with ideal sources on every pin, VT among them."""
    text = "\n".join([
        "* fuse_section alone, VT from a source",
        # as the section bench, which lowers GMIN to below the branch currents
        ".option gmin=1e-15",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VIN VIN 0 dc {vcm_v:g}", f"VA VA 0 dc {va0_v:g}", f"VT VT 0 dc {vt_v:.9g}",
        "xdut VDD VSS VIN VOUT V1 VT VA fuse_section",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op", "wrdata plain.dat i(vdd)",
        ".endc", ".end", ""])
    (path,) = spice.run(folder, spice.bench_deck(text, [netlist], "tt", 27), ["plain.dat"])
    return -branches.read_op(path, {"vdd": "i(vdd)"})["vdd"]


@pytest.fixture(scope="module")
def drawn_op(tmp_path_factory):
    folder = tmp_path_factory.mktemp("branches")
    bench = study.bench_figures(CASES / "section_tt.txt")
    values, unclaimed = study.run_op(DRAWN, folder / "op", bench["iref_na"] * NANO)
    return folder, bench, values, unclaimed


@pytest.mark.simulation
def test_branch_sum_meets_a_plain_op_at_the_fixture_vt(drawn_op):
    folder, _, values, unclaimed = drawn_op
    assert unclaimed == []
    total = branches.check_supply(values, values["total"])
    vcm_v, va0_v = study.bench_params((ROOT / "benches" / "section.sp").read_text())
    plain = plain_op(folder / "plain", DRAWN, values["vt"], vcm_v, va0_v)
    assert total == pytest.approx(plain, rel=branches.LIMIT)


@pytest.mark.simulation
def test_op_at_the_bench_iref_draws_the_bench_idd(drawn_op):
    _, bench, values, _ = drawn_op
    assert values["total"] / NANO == pytest.approx(bench["idd_na"], rel=1e-3)
    assert (values["fuse_pos"] + values["fuse_neg"]) / 2 / NANO == pytest.approx(bench["ifuse_na"], rel=1e-3)


@pytest.mark.simulation
def test_study_writes_its_table(tmp_path):
    status = study.main(["--netlist", str(DRAWN), "--out", str(tmp_path), "--bench", str(CASES / "section_tt.txt")])
    assert status == 0
    rows = branches.read_table(tmp_path / "branches.txt")
    assert rows["vdd_sum_na"] == pytest.approx(rows["vdd_total_na"], rel=branches.LIMIT)
    assert rows["formula_na"] < rows["vdd_total_na"]


@pytest.mark.simulation
def test_op_without_an_mp2_branch_fails_the_sum_check(tmp_path):
    bench = study.bench_figures(CASES / "section_tt.txt")
    values, unclaimed = study.run_op(DRAWN, tmp_path, bench["iref_na"] * NANO, without("o1_mp2"))
    assert unclaimed == ["XO1MP2_0_3:3"]
    with pytest.raises(branches.SupplyError, match=r"short of .* VDD terminals in no branch: XO1MP2_0_3:3"):
        branches.check_supply(values, values["total"], without("o1_mp2"), unclaimed=unclaimed)


@pytest.mark.simulation
def test_op_without_mq_passes_the_sum_check(tmp_path):
    """MQ is under 1 % of the section, inside the sum check's limit, which is why the study also fails on a VDD
    terminal that no branch reads (next test)."""
    bench = study.bench_figures(CASES / "section_tt.txt")
    values, unclaimed = study.run_op(DRAWN, tmp_path, bench["iref_na"] * NANO, without("mq"))
    assert unclaimed == ["XMQ_0_3:3"]
    left = values["total"] - branches.check_supply(values, values["total"], without("mq"))
    assert 0.005 * values["total"] < left < branches.LIMIT * values["total"]


@pytest.mark.simulation
def test_study_fails_on_a_vdd_device_in_no_branch(tmp_path, capsys):
    # a second MQ, four gates in series, which the sum check alone lets through
    stack = ["XMQ2_0 VCAS VT mq2_n0 VDD", "XMQ2_1 mq2_n0 VT mq2_n1 VDD", "XMQ2_2 mq2_n1 VT mq2_n2 VDD",
             "XMQ2_3 mq2_n2 VT VDD VDD"]
    added = "".join(f"{line} sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20\n" for line in stack)
    text = case("fuse_section_drawn.spice").replace(".ends", added + ".ends", 1)
    netlist = tmp_path / "fuse_section.spice"
    netlist.write_text(text)
    status = study.main(["--netlist", str(netlist), "--out", str(tmp_path / "run"), "--iref", "3.62498"])
    assert status == 1
    assert "supply_branches: VDD terminals in no branch: XMQ2_3:3, 0.2" in capsys.readouterr().err
