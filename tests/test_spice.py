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
