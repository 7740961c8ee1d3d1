# -----------------------------------------------------------------------------
# bench_time.py    Wall time of each bench run of signoff run
# -----------------------------------------------------------------------------

"""Prints the wall time of every bench at every corner, and of every fault,
from the run folders that signoff run leaves under build/signoff. signoff
writes a run's command file as it starts it and its log as it ends, so
the time between the two is the run's wall time. Mismatch samples are
summed under their corner."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
SAMPLE = re.compile(r"^(\w+?)_sample_\d+$")


class BenchTimeError(RuntimeError):
    """A run folder without its log, or no run folder at all."""


def run_seconds(command):
    """Seconds between a run's command file and its log."""
    log = command.with_suffix("")
    if not log.is_file():
        raise BenchTimeError(f"{command.parent}: {command.name} has no {log.name}")
    return log.stat().st_mtime - command.stat().st_mtime


def folder_seconds(folder):
    """Wall time of one run folder: its command files' runs, end to end."""
    commands = sorted(Path(folder).glob("*.log.cmd"))
    if not commands:
        raise BenchTimeError(f"{folder}: no run in it")
    start = min(command.stat().st_mtime for command in commands)
    end = max(command.stat().st_mtime + run_seconds(command) for command in commands)
    return end - start


def bench_times(spec):
    """{bench: {corner: (seconds, runs)}} over spec/BENCH/CORNER folders."""
    times = defaultdict(dict)
    for folder in sorted(Path(spec).glob("*/*")):
        if not folder.is_dir():
            continue
        sample = SAMPLE.match(folder.name)
        corner = f"{sample.group(1)} samples" if sample else folder.name
        seconds, runs = times[folder.parent.name].get(corner, (0.0, 0))
        times[folder.parent.name][corner] = (seconds + folder_seconds(folder), runs + 1)
    if not times:
        raise BenchTimeError(f"{spec}: no bench run folders")
    return dict(times)


def fault_times(faults):
    """{fault: seconds} over faults/FAULT folders."""
    return {folder.name: folder_seconds(folder)
            for folder in sorted(Path(faults).glob("*")) if folder.is_dir()}


def table(times):
    """Markdown rows of bench times, corners in the usual order first."""
    corners = list(CORNERS)
    for columns in times.values():
        corners += [corner for corner in columns if corner not in corners]
    lines = ["| Bench | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 1) + "|"]
    for bench, columns in sorted(times.items()):
        cells = []
        for corner in corners:
            seconds, runs = columns.get(corner, (None, 0))
            if seconds is None:
                cells.append("")
            else:
                cells.append(f"{seconds:.0f} s" + (f" ({runs} runs)" if runs > 1 else ""))
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Wall time of the benches of signoff run.")
    parser.add_argument("folders", type=Path, nargs="+",
                        help="signoff output folders (build/signoff/NAME)")
    args = parser.parse_args(arguments)
    try:
        for folder in args.folders:
            print(f"== {folder}")
            print("\n".join(table(bench_times(folder / "spec"))))
            for fault, seconds in fault_times(folder / "faults").items():
                print(f"fault {fault}: {seconds:.0f} s")
    except (BenchTimeError, OSError) as error:
        print(f"bench_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
