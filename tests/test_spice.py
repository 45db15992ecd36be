import pytest

from poisefilter import spice


def test_header_without_seed_has_no_mismatch():
    header = spice.header("tt", 27)
    assert ".param MC_MM_SWITCH=0" in header
    assert "MC_MM_SWITCH=1" not in header
    assert "seed" not in header
    assert header.endswith(".temp 27\n")


def test_header_with_seed_switches_mismatch_on():
    header = spice.header("tt", 27, seed=3)
    assert ".param MC_MM_SWITCH=1" in header.splitlines()
    assert ".option seed=3" in header.splitlines()
    assert "MC_MM_SWITCH=0" not in header


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, "3"])
def test_bad_seed_is_refused(seed):
    with pytest.raises(spice.SpiceError, match="seed must be a positive integer"):
        spice.header("tt", 27, seed=seed)


@pytest.mark.parametrize("seed", [None, 3])
def test_unknown_process_is_refused(seed):
    with pytest.raises(spice.SpiceError, match="unknown process corner 'nokit'"):
        spice.header("nokit", 27, seed=seed)


def test_bench_deck_keeps_the_title_first_and_sets_vdd(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt dut A B\nR1 A B 1k\n.ends dut\n")
    deck = spice.bench_deck("* a bench\nVDD VDD 0 {vdd}\nxdut VDD 0 dut\n.end\n", [cell], "ss", -20, vdd_v=1.4)
    lines = deck.splitlines()
    assert lines[0] == "* a bench"
    assert ".temp -20" in lines
    assert lines.index(".subckt dut A B") > lines.index(".temp -20")
    assert "VDD VDD 0 1.4" in lines and "{vdd}" not in deck
    assert lines[-1] == ".end"


def test_bench_deck_refuses_a_missing_cell(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.bench_deck("* a bench\n.end\n", [tmp_path / "none.spice"], "tt", 27)
