from pathlib import Path

import numpy as np
import pytest

from poisefilter import spice
from poisefilter.build import load
from poisefilter.spice import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "views" / "wlr_ota.spice"]
VCM_V = load("wlr_ota")["operating_point"]["vcm_v"]


def bench_deck(bench):
    return spice.bench_deck((ROOT / "benches" / bench).read_text(), CELLS, "tt", 27)


def printed(folder, name):
    for line in (Path(folder) / "deck.log").read_text().splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise AssertionError(f"{name} is not printed")


# second simulation: the open-loop crossing with OUT and INN held where the follower put them

@pytest.mark.simulation
def test_follower_offset_is_the_open_loop_crossing(tmp_path):
    spice.run(tmp_path / "bench", bench_deck("offset.sp"), [])
    vos_mv = printed(tmp_path / "bench", "vos_mv")
    assert 5 < abs(vos_mv) < 100, "the systematic offset should show at tt"

    deck = bench_deck("offset.sp")
    vout = VCM_V + vos_mv * 1e-3
    sweep = deck[:deck.index(".control")].replace(
        "xdut VDD VSS INP OUT OUT VT G1 G2 PM wlr_ota",
        f"VOUT OUT 0 {vout:.6f}\nxdut VDD VSS INP OUT OUT VT G1 G2 PM wlr_ota")
    sweep += "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                        f"dc VINP {vout - 0.2:.6f} {vout + 0.2:.6f} 0.5m", "wrdata sweep.dat i(vout)",
                        ".endc", ".end"])
    spice.run(tmp_path / "sweep", sweep, ["sweep.dat"])
    data = read_wrdata(tmp_path / "sweep" / "sweep.dat", ("v-sweep", "i(vout)"))
    crossing = np.flatnonzero(np.diff(np.sign(data[:, 1])))
    assert len(crossing) == 1
    pair = data[crossing[0]:crossing[0] + 2]
    pair = pair[np.argsort(pair[:, 1])]
    inp = np.interp(0, pair[:, 1], pair[:, 0])
    assert vos_mv == pytest.approx((vout - inp) * 1e3, abs=0.2)
