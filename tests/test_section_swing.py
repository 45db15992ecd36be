import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poisefilter import spice

from decklog import figures

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "section.sp"
POST = ROOT / "benches" / "section_post.py"
CELLS = [ROOT / "views" / "fuse_section.spice"]
sys.path.insert(0, str(ROOT / "benches"))

import section_post  # noqa: E402

LONG_STOP_S = 30e-3
AGREEMENT_V = 0.02


def long_deck(iref_na, tone_hz):
    """The section bench's fixture at a fixed I_ref, driven at 200 mV rms at one tone for LONG_STOP_S."""
    text = BENCH.read_text()
    fixture = text[:text.index("\n.control\n") + 1]
    biased = fixture.replace("IREF VT VSS 3n", f"IREF VT VSS {iref_na:.6g}n", 1)
    amplitude = 0.2 * math.sqrt(2)
    driven = biased.replace("VIN VIN 0 dc {vcm} ac 1 sin({vcm} 0 1k)",
                            f"VIN VIN 0 dc {{vcm}} sin({{vcm}} {amplitude:.9g} {tone_hz:.9g})", 1)
    assert driven.count(f"{iref_na:.6g}n") == 1 and driven.count(f"{tone_hz:.9g})") == 1
    step = 1 / (200 * tone_hz)
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g} {LONG_STOP_S:g} 0 {step:.6g}",
        "wrdata swing.dat v(vin) v(v1)",
        ".endc",
        ".end",
    ]
    return spice.bench_deck(driven + "\n".join(control) + "\n", CELLS, "tt", 27)


def last_periods(path, tone_hz, periods=2):
    data = spice.read_wrdata(path, ("time", "v(vin)", "v(v1)"))
    return data[data[:, 0] >= data[-1, 0] - periods / tone_hz]


# V1's settled swing in the bench against a run three times as long

@pytest.mark.simulation
def test_v1_swing_agrees_with_a_long_run(tmp_path):
    bench = tmp_path / "bench"
    spice.run(bench, spice.bench_deck(BENCH.read_text(), CELLS, "tt", 27), ["section_thd.dat"])
    printed = figures(bench)
    result = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(bench)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    post = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}

    # the tone whose 200 mV file holds each extreme
    tones = [section_post.read_tone(bench / f"section_200mv_{index}.dat", 200) for index in range(section_post.TONES)]
    assert tones[-1].frequency_hz == pytest.approx(printed["fpk_hz"], rel=1e-6)
    lowest = min(tones, key=lambda tone: tone.v1.least_v)
    highest = max(tones, key=lambda tone: tone.v1.greatest_v)

    long_runs = {}
    for tone in {lowest.frequency_hz, highest.frequency_hz}:
        folder = tmp_path / f"long_{tone:.0f}hz"
        spice.run(folder, long_deck(printed["iref_na"], tone), ["swing.dat"])
        window = last_periods(folder / "swing.dat", tone)
        assert np.ptp(window[:, 1]) == pytest.approx(2 * 0.2 * math.sqrt(2), rel=1e-3)
        long_runs[tone] = window[:, 2]

    least = long_runs[lowest.frequency_hz].min()
    greatest = long_runs[highest.frequency_hz].max()
    print(f"v1 least {least:.5f} V long against {post['v1_min_v']} V, greatest {greatest:.5f} V against "
          f"{post['v1_max_v']} V, at {lowest.frequency_hz:g} Hz and {highest.frequency_hz:g} Hz")
    assert post["v1_min_v"] == pytest.approx(least, abs=AGREEMENT_V)
    assert post["v1_max_v"] == pytest.approx(greatest, abs=AGREEMENT_V)
