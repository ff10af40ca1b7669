"""Summary of the cold starts at a reduced transducer current."""

import sys
from pathlib import Path

from renflux import rectifier
from renflux.cputime import TimeError, run_seconds
from renflux.waveform import MeasureError, cycle_bounds, mean, read_wrdata, spice_number, whole_cycles

FREQ = 120.0
RREC = 12e3
CREC = 10e-6
MEASURED = 3
SETTLED = 5
MIN_GATED_PCT = 95.0


def wake_cycle(pulses):
    """Index of the first cycle from which both switches close exactly once a cycle, or None.

    pulses holds one (switch 1, switch 2) pair of gate pulse counts for each cycle.
    """
    for index in range(len(pulses)):
        if all(tuple(pair) == (1, 1) for pair in pulses[index:]):
            return index
    return None


def cold_start(data, rrec=RREC, crec=CREC, freq=FREQ):
    """Output, spread, efficiency, pulses and wake of one cold start, over its last cycles."""
    count = whole_cycles(data["time"], freq, rectifier.PHASE_DEG)
    if count < SETTLED:
        raise MeasureError(f"the run holds {count} whole cycles, fewer than {SETTLED}")
    cycles = cycle_bounds(freq, 0, count, rectifier.PHASE_DEG)
    means = [mean(data["time"], data["v(vrec)"], *cycle) for cycle in cycles]
    result = {"cycles": count, "vrec_v": sum(means[-MEASURED:]) / MEASURED}
    result["spread_pct"] = 100.0 * (max(means[-SETTLED:]) - min(means[-SETTLED:])) / result["vrec_v"]
    pulses = [[rectifier.gate_pulses(data, switch, *cycle) for switch in range(2)] for cycle in cycles]
    wake = wake_cycle(pulses)
    result["wake_cycle"] = None if wake is None else wake + 1
    result["wake_v"] = None if wake is None else means[wake]
    last = [count for pair in pulses[-MEASURED:] for count in pair]
    result["pulses_min"], result["pulses_max"] = min(last), max(last)
    figures = dict(rectifier.efficiency(data, rrec, crec, freq, count - MEASURED)[:4])
    result.update(figures)
    result["active"] = result["pulses_min"] == result["pulses_max"] == 1 and \
        figures["gated_share_pct"] >= MIN_GATED_PCT
    return result


def summary_line(folder):
    """CPU seconds and one summary line of a run folder, or the reason it gave none."""
    runs = sorted(Path(folder).glob("spec/minimum_start/*/minimum_start.dat"))
    if not runs:
        return None, "no waveform, see the run's log"
    try:
        seconds = run_seconds(runs[0].parent / "run.log")
    except (TimeError, OSError):
        seconds = None
    try:
        found = cold_start(read_wrdata(runs[0], rectifier.VECTORS))
    except MeasureError as error:
        return seconds, f"measure failed: {error}"
    woke = (f"{found['wake_cycle']:4d} {found['wake_v']:7.3f}" if found["wake_cycle"] is not None
            else f"{'-':>4} {'-':>7}")
    return seconds, (f"{found['cycles']:6d} {found['vrec_v']:8.3f} {found['spread_pct']:7.2f} "
                     f"{found['pce_pct']:6.1f} {found['vce_pct']:6.1f} "
                     f"{found['pulses_min']:>3d}..{found['pulses_max']} {found['gated_share_pct']:7.2f} "
                     f"{woke} {'yes' if found['active'] else 'no':>6}")


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if "--" not in args or len(args) < 4:
        print("usage: python3 -m renflux.minimum OUT CORNER... -- CURRENT...", file=sys.stderr)
        return 2
    split = args.index("--")
    out, corners = Path(args[0]), args[1:split]
    currents = sorted(set(args[split + 1:]), key=spice_number)
    print("Cold start from an empty Crec, 12 kOhm, mid code 1000, every cell extracted")
    print("vrec_v, PCE, VCE, gate pulses per switch and cycle and gated share over the last three cycles;")
    print("spread over the last five cycles; wake is the first cycle from which both gates pulse once a cycle")
    print(f"{'corner':<6} {'ip':>5} {'cycles':>6} {'vrec_v':>8} {'spread%':>7} {'pce%':>6} {'vce%':>6} "
          f"{'pulses':>6} {'gated%':>7} {'wake':>4} {'at_V':>7} {'active':>6} {'cpu_s':>6}")
    total = 0.0
    for corner in corners:
        for current in currents:
            name = f"{corner}_{current}"
            if not (out / f"{name}.log").exists():
                continue
            seconds, line = summary_line(out / name)
            total += seconds or 0.0
            cpu = f"{seconds:6.0f}" if seconds is not None else f"{'-':>6}"
            print(f"{corner:<6} {current:>5} {line} {cpu}")
    print(f"ngspice CPU time of these runs: {total / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
