"""One trial of the sizing table with some variables changed, through the section and tuning benches at one corner.

Usage: python benches/studies/sizing_variant.py TRIAL NAME '{"mg_length_um": 7.32}' [--corner tt]
                                                [--table benches/studies/sizing_trials.csv] [--stages]

With --stages the changed point runs the study's own stages (poisefilter.sizing.evaluate) instead, and every
constraint it reached is printed.
"""

import argparse
import csv
import json
import sys
from pathlib import Path

from poisefilter import sizing

TABLE = Path(__file__).resolve().parent / "sizing_trials.csv"


def trial_params(number, table=TABLE):
    with open(table) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                if row["trial"] == str(number)]
    if len(rows) != 1:
        raise SystemExit(f"{table}: {len(rows)} rows for trial {number}")
    return sizing.params_of(rows[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("trial", type=int)
    parser.add_argument("name")
    parser.add_argument("changes")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--stages", action="store_true")
    args = parser.parse_args(argv)

    params = trial_params(args.trial, args.table)
    changes = json.loads(args.changes)
    unknown = sorted(set(changes) - set(params))
    if unknown:
        parser.error(f"no variable named {', '.join(unknown)}")
    params.update(changes)

    corners, rows = sizing.limits()
    folder = Path("build/studies/variants") / args.name
    if args.stages:
        record = sizing.evaluate(sizing.Record(args.trial, params), folder, corners, rows)
        print(f"{args.name}: {sizing.describe(record)}")
        for constraint in record.constraints:
            value = constraint.note or f"{constraint.value:.4g}"
            print(f"{args.name}: {constraint.key} {value} (slack {constraint.slack:+.3f})")
        print(f"{args.name}: " + ", ".join(f"{key} {value}" for key, value in record.derived.items()))
        return 0 if record.failed is None else 1
    ota, section = sizing.sizes(params)
    va0 = section["operating_point"]["va0_v"]
    try:
        sizing.build(folder, ota, section)
        files = sizing.extract(folder)
        runner = sizing.Runner(folder, corners, params["vcm_v"], va0)
        figures = runner.section(files["fuse_section"], args.corner)
    except (sizing.TrialFailed, sizing.NoFigure) as error:
        print(f"{args.name}: {error}")
        return 1
    print(f"{args.name}: V_A0 {va0:g} V, " + ", ".join(
        f"{name} {figures[name]:.4g}" for name in ("iref_na", "q_ss", "idd_na", "dc_gain_db", "gain_drop_db",
                                                   "v1_max_v")))
    try:
        tuning = runner.tuning(files["fuse_section"], args.corner)
        print(f"{args.name}: fc_min_hz {tuning['fc_min_hz']:.4g}, fc_max_hz {tuning['fc_max_hz']:.4g}")
    except (sizing.TrialFailed, sizing.NoFigure) as error:
        print(f"{args.name}: {str(error).splitlines()[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
