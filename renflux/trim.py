"""Comparator trim routine."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from renflux.waveform import MeasureError, print_figures, read_wrdata, spice_number

# Trip point at mid code, tt, 27 C and 1.3 V, without mismatch. The design
# skew places it below zero, so that a part trimmed to the late edge of the
# band still turns off before the reverse current grows. Both comparators read
# -0.5864 mV at mid code in this routine's run
# `signoff sim signoff/renflux.toml trim --corner tt --samples 0`, with the
# extracted active_switch, and the block mode reads the same within 1 uV.
DESIGN_THRESHOLD_V = -0.5864e-3

MID_CODE = 8
TOP_CODE = 15
LSB_V = 1e-3

# Conditions under which the code is chosen
TRIM_TEMP = 27.0
TRIM_VDD = 1.3

# Drain waveform of one read
ARM_S = 20e-6
EDGE_S = 1e-6
STEP_V = -10e-3
HOLD_S = 150e-6

# A read holds the drain at least CLEAR_V below the trip point that it
# expects. At -10 mV alone, an extracted part at code 0, whose trip point
# lies near -9.5 mV, chattered through the hold.
CLEAR_V = 8e-3
RAMP_V_PER_S = 20.0

# Below the expected trip point less its margin, the drain rises ten times
# faster, because only the crossing itself needs the slow ramp. A gate that
# opens on the fast part is read again on a slow ramp from the step.
FAST_RAMP_V_PER_S = 200.0

# Limit the time step to 2 us, so 40 uV of ramp. Reads then land within about
# 30 uV of those at 0.2 us, and within 0.1 mV at codes 0 and 15, where the
# switch current makes the drain jump as the gate falls.
MAX_STEP_S = 2e-6

# A read's ramp stops a margin above the trip point that it expects, since the
# ramp takes most of the run. The margin grows by MARGIN_PER_CODE_V for every
# code between the one read and the nearest code already known. When the gate
# is still closed at the end, the read is repeated once up to WIDE_SPAN_V above
# the design threshold.
MID_MARGIN_V = 8e-3
MARGIN_V = 3e-3
MARGIN_PER_CODE_V = 0.3e-3
CORNER_MARGIN_V = 4e-3
WIDE_SPAN_V = 25e-3

SOURCE_OHM = 2
TRIM_OHM = 100e3
OPEN_OHM = 1e12

# Comparator 1 switches VIN, comparator 2 switches VIP
COMPARATORS = {1: {"drain": "vin", "gate": "gate1", "source": "vdrain1", "other": "vdrain2"},
               2: {"drain": "vip", "gate": "gate2", "source": "vdrain2", "other": "vdrain1"}}

# Clamp code of a nominal part trimmed at 27 C, for each process, which the
# clamp's own rows hold. The forced supply reaches 1.6 V, where a clamp left
# at another corner's code could turn on and load the force.
CLAMP_CODES = {"tt": 13, "ss": 21, "ff": 7}

# The block testbench holds one active_switch, read as comparator 1
BLOCK_COMPARATORS = {1: {"drain": "d", "gate": "gate", "source": "vdrain1", "other": None}}

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file|"
                   r"could not find a valid modelname|^\s*Too (few|many) parameters for subcircuit")
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SimulationError(Exception):
    """ngspice failed or stopped."""


class StillClosed(MeasureError):
    """The ramp ended before the gate opened."""


class OpenedEarly(MeasureError):
    """The gate opened on the fast part of the ramp."""


def falling_edges(time, values, level, start, stop):
    """Times in [start, stop] at which values fall through level, interpolated between samples."""
    above = np.asarray(values) - level
    crossings = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    edges = []
    for index in crossings:
        share = above[index] / (above[index] - above[index + 1])
        moment = time[index] + share * (time[index + 1] - time[index])
        if start <= moment <= stop:
            edges.append(float(moment))
    return edges


def trip_point(data, drain, gate, step_time, ramp_start, slow_start=None):
    """Drain voltage at the one falling edge of the gate during the ramp.

    The ramp is slow from slow_start on, and an edge before it is refused.
    """
    time = data["time"]
    level = 0.5 * data["v(vrec)"]
    gate_values = data[f"v({gate})"]
    stop = float(time[-1])
    if not time[0] <= step_time < ramp_start < stop:
        raise MeasureError(f"the run ({time[0]:.4g} to {stop:.4g} s) does not hold the step and the ramp")

    # Check that the gate closed after the step
    after_step = (time >= step_time) & (time <= ramp_start)
    if not np.any(gate_values[after_step] > level[after_step]):
        raise MeasureError(f"{gate} never closed after the step")
    early = falling_edges(time, gate_values, level, step_time, ramp_start)
    if early:
        raise MeasureError(f"{gate} opened {len(early)} time(s) during the hold, "
                           f"first at {early[0] * 1e6:.1f} us")

    # Take the drain voltage at the falling edge
    edges = falling_edges(time, gate_values, level, ramp_start, stop)
    if not edges:
        if gate_values[-1] > level[-1]:
            raise StillClosed(f"{gate} was still closed at the end of the ramp "
                              f"({data[f'v({drain})'][-1] * 1e3:.2f} mV)")
        raise MeasureError(f"{gate} has no falling edge during the ramp")
    if len(edges) > 1:
        raise MeasureError(f"{gate} has {len(edges)} falling edges during the ramp")
    trip = float(np.interp(edges[0], time, data[f"v({drain})"]))
    if slow_start is not None and edges[0] < slow_start:
        raise OpenedEarly(f"{gate} opened on the fast part of the ramp, at {trip * 1e3:.2f} mV")
    return trip


def trip_from_file(path, names, step_time, ramp_start, stop, slow_start=None):
    """Trip point from one read's wrdata file, which must cover the whole ramp.

    names holds the drain and gate vectors of the comparator read.
    """
    data = read_wrdata(path, [f"v({names['drain']})", f"v({names['gate']})", "v(vrec)"])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stops at {data['time'][-1]:.6g} s, short of {stop:.6g} s")
    return trip_point(data, names["drain"], names["gate"], step_time, ramp_start, slow_start)


def expected_trip(trips, code):
    """Trip point that a code should give, from the nearest code read, and its margin."""
    if not trips:
        return DESIGN_THRESHOLD_V, MID_MARGIN_V
    nearest = min(trips, key=lambda known: (abs(known - code), known))
    distance = abs(code - nearest)
    return trips[nearest] + (code - nearest) * LSB_V, MARGIN_V + distance * MARGIN_PER_CODE_V


def ramp_ends(expected, margin):
    """Ramp end voltages to try in turn, the wide one last."""
    wide = DESIGN_THRESHOLD_V + WIDE_SPAN_V
    if expected + margin >= wide:
        return [wide]
    return [expected + margin, wide]


def step_level(expected):
    """Drain level of the hold, a clear forward value below the expected trip point."""
    return min(STEP_V, expected - CLEAR_V)


def knee_level(expected, margin):
    """Drain level at which the fast part of the ramp hands over to the slow one."""
    return max(step_level(expected), expected - margin)


def nearer_code(trips, lower, upper, threshold):
    """The one of two adjacent codes whose trip point lies nearer the threshold."""
    if threshold - trips[lower] <= trips[upper] - threshold:
        return lower
    return upper


def choose_code(read, trips, threshold, lsb=LSB_V):
    """Code whose trip point lies nearest the threshold, reading codes as needed.

    trips maps each code read so far to its trip point and must hold the mid
    code. read(code) returns a trip point, and every new read is added to trips.
    """
    def trip(code):
        if code not in trips:
            trips[code] = read(code)
        return trips[code]

    # Start from the code that the nominal LSB predicts
    offset = trip(MID_CODE) - threshold
    start = min(max(int(round(MID_CODE - offset / lsb)), 0), TOP_CODE)

    # Step until two adjacent codes bracket the threshold
    if trip(start) <= threshold:
        lower = start
        while lower < TOP_CODE and trip(lower + 1) <= threshold:
            lower += 1
        if lower == TOP_CODE:
            return TOP_CODE
        return nearer_code(trips, lower, lower + 1, threshold)
    upper = start
    while upper > 0 and trip(upper - 1) > threshold:
        upper -= 1
    if upper == 0:
        return 0
    return nearer_code(trips, upper - 1, upper, threshold)


def correcting_code(offset):
    """End code that moves the trip point against the offset."""
    return 0 if offset >= 0 else TOP_CODE


def reach_used(offset, trips):
    """Offset over the DAC's reach in the direction that corrects it, signed as the offset."""
    end = correcting_code(offset)
    if MID_CODE not in trips or end not in trips:
        raise MeasureError(f"reach needs the trip points at codes {MID_CODE} and {end}")
    reach = abs(trips[MID_CODE] - trips[end])
    if (trips[MID_CODE] - trips[end]) * (MID_CODE - end) <= 0 or reach < 1e-6:
        raise MeasureError(f"code {end} does not move the trip point away from mid code "
                           f"({trips[end] * 1e3:.3f} against {trips[MID_CODE] * 1e3:.3f} mV)")
    return offset / reach


