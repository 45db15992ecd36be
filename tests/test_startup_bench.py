import math
import os
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

from poisefilter import spice
from poisefilter.build import load

from decklog import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "startup"
POST = ROOT / "benches" / "startup_post.py"

SEARCH_MARKER = "* I_ref for -90 degrees"
MESSAGE = "no -90 degree crossing at 1 kHz"
VCM_V = load("wlr_ota")["operating_point"]["vcm_v"]


def bench_deck(cells, process="tt", temp_c=27):
    return spice.bench_deck((ROOT / "benches" / "startup.sp").read_text(), cells, process, temp_c)


def post(folder):
    return subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def settle_ms(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    name, _, value = result.stdout.strip().partition(" = ")
    assert name == "settle_ms", result.stdout
    return float(value)


# fixture and bias search shared with the section bench

def fixture_and_search(bench):
    """The deck lines after the title up to the no-crossing message, with the bench's name taken out of it."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    messages = [k for k, line in enumerate(lines) if MESSAGE in line]
    assert len(messages) == 1, f"{bench}: {len(messages)} no-crossing messages"
    block = lines[1:messages[0] + 1]
    assert sum(line.startswith(SEARCH_MARKER) for line in block) == 1, f"{bench}: no single search comment"
    assert sum(line.strip() == ".control" for line in block) == 1, f"{bench}: no single .control"
    assert any(line.startswith("xdut ") for line in block), f"{bench}: no xdut"
    name = bench.removesuffix(".sp")
    prefix = f'  echo "{name}: {MESSAGE}'
    assert block[-1].startswith(prefix), f"{bench}: the message does not name the bench"
    block[-1] = block[-1].replace(prefix, f'  echo "BENCH: {MESSAGE}', 1)
    return block


def test_startup_bench_biases_like_the_section_bench():
    assert fixture_and_search("startup.sp") == fixture_and_search("section.sp")


# gm-C ladder with both corners at 1 kHz

def ladder_settle_ms(step_v=VCM_V):
    """Two equal poles at 1 kHz driven by a step to V_CM: V_CM (1 + x) exp(-x) = 10 mV with x = t / tau."""
    tau = 1 / (2 * math.pi * 1e3)
    x = brentq(lambda x: (1 + x) * math.exp(-x) - 0.01 / step_v, 1, 20)
    return 1e3 * tau * x


@pytest.fixture(scope="module")
def ladder_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ladder")
    spice.run(folder, bench_deck([CASES / "gm_ladder.spice"]), ["startup.dat"])
    return folder


def test_hand_value_of_the_ladder():
    assert ladder_settle_ms(0.7) == pytest.approx(0.9909, abs=0.0001)
    assert ladder_settle_ms(0.97) == pytest.approx(1.0509, abs=0.0001)


@pytest.mark.simulation
def test_ladder_settles_at_its_hand_value(ladder_run):
    # The bias copy takes about 20 us to bring VDD - VT down to 0.4 V, which makes the run about 1.3 % late.
    assert settle_ms(ladder_run) == pytest.approx(ladder_settle_ms(), rel=0.03)


@pytest.mark.simulation
def test_ladder_figures(ladder_run):
    printed = figures(ladder_run)
    assert printed["vop_v"] == pytest.approx(VCM_V, abs=1e-6)
    assert 0.1 < printed["iref_na"] < 100


# latch that powers up in the state .op does not find

# .op holds Q at VDD through the switch's 1 kohm against 1 Mohm, and VOUT takes 0.1 of it above V_CM
LATCH_V = 0.1 * 1.5 * 1e6 / (1e6 + 1e3)


@pytest.mark.simulation
def test_latch_that_powers_up_low_prints_no_figure(tmp_path):
    spice.run(tmp_path, bench_deck([CASES / "gm_ladder_latch.spice"]), ["startup.dat"])
    vop_v = VCM_V + LATCH_V
    assert figures(tmp_path)["vop_v"] == pytest.approx(vop_v, abs=1e-5)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"VOUT ends -149.8 mV from its .op value of {vop_v:.6g} V" in result.stderr


# no crossing

@pytest.mark.simulation
def test_a_search_that_misses_prints_no_figure(tmp_path):
    spice.run(tmp_path, bench_deck([CASES / "gm_ladder_10khz.spice"]), [])
    log = (tmp_path / "deck.log").read_text()
    assert "startup: no -90 degree crossing at 1 kHz between 0.1 nA and 100 nA of I_ref" in log
    assert not figures(tmp_path)
    assert not (tmp_path / "startup.dat").exists()


# drawn section

@pytest.mark.simulation
def test_fuse_section_settles_at_tt_27c(tmp_path):
    spice.run(tmp_path, bench_deck([ROOT / "views" / "fuse_section.spice"]), ["startup.dat"])
    printed = figures(tmp_path)
    assert VCM_V - 0.1 < printed["vop_v"] < VCM_V + 0.1
    assert settle_ms(tmp_path) < 20
