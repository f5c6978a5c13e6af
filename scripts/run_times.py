"""Wall time of every simulation of a signoff run, by bench, for the README's CPU table.

Each run folder holds the deck that signoff wrote (run.sp) and ngspice's log (run.log), so a run's
time is the log's last change less the deck's. With one ngspice thread a run and no more runs than
cores, that is the run's CPU time. A command bench's folder holds the header that signoff wrote and
the command's log instead, and its time is taken from those two in the same way.

Usage: python3 scripts/run_times.py build/signoff/devrix [build/signoff/core ...]
"""

import os
import sys


def run_minutes(folder):
    """Minutes of each run of each bench, as {bench: [minutes, ...]}."""
    spec = os.path.join(folder, "spec")
    times = {}
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            deck = os.path.join(bench_folder, run, "run.sp")
            log = os.path.join(bench_folder, run, "run.log")
            if not os.path.exists(deck):
                deck = os.path.join(bench_folder, run, "header.spice")
                log = os.path.join(bench_folder, run, "command.log")
            if not os.path.exists(deck):
                continue
            if not os.path.exists(log):
                raise FileNotFoundError(f"{log} is missing")
            seconds = os.path.getmtime(log) - os.path.getmtime(deck)
            times.setdefault(bench, []).append(seconds / 60)
    if not times:
        raise FileNotFoundError(f"no run folders under {spec}")
    return times


def table(folders):
    lines = ["| Bench | Runs | Minutes each | Minutes in all |", "|---|---|---|---|"]
    for folder in folders:
        for bench, minutes in run_minutes(folder).items():
            lines.append(f"| {bench} | {len(minutes)} | {min(minutes):.2f} to {max(minutes):.2f} | {sum(minutes):.1f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        print(table(sys.argv[1:] or ["build/signoff/devrix"]))
    except OSError as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)
