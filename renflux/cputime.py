"""CPU time of each testbench in a sign-off run."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# ngspice's `rusage totaltime` in a deck, and the own line of the trim
# routine, the clamp's onset bench and the model testbench
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^(?:trim|clamp|model): ngspice used ([0-9.]+) s of CPU", re.M)


class TimeError(Exception):
    """A run's log holds no time."""


def run_seconds(log):
    """CPU seconds of one run, from its log. A deck reports once at its end."""
    text = Path(log).read_text(errors="replace")
    found = COMMAND.findall(text) or ANALYSIS.findall(text)
    if not found:
        raise TimeError(f"{log}: no CPU time in the log")
    return float(found[-1])


def bench_times(folder):
    """Seconds of every run under folder, grouped by testbench (the folder after spec/)."""
    times = defaultdict(list)
    for log in sorted(Path(folder).rglob("*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        parts = log.parts
        if "spec" not in parts or parts.index("spec") + 2 >= len(parts):
            continue
        times[parts[parts.index("spec") + 1]].append(run_seconds(log))
    if not times:
        raise TimeError(f"{folder}: no run logs")
    return dict(times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renflux.cputime")
    parser.add_argument("folder", help="a sign-off or simulation output folder")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.folder)
    except (TimeError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print(f"{'testbench':<16} {'runs':>5} {'mean s':>8} {'max s':>8} {'total s':>9}")
    for name, seconds in sorted(times.items()):
        print(f"{name:<16} {len(seconds):>5} {sum(seconds) / len(seconds):>8.1f} "
              f"{max(seconds):>8.1f} {sum(seconds):>9.1f}")
    total = sum(sum(seconds) for seconds in times.values())
    print(f"{'all':<16} {sum(len(seconds) for seconds in times.values()):>5} {'':>8} {'':>8} {total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