def drain_points(vdd, bottom, knee, top):
    """Drain waveform of one read, with its step, ramp, slow-ramp and stop times.

    The drain is armed at VREC, stepped down, held closed, then ramped fast
    to the knee and slowly on. A knee at the step leaves out the fast part,
    because ngspice warns of a PWL point repeated at the same time.
    """
    step_time = ARM_S
    ramp_start = step_time + EDGE_S + HOLD_S
    slow_start = ramp_start + (knee - bottom) / FAST_RAMP_V_PER_S
    stop = slow_start + (top - knee) / RAMP_V_PER_S
    points = [(0, vdd), (step_time, vdd), (step_time + EDGE_S, bottom), (ramp_start, bottom)]
    if knee > bottom:
        points.append((slow_start, knee))
    points += [(stop, top), (stop + 1, top)]
    return points, step_time, ramp_start, slow_start, stop


def pwl(points):
    return "[ " + " ".join(f"{value:.9g}" for point in points for value in point) + " ]"


def deck_text(header, netlist, top, clamp_code=CLAMP_CODES["tt"]):
    lines = ["* Renflux comparator trim testbench",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{top}"', "",
             "* forced output",
             f"Vrec VREC_FORCE 0 dc {TRIM_VDD}", "Rrec VREC_FORCE VREC 1", "Crec VREC 0 10u", "",
             "* drains",
             f"Vdrain1 DRIVE1 0 pwl(0 {TRIM_VDD} 1 {TRIM_VDD})", f"Rdrain1 DRIVE1 VIN {SOURCE_OHM}",
             f"Vdrain2 DRIVE2 0 pwl(0 {TRIM_VDD} 1 {TRIM_VDD})", f"Rdrain2 DRIVE2 VIP {SOURCE_OHM}", "",
             "* trim pins at mid code", *trim_pins((1, 2)), "",
             "* clamp pins at the corner's nominal code", *clamp_pins(clamp_code), "Cflag FLAG 0 50f"]
    pins = " ".join(f"TRIM{comparator}_{bit}" for comparator in (1, 2) for bit in (3, 2, 1, 0))
    # The flag's net is not named CLAMP, which signoff would read as the cell
    clamp = " ".join(f"TRIMC{bit}" for bit in (4, 3, 2, 1, 0))
    lines += ["", f"Xdut VIP VIN VREC 0 {pins} GATE1 GATE2 {clamp} FLAG renflux", "",
              ".save v(vin) v(vip) v(gate1) v(gate2) v(vrec)", ".end"]
    return "\n".join(lines) + "\n"


