"""Print the output THD of the fi bench from the transient in its run folder."""

import os
import sys
from pathlib import Path

from poisefilter.spectrum import SpectrumError, figure, harmonics, thd_pct
from poisefilter.spice import read_wrdata

FREQUENCY_HZ = 1e3
PERIODS = 2

COLUMNS = ("time", "v(in)", "v(out)")


def measure(path):
    data = read_wrdata(path, COLUMNS, SpectrumError)
    try:
        return thd_pct(harmonics(data[:, 0], data[:, 2], FREQUENCY_HZ, PERIODS))
    except SpectrumError as error:
        raise SpectrumError(f"{path}: v(out): {error}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("fi_post: SIGNOFF_DIR is not set")
    try:
        thd = measure(Path(folder) / "fi_tran.dat")
    except SpectrumError as error:
        sys.exit(f"fi_post: {error}")
    print(f"thd_pct = {figure(thd)}")


if __name__ == "__main__":
    main()
