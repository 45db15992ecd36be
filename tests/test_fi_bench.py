import math
import subprocess
from pathlib import Path

import pytest

from poisefilter import spice

from decklog import figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fi"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def bench_deck(bench, cells):
    return spice.bench_deck((ROOT / "benches" / bench).read_text(), cells, "tt", 27)


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    spice.run(folder, bench_deck("fi.sp", [CASES / "rc_follower.spice"]), ["fi_tran.dat"])
    return figures(folder)


@pytest.fixture(scope="module")
def ota_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    cells = [ROOT / "views" / "wlr_ota.spice", ROOT / "views" / "follower_integrator.spice"]
    spice.run(folder, bench_deck("fi.sp", cells), ["fi_tran.dat"])
    return figures(folder)


# second simulation: an RC with the same corner

@pytest.mark.simulation
def test_noise_integration_gives_kt_over_c_of_an_rc(rc_run):
    # one pole at 1 kHz integrated from 1 Hz to 1 MHz keeps 99.87 % of kT/C
    corner, low, high = 1e3, 1.0, 1e6
    share = 2 / math.pi * (math.atan(high / corner) - math.atan(low / corner))
    expected_mv = 1e3 * math.sqrt(BOLTZMANN * (27 + KELVIN) / 1e-12 * share)
    assert expected_mv == pytest.approx(0.0643, abs=0.0001)
    assert rc_run["vn_rms_mv"] == pytest.approx(expected_mv, rel=0.02)


@pytest.mark.simulation
def test_admittance_reads_the_rc(rc_run):
    assert rc_run["c_pf"] == pytest.approx(1.0, rel=0.005)
    assert rc_run["gm_ns"] == pytest.approx(1e9 / 159.155e6, rel=0.005)
    assert rc_run["phase_deg"] == pytest.approx(-45, abs=0.01)


def bias_search(bench):
    """The deck lines from the title to the end of the I_ref search, with the bench's name in its message."""
    text = (ROOT / "benches" / bench).read_text()
    search = text[text.index("\n"):text.index("\nelse\n")]
    return search.replace(f"{bench.split('.')[0]}: no 1 kHz corner", "BENCH: no 1 kHz corner")


def test_range_bench_biases_like_the_fi_bench():
    fi, range_ = bias_search("fi.sp"), bias_search("range.sp")
    assert "BENCH: no 1 kHz corner" in fi
    # range has no admittance run, so it has no test current on OUT
    test_current = "* test current into OUT, switched on for the admittance run only\nIOUT 0 OUT dc 0 ac 0\n\n"
    assert test_current in fi
    assert range_ == fi.replace(test_current, "")


@pytest.mark.simulation
def test_a_search_that_misses_prints_no_figure(tmp_path):
    spice.run(tmp_path, bench_deck("fi.sp", [CASES / "rc_follower_10khz.spice"]), [])
    log = (tmp_path / "deck.log").read_text()
    assert "fi: no 1 kHz corner between 0.3 nA and 100 nA of I_ref" in log
    assert not figures(tmp_path)
    assert not (tmp_path / "fi_tran.dat").exists()


# hand evaluation of eq. (5) from what the bench printed

@pytest.mark.simulation
def test_n_eff_is_eq5_of_the_printed_figures(ota_run):
    noise = ota_run["vn_rms_mv"] * 1e-3
    load = ota_run["c_pf"] * 1e-12
    assert ota_run["n_eff"] == pytest.approx(noise ** 2 * load / (CHARGE * ota_run["vl_v"]), rel=0.002)
    assert ota_run["vl_v"] == pytest.approx(ota_run["iref_na"] / ota_run["gm_ns"], rel=0.002)


# second simulation: the searched I_ref puts -45 degrees at 1 kHz

@pytest.mark.simulation
def test_searched_bias_puts_the_corner_at_1khz(ota_run, tmp_path):
    deck = bench_deck("fi.sp", [ROOT / "views" / "wlr_ota.spice", ROOT / "views" / "follower_integrator.spice"])
    control = deck.index(".control")
    sweep = deck[:control] + "\n".join([
        ".control",
        f"alter @iref[dc] = {ota_run['iref_na'] * 1e-9:.6e}",
        "ac dec 400 100 10k",
        "let phase = 180 / pi * ph(v(out))",
        "meas ac corner_hz when phase = -45",
        ".endc",
        ".end",
    ])
    spice.run(tmp_path, sweep, [])
    log = (tmp_path / "deck.log").read_text()
    corner = next(float(line.split("=")[1].split()[0]) for line in log.splitlines()
                  if line.startswith("corner_hz"))
    assert corner == pytest.approx(1e3, rel=0.01)


# where Magic puts the VSS tap area

SUPPLIES = {"VDD", "VSS"}


def large_junctions(netlist, limit_um2=20.0):
    """(net, body, line) of every transistor terminal that carries a source or drain area above the limit."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or "fet" not in line:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        for key, net in (("ad", words[1]), ("as", words[3])):
            if key in values and float(values[key]) > limit_um2:
                found.append((net, words[4], line))
    return found


@pytest.mark.simulation
@pytest.mark.parametrize("cell", ["wlr_ota", "follower_integrator", "fuse_section"])
def test_tap_area_is_lumped_between_the_supplies(cell):
    """Magic gives the p+ tap area of VSS to one transistor terminal. Its body must be a supply (the VDD-well
    sink of the OTA, or a VSS dummy of the fuse stripes), never a signal well such as MB2's. The fuse stripes'
    drains are lumped the same way onto their own nets, which is their true area."""
    if not (ROOT / "build" / "gds" / f"{cell}.gds").is_file():
        pytest.fail(f"build/gds/{cell}.gds is missing; run make first")
    result = subprocess.run(["signoff", "extract", "signoff/poisefilter.toml", cell], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    lumps = [(body, line) for net, body, line in large_junctions(ROOT / "build" / "extracted" / f"{cell}.spice")
             if net == "VSS"]
    assert lumps, "no lumped tap area found, so the extraction has changed"
    assert all(body in SUPPLIES for body, _ in lumps), lumps


def test_large_junction_finder_reads_bodies(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text("\n".join([
        "X1 VSS m VSS OUT sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=183.4 ps=1.27k w=1 l=1",
        "X2 VSS VDD VSS VDD sky130_fd_pr__pfet_01v8_lvt ad=20.01 pd=1.42 as=0 ps=0 w=0.42 l=0.5",
        "X3 a b c VSS sky130_fd_pr__nfet_01v8_lvt ad=20 as=19.9 w=1 l=1",
        "C1 OUT VSS 1f",
    ]))
    assert [(net, body) for net, body, _ in large_junctions(netlist)] == [("VSS", "OUT"), ("VSS", "VDD")]
