"""Clamp onset trim routine."""

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from renflux.trim import (OPEN_OHM, TRIM_OHM, Ngspice, SimulationError, environment, falling_edges,
                          nearer_code, pwl)
from renflux.waveform import MeasureError, print_figures, read_wrdata, spice_number

# The tester trims at 27 C to the code whose onset lies nearest 1.72 V
TARGET_V = 1.72
TOP_CODE = 31
TRIM_TEMP = 27.0
BITS = (4, 3, 2, 1, 0)

# The shunt counts as on above 10 uA, CLAMP as high above half of VREC.
# A state that lasts under 1 us is dropped, because the extracted clamp
# turns on with a dip of about 20 ns in the shunt current and in CLAMP,
# which is one edge. The release chatter of the schematic holds each state
# for 5 us or more.
SHUNT_ON_A = 10e-6
MIN_STATE_S = 1e-6

# Trim read: a ramp up at 20 V/s, which reads within about 1 mV of a
# static one. A DC sweep was tried first and needed gmin stepping at about
# one point in ten, because of the 5 V nfets of the reference, and showed
# false CLAMP edges.
TRIM_START_V = 1.40
TRIM_STOP_V = 2.00
TRIM_V_PER_S = 20.0
TRIM_STEP_S = 20e-6

# The first read spans the whole window. Later ones span 60 mV either side
# of the onset that the nearest known code predicts, since code c sets
# 8 + c output units and the onset moves by about 0.265 V times the log of
# their ratio at 27 C. A read that finds no edge in its span is repeated
# over the whole window.
UNIT_OFFSET = 8
TRIM_SLOPE_V = 0.265
TRIM_MARGIN_V = 60e-3

# Corner read: a ramp up and down at 2 V/s around the onset read at 27 C.
# Its delay adds well under a millivolt. The span covers the onset's drift
# from 27 C to either end of the temperature range, and the hysteresis.
RAMP_V_PER_S = 2.0
RAMP_BELOW_V = 40e-3
RAMP_ABOVE_V = 25e-3
RAMP_STEP_S = 50e-6

# Steps of the forced VREC for the delays
STEP_LOW_V = 1.60
STEP_HIGH_V = 1.80
STEP_AT_S = 100e-6
STEP_EDGE_S = 1e-6
STEP_HOLD_S = 500e-6
STEP_MAX_S = 2e-6

# Source, strap and pins as in the IP. The slow ramp sees the IP's 10 uF
# on VREC. The trim ramp and the steps see 1 uF, so that VREC follows the
# forced voltage within 20 uV on the ramp and within a couple of
# microseconds after a step.
SOURCE_OHM = 1
REC_F = 10e-6
FAST_REC_F = 1e-6
STRAP_OHM = 2
STRAP_F = 50e-15
FLAG_F = 50e-15

VECTORS = ["v(vrec)", "v(clamp)", "i(vshunt)"]


def edges(time, values, level, start, stop, rising):
    """Times in [start, stop] at which values cross level in one direction."""
    if rising:
        return falling_edges(time, -np.asarray(values), -np.asarray(level), start, stop)
    return falling_edges(time, values, level, start, stop)


def crossings(time, values, level, start, stop):
    """Rises and falls of values through level in [start, stop], as (time, rising) in order.

    A state shorter than MIN_STATE_S is dropped with the crossing that began it.
    """
    found = sorted([(moment, True) for moment in edges(time, values, level, start, stop, rising=True)] +
                   [(moment, False) for moment in edges(time, values, level, start, stop, rising=False)])
    kept = []
    for moment, rising in found:
        if kept and moment - kept[-1][0] < MIN_STATE_S:
            kept.pop()
        else:
            kept.append((moment, rising))
    return kept


def one_edge(found, what):
    """The single edge of a read where exactly one is expected."""
    if not found:
        raise MeasureError(f"{what}: no edge")
    if len(found) > 1:
        moments = ", ".join(f"{moment:.6g}" for moment in found)
        raise MeasureError(f"{what}: {len(found)} edges where one is expected (at {moments})")
    return found[0]


def no_edge(found, what):
    if found:
        raise MeasureError(f"{what}: {len(found)} edge(s) where none is expected (first at {found[0]:.6g})")