def block_deck_text(header, netlist):
    """The same forcing around one active_switch, which names no other cell.

    The block sees the rectifier's own wiring to it: the drain is read at the
    pin, one ohm of wire ahead of the switch, and the supply comes through
    the two-ohm strap, with the top level's estimated wire loads.
    """
    lines = ["* Renflux active switch trim testbench",
             f'.include "{header}"', f'.include "{netlist}"', "",
             "* forced supply and the strap to the block",
             f"Vrec VREC_FORCE 0 dc {TRIM_VDD}", "Rrec VREC_FORCE VREC 1", "Crec VREC 0 10u",
             "Rstrap VREC VDDC 2", "Cstrap VDDC 0 50f", "",
             "* drain at the pin and its wire to the switch",
             f"Vdrain1 DRIVE1 0 pwl(0 {TRIM_VDD} 1 {TRIM_VDD})", f"Rdrain1 DRIVE1 D {SOURCE_OHM}",
             "Cpin D 0 100f", "Rwire D DSW 1", "Cwire DSW 0 30f", "Cgate GATE 0 5f", "",
             "* trim pins at mid code", *trim_pins((1,))]
    pins = " ".join(f"TRIM1_{bit}" for bit in (3, 2, 1, 0))
    lines += ["", f"Xdut DSW 0 VDDC {pins} GATE active_switch", "",
              ".save v(d) v(gate) v(vrec)", ".end"]
    return "\n".join(lines) + "\n"


