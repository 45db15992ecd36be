"""Print the tanh-fit figures of the dc bench from the sweep in its run folder."""

import os
import sys
from pathlib import Path

from poisefilter.dcfit import FitError, fit_file


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dc_post: SIGNOFF_DIR is not set")
    try:
        result = fit_file(Path(folder) / "dc.dat")
    except FitError as error:
        sys.exit(f"dc_post: {error}")
    print(f"vl_v = {result.vl_v:.4f}")
    print(f"vl_small_v = {result.vl_small_v:.4f}")
    print(f"vos_mv = {1e3 * result.vos_v:.2f}")


if __name__ == "__main__":
    main()