def trim_onset(data, stop):
    """Forced VREC at which CLAMP rises on the ramp up of a trim read.

    The forced voltage is read, not VREC, because VREC drops by the shunt
    current once the clamp is on. Returns -inf when CLAMP is high from the
    start and +inf when it never rises.
    """
    time = data["time"]
    level = 0.5 * data["v(vrec)"]
    flag = data["v(clamp)"]
    end = float(time[-1])
    if end < stop * (1 - 1e-6):
        raise MeasureError(f"the trim ramp stops at {end:.6g} s, short of {stop:.6g} s")
    found = crossings(time, flag, level, time[0], end)
    no_edge([moment for moment, rising in found if not rising], "CLAMP falling on the trim ramp")
    rises = [moment for moment, rising in found if rising]
    if flag[0] > level[0]:
        no_edge(rises, "CLAMP rising after it started high")
        return -math.inf
    if not rises:
        return math.inf
    return float(np.interp(one_edge(rises, "CLAMP rising on the trim ramp"), time, data["v(force)"]))


def check_off(data, stop, what):
    """Refuse a read whose shunt or CLAMP is on anywhere before stop."""
    before = data["time"] <= stop
    if not np.any(before):
        raise MeasureError(f"{what}: the run holds no point before {stop:.6g} s")
    if np.max(data["i(vshunt)"][before]) > SHUNT_ON_A:
        raise MeasureError(f"{what}: the shunt is on before {stop:.6g} s")
    if np.any(data["v(clamp)"][before] > 0.5 * data["v(vrec)"][before]):
        raise MeasureError(f"{what}: CLAMP is high before {stop:.6g} s")