def trim_pins(comparators):
    """Pull-up and pull-down resistors of each trim pin, set to mid code."""
    lines = []
    for comparator in comparators:
        for bit in (3, 2, 1, 0):
            high = (MID_CODE >> bit) & 1
            pin = f"TRIM{comparator}_{bit}"
            lines.append(f"Rtrim{comparator}_{bit}h {pin} VREC {TRIM_OHM if high else OPEN_OHM:g}")
            lines.append(f"Rtrim{comparator}_{bit}l {pin} 0 {OPEN_OHM if high else TRIM_OHM:g}")
    return lines


def clamp_pins(code, pin="TRIMC", name="Rtrimc"):
    """Each clamp trim pin through TRIM_OHM to VREC for a 1, to VSS for a 0."""
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise MeasureError(f"clamp code {code!r} is out of range")
    return [f"{name}{bit} {pin}{bit} {'VREC' if (code >> bit) & 1 else '0'} {TRIM_OHM:g}" for bit in (4, 3, 2, 1, 0)]


def ngspice_errors(lines):
    """The lines of ngspice output that make a result worthless."""
    return [line.strip() for line in lines if ERROR.search(PROMPT.sub("", line))]


class Ngspice:
    """One ngspice process in pipe mode, fed a batch of commands at a time."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=deck.parent,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            self.log.close()
            raise SimulationError(f"ngspice did not start: {error}") from error
        try:
            # Integrate with Gear at the whole-circuit testbenches' tolerances,
            # because trapezoidal steps, and Gear at the default tolerances,
            # showed extra gate edges within a microsecond of turn-off.
            self.send(["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                       "option method=gear trtol=2 reltol=1e-4 vntol=1e-7 abstol=1e-14"])
        except SimulationError:
            self.close()
            raise

    def send(self, commands):
        """Run commands and return their output. Any ngspice error raises SimulationError."""
        self.count += 1
        marker = f"trim_batch_{self.count}_done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"ngspice stopped: {error}; see {self.log.name}") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.writelines(lines)
                self.log.flush()
                raise SimulationError(f"ngspice stopped; see {self.log.name}")
            lines.append(line)
            if line.strip() == marker:
                break
        self.log.writelines(lines)
        self.log.flush()
        found = ngspice_errors(lines)
        if found:
            raise SimulationError(f"ngspice: {found[0][:200]}; see {self.log.name}")
        return "".join(lines)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


class Bench:
    """The trim testbench in one ngspice process, holding one mismatch sample."""

    def __init__(self, folder, header, netlist, top=None, clamp_code=CLAMP_CODES["tt"]):
        self.folder = folder
        deck = folder / "trim.sp"
        if top is None:
            self.comparators = BLOCK_COMPARATORS
            deck.write_text(block_deck_text(header, netlist))
        else:
            self.comparators = COMPARATORS
            deck.write_text(deck_text(header, netlist, top, clamp_code))
        self.spice = Ngspice(deck, folder / "ngspice.log")

    def close(self):
        self.spice.close()

    def read(self, comparator, code, temp, vdd, expected, margin):
        """Trip point of one comparator at one code, temperature and forced VREC."""
        ends = ramp_ends(expected, margin)
        bottom = step_level(expected)
        for attempt, top in enumerate(ends):
            try:
                try:
                    return self.ramp(comparator, code, temp, vdd, bottom, knee_level(expected, margin), top)
                except OpenedEarly as error:
                    print(f"trim: {error}, reading again on a slow ramp from the step", file=sys.stderr)
                    return self.ramp(comparator, code, temp, vdd, bottom, bottom, top)
            except StillClosed as error:
                if attempt == len(ends) - 1:
                    raise
                print(f"trim: {error}, reading again up to {ends[-1] * 1e3:.1f} mV", file=sys.stderr)

    def ramp(self, comparator, code, temp, vdd, bottom, knee, top):
        names = self.comparators[comparator]
        if top <= bottom + 1e-3:
            raise MeasureError(f"ramp end {top * 1e3:.2f} mV lies below the step")
        if not bottom <= knee < top:
            raise MeasureError(f"ramp knee {knee * 1e3:.2f} mV lies outside the ramp")

        started = time.monotonic()
        points, step_time, ramp_start, slow_start, stop = drain_points(vdd, bottom, knee, top)
        drain = pwl(points)
        # Change temperature in the running process to keep its mismatch draw.
        # Reads at 70 C agree to every digit with a process started at 70 C.
        commands = [f"option temp={temp:g}", f"alter vrec dc = {vdd:.9g}",
                    f"alter @{names['source']}[pwl] = {drain}"]
        if names["other"]:
            commands.append(f"alter @{names['other']}[pwl] = {pwl([(0, vdd), (1, vdd)])}")

        # Set the code under test, the other comparator at mid code
        for number in self.comparators:
            value = code if number == comparator else MID_CODE
            for bit in (3, 2, 1, 0):
                high = (value >> bit) & 1
                commands.append(f"alter rtrim{number}_{bit}h {TRIM_OHM if high else OPEN_OHM:g}")
                commands.append(f"alter rtrim{number}_{bit}l {OPEN_OHM if high else TRIM_OHM:g}")

        data_file = self.folder / f"trip{comparator}.dat"
        data_file.unlink(missing_ok=True)
        commands += [f"tran {MAX_STEP_S:g} {stop:.9g} 0 {MAX_STEP_S:g}",
                     f"wrdata {data_file.name} v({names['drain']}) v({names['gate']}) v(vrec)",
                     "destroy all"]
        self.spice.send(commands)

        trip = trip_from_file(data_file, names, step_time, ramp_start, stop, slow_start)
        print(f"trim: comparator {comparator} code {code:2d} at {temp:g} C and {vdd:g} V "
              f"trips at {trip * 1e3:+.3f} mV ({time.monotonic() - started:.1f} s)", file=sys.stderr)
        return trip


def trim_comparator(bench, comparator, temp, vdd):
    """Untrimmed offset, chosen code, reach used and trimmed offset of one comparator."""
    trips = {}

    def read_trim(code):
        return bench.read(comparator, code, TRIM_TEMP, TRIM_VDD, *expected_trip(trips, code))

    trips[MID_CODE] = read_trim(MID_CODE)
    offset = trips[MID_CODE] - DESIGN_THRESHOLD_V
    code = choose_code(read_trim, trips, DESIGN_THRESHOLD_V)

    # Read the end code that corrects the offset
    end = correcting_code(offset)
    if end not in trips:
        trips[end] = read_trim(end)
    used = reach_used(offset, trips)

    # Measure the chosen code at the corner
    if math.isclose(temp, TRIM_TEMP) and math.isclose(vdd, TRIM_VDD):
        trimmed = trips[code]
    else:
        trimmed = bench.read(comparator, code, temp, vdd, trips[code], CORNER_MARGIN_V)
    return {"offset": offset, "code": code, "used": used, "trimmed": trimmed - DESIGN_THRESHOLD_V}


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"${name} is not set; run this through signoff")
    return value


def main(argv=None):
    block = "--block" in (sys.argv[1:] if argv is None else argv)
    numbers = (1,) if block else (1, 2)
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        temp = spice_number(environment("SIGNOFF_TEMP"))
        vdd = spice_number(environment("SIGNOFF_VDD"))
        top = None if block else (Path.cwd() / "spice" / "renflux.spice").resolve()
        for path in (header, netlist, top):
            if path is not None and not path.is_file():
                raise MeasureError(f"{path} does not exist")
        if not 0.5 < vdd < 2.0 or not -60 <= temp <= 150:
            raise MeasureError(f"corner {vdd:g} V, {temp:g} C is out of range")
        folder.mkdir(parents=True, exist_ok=True)
        process = environment("SIGNOFF_PROCESS").lower()
        if not block and process not in CLAMP_CODES:
            raise MeasureError(f"no clamp code for process {process}")

        bench = Bench(folder, header, netlist, top, CLAMP_CODES.get(process))
        try:
            results = {comparator: trim_comparator(bench, comparator, temp, vdd) for comparator in numbers}
        finally:
            bench.close()
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"trim: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)
    except (MeasureError, SimulationError) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        return 1

    figures = [("offset_untrimmed_mv", results[number]["offset"] * 1e3) for number in numbers]
    figures += [("offset_trimmed_mv", results[number]["trimmed"] * 1e3) for number in numbers]
    figures += [(f"reach{number}_used", results[number]["used"]) for number in numbers]
    figures += [(f"trim{number}_code", results[number]["code"]) for number in numbers]
    try:
        print_figures(figures)
    except MeasureError as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
