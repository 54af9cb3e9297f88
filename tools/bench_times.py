#!/usr/bin/env python3
"""Bench run times from a sign-off run folder."""

import argparse
import sys
from pathlib import Path


class TimeError(RuntimeError):
    pass


def run_seconds(run_dir):
    """Seconds from a run's command file to the end of its log, for a deck or a command bench."""
    for name in ("run.log", "command.log"):
        command = run_dir / f"{name}.cmd"
        log = run_dir / name
        if command.is_file() or log.is_file():
            break
    for path in (command, log):
        if not path.is_file():
            raise TimeError(f"{run_dir}: no {path.name}")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{run_dir}: {log.name} is older than {command.name}")
    return seconds


def bench_times(spec_dir):
    """Bench name -> (runs, total seconds, longest run seconds)."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise TimeError(f"{spec_dir}: not found")
    times = {}
    for bench_dir in sorted(path for path in spec_dir.iterdir() if path.is_dir()):
        runs = [run_seconds(run_dir) for run_dir in sorted(bench_dir.iterdir()) if run_dir.is_dir()]
        if not runs:
            raise TimeError(f"{bench_dir}: no runs")
        times[bench_dir.name] = (len(runs), sum(runs), max(runs))
    if not times:
        raise TimeError(f"{spec_dir}: no benches")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the run time of each bench of a sign-off run.")
    parser.add_argument("spec_dir", nargs="?", default="build/signoff/vco/spec")
    args = parser.parse_args(argv)
    times = bench_times(args.spec_dir)
    print(f"{'bench':10} {'runs':>5} {'seconds':>9} {'longest':>9}")
    for bench, (runs, seconds, longest) in times.items():
        print(f"{bench:10} {runs:5d} {seconds:9.0f} {longest:9.0f}")
    runs = sum(entry[0] for entry in times.values())
    seconds = sum(entry[1] for entry in times.values())
    print(f"{'total':10} {runs:5d} {seconds:9.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TimeError as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        sys.exit(1)
