"""Clamp onset spread over mismatch."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from renflux.waveform import MeasureError

FIGURES = ("code", "onset_v", "release_v", "hysteresis_mv")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SAMPLE = re.compile(r"sample_(\d+)$")


def sample_figures(log):
    """Figures that one run printed, by name. Each must be there exactly once."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from error
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        if name in found:
            raise MeasureError(f"{log}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise MeasureError(f"{log}: garbled {name} ({value!r})") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        failed = [line for line in text.splitlines() if "failed" in line]
        reason = f" ({failed[-1].strip()[:200]})" if failed else ""
        raise MeasureError(f"{log}: no {', '.join(missing)}{reason}")
    if not all(math.isfinite(found[name]) for name in FIGURES):
        raise MeasureError(f"{log}: a figure is not finite")
    return found


def collect(folder):
    """Figures of every mismatch sample of the clamp bench under folder, in sample order.

    A sample without its figures fails the whole summary, so that the record
    never holds a partial spread.
    """
    runs = [path for path in Path(folder).glob("spec/clamp/*") if SAMPLE.search(path.name)]
    if not runs:
        raise MeasureError(f"{folder}: no mismatch sample of the clamp bench")
    runs.sort(key=lambda path: int(SAMPLE.search(path.name).group(1)))
    samples, errors = [], []
    for run in runs:
        try:
            samples.append(sample_figures(run / "command.log"))
        except MeasureError as error:
            errors.append(str(error))
    if errors:
        raise MeasureError(f"{len(errors)} of {len(runs)} samples gave no figures, first: {errors[0]}")
    return samples


def spread(samples):
    """Least, greatest, mean and standard deviation of each figure."""
    stats = {}
    for name in FIGURES:
        values = np.array([sample[name] for sample in samples])
        stats[name] = {"min": float(values.min()), "max": float(values.max()), "mean": float(values.mean()),
                       "sigma": float(values.std(ddof=1)) if len(values) > 1 else 0.0}
    return stats


def record_text(folder, count, stats):
    lines = ["# Clamp onset and release over mismatch, run outside CI by `make clamp-mismatch`",
             f"# Each sample is trimmed at 27 C and read at tt and 27 C. Summary of {folder}",
             "# written by renflux/clamp_mismatch.py.", f"samples = {count}"]
    for name in FIGURES:
        lines += ["", f"[{name}]"]
        lines += [f"{key} = {value:.8g}" for key, value in stats[name].items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renflux.clamp_mismatch")
    parser.add_argument("folder", help="output folder of the mismatch run")
    parser.add_argument("record", help="TOML file to write")
    args = parser.parse_args(argv)
    try:
        samples = collect(args.folder)
        print(f"clamp_mismatch: read {len(samples)} samples from {args.folder}")
        stats = spread(samples)
        Path(args.record).write_text(record_text(args.folder, len(samples), stats))
    except (MeasureError, OSError) as error:
        print(f"clamp_mismatch: failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"clamp_mismatch: {name} from {stats[name]['min']:.6g} to {stats[name]['max']:.6g}")
    print(f"clamp_mismatch: wrote {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