def transitions(data, on_start, off_start, stop, what):
    """Moments at which the shunt and CLAMP turn on in [on_start, off_start] and off in [off_start, stop].

    Each must turn on once and off once, so a read that chatters fails.
    """
    time = data["time"]
    vrec = data["v(vrec)"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{what}: the run stops at {time[-1]:.6g} s, short of {stop:.6g} s")
    signals = {"shunt": (data["i(vshunt)"], SHUNT_ON_A), "CLAMP": (data["v(clamp)"], 0.5 * vrec)}
    moments = {}
    for name, (values, level) in signals.items():
        found = crossings(time, values, level, on_start, stop)
        rises = [moment for moment, rising in found if rising]
        falls = [moment for moment, rising in found if not rising]
        if len(rises) == 1 and len(falls) == 1 and rises[0] <= off_start <= falls[0]:
            moments[name] = (rises[0], falls[0])
            continue

        # Name every edge with its VREC, in order
        ordered = sorted([(moment, "on") for moment in rises] + [(moment, "off") for moment in falls])
        listing = ", ".join(f"{state} at {np.interp(moment, time, vrec):.4f} V ({moment * 1e3:.3f} ms)"
                            for moment, state in ordered)
        raise MeasureError(f"{what}: {name} turns on {len(rises)} and off {len(falls)} time(s) where it should "
                           f"turn on once and then off once: {listing or 'no edge'}")
    return moments


def ramp_levels(data, top_time, stop):
    """VREC at which the shunt turns on on the rise and off on the fall of a slow ramp."""
    check_off(data, data["time"][0], "ramp")
    moments = transitions(data, float(data["time"][0]), top_time, stop, "ramp")
    on, off = moments["shunt"]
    vrec = data["v(vrec)"]
    return float(np.interp(on, data["time"], vrec)), float(np.interp(off, data["time"], vrec))


def step_delays(data, up_time, down_time, stop):
    """Delays in seconds of the shunt and of CLAMP after the middle of each step's edge."""
    check_off(data, up_time, "steps")
    moments = transitions(data, up_time, down_time, stop, "steps")
    up = up_time + STEP_EDGE_S / 2
    down = down_time + STEP_EDGE_S / 2
    return {"onset": moments["shunt"][0] - up, "flag_onset": moments["CLAMP"][0] - up,
            "release": moments["shunt"][1] - down, "flag_release": moments["CLAMP"][1] - down}


def choose_code(read, target=TARGET_V):
    """Code whose onset lies nearest the target, by a binary search over the codes.

    read(code) returns the onset of a code, and the onset rises with the code.
    Returns the code and every onset read.
    """
    onsets = {}

    def onset(code):
        if code not in onsets:
            onsets[code] = read(code)
        return onsets[code]

    # Find the lowest code whose onset lies above the target
    low, high = 0, TOP_CODE + 1
    while low < high:
        middle = (low + high) // 2
        if onset(middle) > target:
            high = middle
        else:
            low = middle + 1

    # Take the nearer of the two codes that bracket the target
    if low == 0:
        code = 0
    elif low > TOP_CODE:
        code = TOP_CODE
    else:
        onset(low - 1)
        code = nearer_code(onsets, low - 1, low, target)
    if not math.isfinite(onsets[code]):
        raise MeasureError(f"code {code} has no onset within {TRIM_START_V} to {TRIM_STOP_V} V")
    return code, onsets


def expected_onset(onsets, code):
    """Onset that a code should give, from the nearest code read within the window, or None."""
    known = [other for other, onset in onsets.items() if math.isfinite(onset)]
    if not known:
        return None
    nearest = min(known, key=lambda other: (abs(other - code), other))
    return onsets[nearest] + TRIM_SLOPE_V * math.log((UNIT_OFFSET + code) / (UNIT_OFFSET + nearest))


def trim_window(expected):
    """Forced VREC at the start and end of a trim read."""
    if expected is None:
        return TRIM_START_V, TRIM_STOP_V
    bottom = min(max(TRIM_START_V, expected - TRIM_MARGIN_V), TRIM_STOP_V - 2 * TRIM_MARGIN_V)
    top = max(min(TRIM_STOP_V, expected + TRIM_MARGIN_V), TRIM_START_V + 2 * TRIM_MARGIN_V)
    return bottom, top


def step_points():
    """Forced VREC of the step read, with its step and stop times."""
    up_time = STEP_AT_S
    down_time = up_time + STEP_HOLD_S
    stop = down_time + STEP_HOLD_S
    points = [(0, STEP_LOW_V), (up_time, STEP_LOW_V), (up_time + STEP_EDGE_S, STEP_HIGH_V),
              (down_time, STEP_HIGH_V), (down_time + STEP_EDGE_S, STEP_LOW_V), (stop, STEP_LOW_V)]
    return points, up_time, down_time, stop


def ramp_points(onset):
    """Forced VREC of the ramp read around an expected onset, with its top and stop times."""
    bottom = onset - RAMP_BELOW_V
    top = onset + RAMP_ABOVE_V
    top_time = (top - bottom) / RAMP_V_PER_S
    stop = 2 * top_time
    return [(0, bottom), (top_time, top), (stop, bottom)], top_time, stop


def pin_values(code):
    """Pull-up and pull-down of each trim pin for a code, pin high for a 1."""
    if not 0 <= code <= TOP_CODE:
        raise MeasureError(f"code {code} is out of range")
    values = {}
    for bit in BITS:
        high = (code >> bit) & 1
        values[f"rtc{bit}h"] = TRIM_OHM if high else OPEN_OHM
        values[f"rtc{bit}l"] = OPEN_OHM if high else TRIM_OHM
    return values


def deck_text(header, netlist):
    lines = ["* Renflux clamp trim testbench",
             f'.include "{header}"', f'.include "{netlist}"', f".temp {TRIM_TEMP:g}", "",
             "* forced VREC and the strap to the reference supply",
             f"Vforce FORCE 0 dc {STEP_LOW_V} pwl(0 {STEP_LOW_V} 1 {STEP_LOW_V})",
             f"Rforce FORCE VREC {SOURCE_OHM}", f"Crec VREC 0 {REC_F:g}", "Vshunt VREC PIN 0",
             f"Rstrap VREC VDDC {STRAP_OHM}", f"Cstrap VDDC 0 {STRAP_F:g}", "",
             "* trim pins at code 0"]
    for name, value in pin_values(0).items():
        bit = name[3]
        lines.append(f"{name} TC{bit} {'VREC' if name.endswith('h') else '0'} {value:g}")
    lines += ["", "Xdut PIN VDDC 0 CLAMP TC4 TC3 TC2 TC1 TC0 clamp", f"Cflag CLAMP 0 {FLAG_F:g}", "",
              ".save v(force) v(vrec) v(clamp) i(vshunt)", ".end"]
    return "\n".join(lines) + "\n"


class Bench:
    """The clamp testbench in one ngspice process, holding one mismatch sample."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.trim_onsets = {}
        deck = folder / "clamp.sp"
        deck.write_text(deck_text(header, netlist))
        self.spice = Ngspice(deck, folder / "ngspice.log")

    def close(self):
        self.spice.close()

    def setup(self, code, temp, capacitance):
        commands = [f"option temp={temp:g}", f"alter crec {capacitance:g}"]
        commands += [f"alter {name} {value:g}" for name, value in pin_values(code).items()]
        return commands

    def run(self, commands, name, vectors):
        data_file = self.folder / name
        data_file.unlink(missing_ok=True)
        self.spice.send([*commands, f"wrdata {data_file.name} {' '.join(vectors)}", "destroy all"])
        return read_wrdata(data_file, vectors)

    def trim_read(self, code):
        """Onset of a code at 27 C on a ramp up, as the tester reads it."""
        bottom, top = trim_window(expected_onset(self.trim_onsets, code))
        onset = self.trim_ramp(code, bottom, top)
        if not math.isfinite(onset) and (bottom, top) != (TRIM_START_V, TRIM_STOP_V):
            print(f"clamp: code {code:2d} has no onset from {bottom:.3f} to {top:.3f} V, "
                  f"reading the whole window", file=sys.stderr)
            onset = self.trim_ramp(code, TRIM_START_V, TRIM_STOP_V)
        self.trim_onsets[code] = onset
        return onset

    def trim_ramp(self, code, bottom, top):
        started = time.monotonic()
        stop = (top - bottom) / TRIM_V_PER_S
        commands = self.setup(code, TRIM_TEMP, FAST_REC_F)
        commands += [f"alter @vforce[pwl] = {pwl([(0, bottom), (stop, top)])}",
                     f"tran {TRIM_STEP_S:g} {stop:.9g} 0 {TRIM_STEP_S:g}"]
        onset = trim_onset(self.run(commands, "trim.dat", ["v(force)", "v(vrec)", "v(clamp)"]), stop)
        print(f"clamp: code {code:2d} at {TRIM_TEMP:g} C from {bottom:.3f} to {top:.3f} V sets CLAMP at "
              f"{onset:.4f} V ({time.monotonic() - started:.1f} s)", file=sys.stderr)
        return onset

    def ramp(self, code, temp, expected):
        """Onset and release of a code at a temperature on a slow ramp up and down."""
        started = time.monotonic()
        points, top_time, stop = ramp_points(expected)
        commands = self.setup(code, temp, REC_F)
        commands += [f"alter @vforce[pwl] = {pwl(points)}", f"tran {RAMP_STEP_S:g} {stop:.9g} 0 {RAMP_STEP_S:g}"]
        onset, release = ramp_levels(self.run(commands, "ramp.dat", VECTORS), top_time, stop)
        print(f"clamp: code {code:2d} at {temp:g} C turns on at {onset:.4f} V and off at {release:.4f} V "
              f"({time.monotonic() - started:.1f} s)", file=sys.stderr)
        return onset, release

    def steps(self, code, temp):
        """Delays of the shunt and of CLAMP for a step up and a step down."""
        started = time.monotonic()
        points, up_time, down_time, stop = step_points()
        commands = self.setup(code, temp, FAST_REC_F)
        commands += [f"alter @vforce[pwl] = {pwl(points)}", f"tran {STEP_MAX_S:g} {stop:.9g} 0 {STEP_MAX_S:g}"]
        delays = step_delays(self.run(commands, "steps.dat", VECTORS), up_time, down_time, stop)
        print(f"clamp: code {code:2d} at {temp:g} C, shunt on after {delays['onset'] * 1e6:.1f} us and "
              f"off after {delays['release'] * 1e6:.1f} us ({time.monotonic() - started:.1f} s)", file=sys.stderr)
        return delays


def main(argv=None):
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        temp = spice_number(environment("SIGNOFF_TEMP"))
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        if not -60 <= temp <= 150:
            raise MeasureError(f"temperature {temp:g} C is out of range")
        folder.mkdir(parents=True, exist_ok=True)

        bench = Bench(folder, header, netlist)
        try:
            code, onsets = choose_code(bench.trim_read)

            # Read the steps even after a failed ramp, to report both
            try:
                onset, release = bench.ramp(code, temp, onsets[code])
            except MeasureError as error:
                ramp_error = error
            else:
                ramp_error = None
            delays = bench.steps(code, temp)
            if ramp_error:
                raise ramp_error
        finally:
            bench.close()
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"clamp: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)
    except (MeasureError, SimulationError) as error:
        print(f"clamp: failed: {error}", file=sys.stderr)
        return 1

    figures = [("code", code), ("onset_v", onset), ("release_v", release),
               ("hysteresis_mv", (onset - release) * 1e3)]
    figures += [(f"{name}_delay_us", delays[name] * 1e6)
                for name in ("onset", "flag_onset", "release", "flag_release")]
    try:
        print_figures(figures)
    except MeasureError as error:
        print(f"clamp: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
