import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from poisefilter import spice

ROOT = Path(__file__).resolve().parent.parent
POINTS = 17
SUPPLY_V = 1.5

# I_ref for a 1 kHz corner that the section bench finds at tt, 27 C on the schematic (tests/test_section_bench.py)
SECTION_IREF_A = 2.38e-9

_spec = importlib.util.spec_from_file_location("tuning_post", ROOT / "benches" / "tuning_post.py")
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)


def fixture_lines(bench):
    """The deck's cards between the title and .control, without comments or blank lines."""
    text = (ROOT / "benches" / bench).read_text()
    cards = text[text.index("\n"):text.index("\n.control")].splitlines()
    return [card for card in cards if card.strip() and not card.startswith("*")]


def test_fixture_is_the_section_bench_fixture():
    assert fixture_lines("tuning.sp") == fixture_lines("section.sp")


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tuning")
    deck = spice.bench_deck((ROOT / "benches" / "tuning.sp").read_text(), [ROOT / "views" / "fuse_section.spice"],
                            "tt", 27)
    spice.run(folder, deck, [f"tuning_{k}.dat" for k in range(POINTS)])
    return folder


def iref_at_1khz(points):
    """I_ref where f_c passes 1 kHz, interpolated on log-log axes between the two points either side."""
    for below, above in zip(points, points[1:]):
        if below.fc_hz <= 1e3 < above.fc_hz:
            fraction = math.log(1e3 / below.fc_hz) / math.log(above.fc_hz / below.fc_hz)
            return below.iref_a * (above.iref_a / below.iref_a) ** fraction
    pytest.fail("f_c does not pass 1 kHz inside the sweep")


@pytest.mark.simulation
def test_sweep_reaches_a_1khz_corner_near_the_section_bias(tt_run):
    points = [post.read_point(path) for path in post.run_files(tt_run)]
    assert len(points) == POINTS
    currents = [point.iref_a for point in points]
    assert currents == pytest.approx(30e-12 * 10 ** (np.arange(POINTS) / 4), rel=1e-6)

    crossed = [point for point in points if point.fc_hz is not None]
    assert len(crossed) >= 8
    assert all(after.fc_hz > before.fc_hz for before, after in zip(crossed, crossed[1:]))
    assert 0.5 < iref_at_1khz(crossed) / SECTION_IREF_A < 2

    # VT follows the bias copy, falling as I_ref rises
    assert all(0 < point.vt_v < SUPPLY_V for point in points)
    assert all(after.vt_v < before.vt_v for before, after in zip(points, points[1:]))


@pytest.mark.simulation
def test_counted_corners_rise_with_iref_around_1khz(tt_run):
    points = [post.read_point(path) for path in post.run_files(tt_run)]
    counted = [point for point in points if not point.faults(SUPPLY_V)]
    result = post.summarize(points, SUPPLY_V)
    assert result.counted == len(counted)
    assert all(after.fc_hz > before.fc_hz for before, after in zip(counted, counted[1:]))
    assert any(0.5e3 <= point.fc_hz <= 2e3 for point in counted)
