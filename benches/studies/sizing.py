"""Seeded sizing study of the fuse section (Optuna TPE), one run folder per trial.

Usage: python benches/studies/sizing.py [--trials 320] [--seed 17] [--workers 7] [--out build/studies/sizing]
                                        [--table doc/sizing_trials.csv]

Trial 0 is the point drawn before the study.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import optuna

from poisefilter import sizing

GENERATOR = "benches/studies/sizing.py"


def tell(study, trial, record):
    if record.failed:
        study.tell(trial, state=optuna.trial.TrialState.FAIL)
    else:
        study.tell(trial, record.score)


def run_study(trials, seed, workers, out, evaluate=sizing.evaluate, log=print):
    """Trials asked in a window of twice the worker count and told back in trial order.

    Trial k is asked just after trial k - window is told, so the sampler sees the same history whatever order
    the runs finish in, and the same seed and trial count give the same study."""
    corners, rows = sizing.limits()
    study = optuna.create_study(direction="maximize", sampler=optuna.samplers.TPESampler(seed=seed, multivariate=True))
    study.enqueue_trial(sizing.DRAWN)
    window = 2 * workers
    running, records = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while len(records) < trials:
            while len(records) + len(running) < trials and len(running) < window:
                trial = study.ask()
                record = sizing.Record(trial.number, sizing.suggest(trial))
                future = pool.submit(evaluate, record, Path(out) / f"trial_{trial.number:04d}", corners, rows)
                running[trial.number] = (trial, record, future)
            trial, record, future = running.pop(len(records))
            future.result()
            tell(study, trial, record)
            records.append(record)
            log(sizing.describe(record))
    return study, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trials", type=int, default=320)
    parser.add_argument("--seed", type=int, default=17)
    parser.add_argument("--workers", type=int, default=min(7, os.cpu_count() or 1))
    parser.add_argument("--out", default="build/studies/sizing")
    parser.add_argument("--table", default="doc/sizing_trials.csv")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= (os.cpu_count() or 1):
        parser.error(f"--workers must lie between 1 and the machine's {os.cpu_count()} cores")

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    _, records = run_study(args.trials, args.seed, args.workers, args.out, log=lambda line: print(line, flush=True))
    sizing.write_table(args.table, records, f"{GENERATOR} --trials {args.trials} --seed {args.seed}")

    core_min = sum(record.core_s for record in records) / 60
    print(f"{len(records)} trials, {core_min:.0f} core-minutes of ngspice")
    best = sizing.best_feasible(records)
    if best:
        print(f"best feasible: {sizing.describe(best)}")
        return 0
    nearest = sizing.least_miss(records)
    print("no feasible trial" + (f"; least miss: {sizing.describe(nearest)}" if nearest else ", and none ran"))
    return 0 if nearest else 1


if __name__ == "__main__":
    sys.exit(main())
