"""The summed ngspice time of each bench of a sign-off run, from the files that sign-off leaves in each run's folder.

A run's time is from its deck (run.sp, written as the run starts) to the last write of its log (run.log).
"""
from pathlib import Path


class RunTimesError(ValueError):
    pass


def bench_times(folder):
    """{bench: (runs, seconds)} for the folder of a sign-off run's spec check (build/signoff/NAME/spec)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunTimesError(f"{folder} is not a folder of sign-off runs")
    found = {}
    for deck in sorted(folder.glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.is_file():
            raise RunTimesError(f"{deck.parent} has a deck and no log: the run did not end")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise RunTimesError(f"{deck.parent} has a log older than its deck")
        bench = deck.parent.parent.name
        runs, total = found.get(bench, (0, 0.0))
        found[bench] = (runs + 1, total + seconds)
    if not found:
        raise RunTimesError(f"{folder} holds no run of a bench")
    return found


def render(found):
    lines = ["| Bench | Runs | Summed ngspice time (s) | Mean (s) |", "|---|---|---|---|"]
    for bench, (runs, seconds) in sorted(found.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds:.0f} | {seconds / runs:.1f} |")
    runs = sum(runs for runs, _ in found.values())
    lines.append(f"| all | {runs} | {sum(seconds for _, seconds in found.values()):.0f} | |")
    return "\n".join(lines) + "\n"
