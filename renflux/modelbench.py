"""Loss model testbench."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from renflux import rectifier
from renflux.model import Grid, Load, Parameters, Source, Table, solve
from renflux.trim import CLAMP_CODES, clamp_pins, environment, falling_edges, ngspice_errors
from renflux.waveform import MeasureError, print_figures, read_wrdata, spice_number

ROOT = Path(__file__).resolve().parents[1]

# Supplies of the block tables. They reach past the specification's 0.9 to
# 1.6 V so that the load and Ip sweeps stay inside them.
SUPPLIES = tuple(round(0.1 + 0.05 * index, 3) for index in range(55))
SWITCH_SUPPLIES = (0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.45,
                   1.6, 1.8, 2.0, 2.3, 2.6, 2.8)
QUIESCENT_SUPPLIES = (0.1, 0.3, 0.6, 0.9, 1.1, 1.3, 1.5, 1.6, 1.7, 1.8)
GATE_SUPPLIES = (0.1, 0.3, 0.9, 1.3, 1.8, 2.8)
PATH_CURRENTS = (2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 300e-6, 450e-6, 600e-6, 800e-6, 1000e-6,
                 1200e-6)
DIODE_CURRENTS = (0.1e-6, 1e-6, 5e-6, 20e-6, 50e-6, 100e-6, 200e-6, 400e-6, 700e-6, 1000e-6)

# Drain drive of the switch ramp. The drain falls at the slew that the flip
# of Cp gives at 300 uA (Ip sin(theta1) / Cp), and the current falls through
# its zero at Ip omega and at a third of it, which separates the trip point
# from the turn-off delay.
DRIVE_OHM = 1e3
ON_SLEW_V_PER_S = 2.3e3
OFF_SLOPE_A_PER_S = 300e-6 * 2 * math.pi * 120
SLOW_SHARE = 1 / 3
HOLD_V = -0.35
START_V = -45e-3
END_V = 20e-3
ARM_S = 50e-6

# A switch that closes later than this, or no better than this, is counted
# as its body diode
ON_DELAY_LIMIT_S = 50e-6
SWITCH_LIMIT_OHM = 1e3

# The trip point and delays are read at the typical output alone, and the
# model uses them at every output
TIMING_SUPPLY = 1.3

# The re-arm latch ignores the comparator for about 92 us after turn-on at
# typical, and longer at a low supply, so each turn-off ramp starts well after
BLANKING_S = 300e-6

# Top-level wires in series with a conducting half (VIP or VIN pin to the
# pfet and to the switch, VDC to the combiner, combiner to VREC)
PATH_WIRES = ("rvip_p", "rvin_s", "rdc1", "rrec")

OPTIONS = "option method=gear trtol=2 reltol=1e-4 vntol=1e-7 abstol=1e-14"

# Clamp band: VREC ramped up and down at 2 V/s, which is quasi-static for
# the detector, around the 1.72 V to which each part is trimmed at 27 C and
# wide enough for the onset's drift to either end of the temperature range.
# The shunt counts as on above 10 uA.
BAND_BOTTOM_V = 1.60
BAND_TOP_V = 1.84
BAND_V_PER_S = 2.0
BAND_STEP_S = 20e-6
SHUNT_ON_A = 10e-6

# Chatter of the shunt allowed at each edge of the band read
CHATTER_S = 1e-3

# Clamp shunt: the detector held on at 1.75 V through the strap while VREC
# is ramped at 100 V/s. The force runs 20 mV past the table, because the
# 1 Ohm source drops about 3 mV at full current.
SHUNT_DETECT_V = 1.75
SHUNT_SUPPLIES = tuple(round(1.5 + 0.025 * index, 3) for index in range(13))
SHUNT_HOLD_S = 200e-6
SHUNT_V_PER_S = 100.0
SHUNT_PAST_V = 0.02


class SimulationError(MeasureError):
    """ngspice failed."""


def run_ngspice(deck, log):
    """Run one deck in batch, failing on any ngspice error."""
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                   text=True, errors="replace", timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice did not finish {deck}: {error}") from error
    output = completed.stdout + completed.stderr
    log.write_text(output)
    found = ngspice_errors(output.splitlines())
    if completed.returncode != 0 or found:
        reason = found[0][:200] if found else f"exit status {completed.returncode}"
        raise SimulationError(f"{deck.name}: {reason}; see {log}")
    return output


def header_lines(header, netlist, title):
    return [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', ""]


def rewrite_deck(text, header, netlist, replacements=()):
    """A plain testbench with the run's models and cells in place of its own."""
    lines = text.splitlines()
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".lib") or (lowered.startswith(".include") and "build/netlist" in lowered):
            continue
        if lowered.startswith(".include") and "spice/renflux.spice" in lowered:
            line = f'.include "{ROOT / "spice" / "renflux.spice"}"'
        for old, new in replacements:
            line = line.replace(old, new)
        out.append(line)
    return "\n".join(out) + "\n"


def wire_ohm(top_text):
    """Sum of the top-level wire resistors in one conducting half."""
    values = {}
    for line in top_text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower() in PATH_WIRES:
            values[fields[0].lower()] = spice_number(fields[3])
    missing = [name for name in PATH_WIRES if name not in values]
    if missing:
        raise MeasureError(f"the top level lacks the wire resistors {', '.join(missing)}")
    return sum(values.values())


# Power path: pfet and combiner pair in series, as one half conducts

def path_deck(header, netlist):
    lines = header_lines(header, netlist, "Renflux model power path")
    lines += ["* output held, current forced into VIP, VIN at VSS",
              "Vsup SUPF 0 dc 1.3", "Rsup SUPF VREC 1",
              "Iforce 0 VIPF dc 300u", "Rforce VIPF 0 10g", "Vmeas VIPF VIP 0", "Rvin VIN 0 1",
              "Rdc2 VDC2 VREC 100meg", "",
              "* phase 1 on, phase 2 off, each through 1 kOhm",
              "Vp1 P1F 0 dc 0", "Rp1 P1F P1B 1k", "Rp2 P2B VREC 1k", "",
              "Xpmos VIP VIN VDC1 VDC2 0 power_pmos", "Xcomb VDC1 VDC2 VREC P1B P2B 0 combiner", "",
              "* gate charge of one phase: pair held at the supply, its gates driven",
              "Vsupg SUPG 0 dc 1.3", "Rsupg1 SUPG VDC1G 1", "Rsupg2 SUPG VRECG 1", "Rdc2g VDC2G SUPG 100meg",
              "Vgate GATEF 0 pwl(0 1.3 10u 1.3 10.1u 0 30u 0 30.1u 1.3 60u 1.3)", "Rgate GATEF P1BG 1k",
              "Rp2g P2BG SUPG 1k",
              "Xcombg VDC1G VDC2G VRECG P1BG P2BG 0 combiner", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    supplies = SUPPLIES
    for index, current in enumerate(PATH_CURRENTS):
        lines += [f"alter iforce dc = {current:.6g}",
                  f"dc vsup {supplies[0]} {supplies[-1] + 0.001} 0.05",
                  f"wrdata path_{index}.dat v(vip) v(vdc1) v(vrec) i(vmeas)", "destroy all"]
    for index, supply in enumerate(GATE_SUPPLIES):
        lines += [f"alter vsupg dc = {supply}", f"alter @vgate[pwl] = [ 0 {supply} 10u {supply} 10.1u 0 "
                  f"30u 0 30.1u {supply} 60u {supply} ]",
                  "tran 0.05u 60u 0 0.05u", f"wrdata gate_{index}.dat i(vgate) v(p1bg)", "destroy all"]
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_drops(folder):
    """Pfet and combiner drop grids from the path sweeps, one column for each forced current."""
    pfet = []
    combiner = []
    currents = []
    for index, forced in enumerate(PATH_CURRENTS):
        data = read_sweep(folder / f"path_{index}.dat", ["v(vip)", "v(vdc1)", "v(vrec)", "i(vmeas)"])
        current = data["i(vmeas)"]
        if np.any(np.abs(current - forced) > 0.05 * forced + 2e-6):
            raise MeasureError(f"path_{index}.dat: forced {forced * 1e6:.3g} uA but "
                               f"{np.min(current) * 1e6:.3g}..{np.max(current) * 1e6:.3g} uA flowed")
        if len(data["sweep"]) != len(SUPPLIES) or np.any(np.abs(data["sweep"] - SUPPLIES) > 1e-6):
            raise MeasureError(f"path_{index}.dat: the sweep does not hold the table's supplies")
        currents.append(float(np.median(current)))
        pfet.append(data["v(vip)"] - data["v(vdc1)"])
        combiner.append(data["v(vdc1)"] - data["v(vrec)"])
    pfet = np.maximum(np.array(pfet).T, 0.0)
    combiner = np.maximum(np.array(combiner).T, 0.0)
    return (Grid("pfet drop", SUPPLIES, tuple(currents), tuple(map(tuple, pfet))),
            Grid("combiner drop", SUPPLIES, tuple(currents), tuple(map(tuple, combiner))))


def gate_charge(folder):
    """Charge that one combiner phase edge draws to turn its pair off, against supply."""
    charges = []
    for index, supply in enumerate(GATE_SUPPLIES):
        data = read_wrdata(folder / f"gate_{index}.dat", ["i(vgate)", "v(p1bg)"])
        window = (data["time"] >= 30e-6) & (data["time"] <= 60e-6)
        charge = -float(np.trapezoid(data["i(vgate)"][window], data["time"][window]))
        if not data["v(p1bg)"][window][-1] > 0.95 * supply or charge <= 0:
            raise MeasureError(f"gate_{index}.dat: the phase edge did not charge the gates")
        charges.append(charge)
    return Table("combiner gate charge", GATE_SUPPLIES, tuple(charges))


def read_sweep(path, names):
    """A .dc sweep written by wrdata, its first column named after the swept source."""
    try:
        header = Path(path).read_text().split("\n", 1)[0].lower().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header:
        raise MeasureError(f"{path}: empty")
    text = Path(path).read_text().split("\n", 1)
    renamed = Path(path).with_suffix(".time.dat")
    renamed.write_text(" ".join(["time"] + header[1:]) + "\n" + (text[1] if len(text) > 1 else ""))
    data = read_wrdata(renamed, names)
    data["sweep"] = data.pop("time")
    return data


# Switch: the extracted active_switch, driven as in the rectifier

def switch_drive(supply):
    """Drain drive: arm, fall at the flip's slew, conduct, then two turn-off ramps."""
    ohm = 75.0
    fast = OFF_SLOPE_A_PER_S * (DRIVE_OHM + ohm)
    slow = fast * SLOW_SHARE
    points = [(0, supply), (ARM_S, supply), (ARM_S + 1e-6, END_V)]
    moment = ARM_S + 1e-6 + (END_V - HOLD_V) / ON_SLEW_V_PER_S
    points.append((moment, HOLD_V))
    marks = {"fall": ARM_S + 1e-6, "hold": (moment + 20e-6, moment + 40e-6)}
    points += [(moment + 45e-6, HOLD_V), (moment + 50e-6, START_V)]
    first = max(moment + 90e-6, ARM_S + BLANKING_S)
    points.append((first, START_V))
    end_first = first + (END_V - START_V) / fast
    points.append((end_first, END_V))
    rearm = end_first + 5e-6
    points += [(rearm, supply), (rearm + 50e-6, supply), (rearm + 51e-6, END_V), (rearm + 52e-6, START_V)]
    second = rearm + 52e-6 + BLANKING_S
    points.append((second, START_V))
    end_second = second + (END_V - START_V) / slow
    points += [(end_second, END_V), (end_second + 10e-6, END_V)]
    marks.update({"first": (first, end_first), "second": (second, end_second), "stop": end_second + 10e-6})
    return points, marks


def switch_deck(header, netlist, supply):
    points, marks = switch_drive(supply)
    drive = " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points)
    lines = header_lines(header, netlist, "Renflux model switch ramp")
    lines += ["* supply through the strap, trim pins at mid code",
              f"Vsup SUPF 0 dc {supply}", "Rsup SUPF VDD 2", "Csup VDD 0 10u",
              "Rt3 T3 VDD 100k", "Rt2 T2 0 100k", "Rt1 T1 0 100k", "Rt0 T0 0 100k", "",
              "* drain through 1 kOhm, ammeter at the pin",
              f"Vdrive DRIVE 0 pwl({drive})", f"Rdrive DRIVE DS {DRIVE_OHM:g}", "Vpin DS D 0",
              "Cpin D 0 100f", "Cgate GATE 0 5f", "",
              "Xdut D 0 VDD T3 T2 T1 T0 GATE active_switch", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTIONS,
              f"tran 0.5u {marks['stop']:.9g} 0 1u",
              "wrdata switch.dat v(d) v(gate) v(vdd) i(vpin)", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n", marks


def crossing(time, values, level, start, stop, rising):
    """First time in [start, stop] at which values cross level in the given direction."""
    above = values - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    for position in index:
        share = above[position] / (above[position] - above[position + 1])
        moment = time[position] + share * (time[position + 1] - time[position])
        if start <= moment <= stop:
            return float(moment)
    return None


def switch_figures(data, marks, timed=False):
    """On-resistance, turn-on delay and the forward current at each turn-off.

    Returns the reason instead when the switch does not work at that supply
    (the gate never rises, rises too late or too weakly, or never falls), so
    the switch conducts only as its body diode there.
    """
    time = data["time"]
    supply = float(np.median(data["v(vdd)"]))
    forward = -data["i(vpin)"]
    gate = data["v(gate)"]
    zero = crossing(time, data["v(d)"], 0.0, marks["fall"], marks["hold"][0], rising=False)
    if zero is None:
        raise MeasureError("the drain never fell through 0 V")
    closed = crossing(time, gate, 0.5 * supply, zero - 5e-6, marks["hold"][1], rising=True)
    if closed is None:
        return "the gate never rose"
    if closed - zero > ON_DELAY_LIMIT_S:
        return f"the gate rose {(closed - zero) * 1e6:.0f} us after the drain fell"
    hold = (time >= marks["hold"][0]) & (time <= marks["hold"][1])
    if not np.all(gate[hold] > 0.5 * supply):
        return "the gate fell during the hold"
    ohm = float(np.mean(-data["v(d)"][hold] / forward[hold]))
    if ohm > SWITCH_LIMIT_OHM:
        return f"the switch closed at {ohm:.0f} Ohm"
    result = {"ohm": ohm, "on_delay": closed - zero}
    for name in ("first", "second") if timed else ("first",):
        start, stop = marks[name]
        opened = crossing(time, gate, 0.5 * supply, start, stop, rising=False)
        if opened is None:
            return f"the gate did not open in the {name} turn-off ramp"
        if not timed:
            continue
        before = (time >= opened - 30e-6) & (time <= opened - 2e-6)
        slope = -np.polyfit(time[before], forward[before], 1)[0]
        if slope <= 0:
            raise MeasureError(f"the current was not falling before the {name} turn-off")
        # Extrapolate the ramp to the edge, because the opening switch bends it
        current = float(np.polyval(np.polyfit(time[before], forward[before], 1), opened))
        result[name] = (current, float(slope))
    return result


def timing(result):
    """Trip point and turn-off delay from the two turn-off ramps.

    The switch opens at i = i_trip - slope * delay, so two slopes give both.
    """
    (fast_current, fast_slope), (slow_current, slow_slope) = result["first"], result["second"]
    if fast_slope <= slow_slope * 1.5:
        raise MeasureError("the two turn-off ramps have nearly the same slope")
    delay = (slow_current - fast_current) / (fast_slope - slow_slope)
    trip_current = fast_current + fast_slope * delay
    return -trip_current * result["ohm"], delay


def diode_deck(header, netlist):
    lines = header_lines(header, netlist, "Renflux model switch body diode")
    lines += ["* supply off, current drawn out of the drain", "Rsup VDD 0 1", "Rt3 T3 0 100k", "Rt2 T2 0 100k",
              "Rt1 T1 0 100k", "Rt0 T0 0 100k", "Idrain D 0 dc 1u", "Rdrain D 0 1meg",
              "Xdut D 0 VDD T3 T2 T1 T0 GATE active_switch", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for current in DIODE_CURRENTS:
        lines += [f"alter idrain dc = {current:.6g}", "op", "print v(d)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def diode_table(output):
    found = re.findall(r"^v\(d\)\s*=\s*([-+0-9.eE]+)", output, re.M)
    if len(found) != len(DIODE_CURRENTS):
        raise MeasureError(f"the diode run printed {len(found)} drain voltages, "
                           f"not {len(DIODE_CURRENTS)}")
    drops = [-float(value) for value in found]
    if any(drop <= 0 for drop in drops) or np.any(np.diff(drops) <= 0):
        raise MeasureError(f"body-diode drops do not rise with current: {drops}")
    return Table("switch body diode", DIODE_CURRENTS, tuple(drops))


# Clamp: onset, release and shunt current at the corner's nominal code

def clamp_code(process):
    """Code of a nominal part of this process, trimmed at 27 C."""
    code = CLAMP_CODES.get(str(process).lower())
    if code is None:
        raise MeasureError(f"no clamp code for process {process!r}")
    return code


def band_points():
    """Forced VREC of the band read, with its top and stop times."""
    top_time = (BAND_TOP_V - BAND_BOTTOM_V) / BAND_V_PER_S
    return [(0, BAND_BOTTOM_V), (top_time, BAND_TOP_V), (2 * top_time, BAND_BOTTOM_V)], top_time, 2 * top_time


def band_deck(header, netlist, code):
    points, _, stop = band_points()
    drive = " ".join(f"{moment:.9g} {value:.9g}" for moment, value in points)
    lines = header_lines(header, netlist, "Renflux model clamp band")
    lines += ["* VREC forced through 1 Ohm, the detector fed through the strap",
              f"Vforce FORCE 0 pwl({drive})", "Rforce FORCE VREC 1", "Crec VREC 0 10u", "Vshunt VREC PIN 0",
              "Rstrap VREC VDDC 2", "Cstrap VDDC 0 50f", "",
              f"* trim pins at code {code}", *clamp_pins(code, pin="TC", name="Rtc"), "",
              "Xdut PIN VDDC 0 CLAMP TC4 TC3 TC2 TC1 TC0 clamp", "Cflag CLAMP 0 50f", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTIONS,
              f"tran {BAND_STEP_S:g} {stop:.9g} 0 {BAND_STEP_S:g}",
              "wrdata band.dat v(vrec) v(clamp) i(vshunt)", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_levels(data, top_time, stop):
    """VREC at which the shunt first passes 10 uA on the ramp up (onset) and on the ramp down (release).

    The shunt must be off at both ends of the read. It may chatter for up to
    1 ms at each edge, because the force's 1 Ohm moves VREC by the shunt's
    current as it switches, and those extra closings are counted. Any other
    edge fails the read.
    """
    time = data["time"]
    shunt = data["i(vshunt)"]
    vrec = data["v(vrec)"]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the band read stops at {time[-1]:.6g} s, short of {stop:.6g} s")
    if shunt[0] > SHUNT_ON_A or shunt[-1] > SHUNT_ON_A:
        raise MeasureError("the shunt is on at an end of the band read")
    rises = falling_edges(time, -shunt, -SHUNT_ON_A, time[0], time[-1])
    falls = falling_edges(time, shunt, SHUNT_ON_A, time[0], time[-1])
    found = sorted([(moment, "on") for moment in rises] + [(moment, "off") for moment in falls])

    # Split the edges into the turn-on and the release, each with its chatter
    turn_on = [edge for edge in found if edge[0] <= found[0][0] + CHATTER_S]
    release = [edge for edge in found[len(turn_on):] if edge[0] <= found[len(turn_on)][0] + CHATTER_S]
    if (not turn_on or not release or len(turn_on) + len(release) != len(found)
            or turn_on[0][1] != "on" or turn_on[-1][1] != "on" or turn_on[-1][0] >= top_time
            or release[0][1] != "off" or release[0][0] <= top_time):
        listing = ", ".join(f"{state} at {np.interp(moment, time, vrec):.4f} V ({moment * 1e3:.2f} ms)"
                            for moment, state in found)
        raise MeasureError(f"the shunt turns on {len(rises)} and off {len(falls)} time(s) where it should turn "
                           f"on on the way up and off on the way down: {listing or 'no edge'}")
    onset = float(np.interp(turn_on[0][0], time, vrec))
    let_go = float(np.interp(release[0][0], time, vrec))
    if not let_go < onset:
        raise MeasureError(f"the shunt lets go at {let_go:.4f} V, not below its onset {onset:.4f} V")
    return onset, let_go, len(rises) - 1


def shunt_deck(header, netlist, code):
    top = SHUNT_SUPPLIES[-1] + SHUNT_PAST_V
    stop = SHUNT_HOLD_S + (top - SHUNT_SUPPLIES[0]) / SHUNT_V_PER_S
    lines = header_lines(header, netlist, "Renflux model clamp shunt")
    lines += ["* VREC ramped through 1 Ohm, the detector held on through the strap",
              f"Vforce FORCE 0 pwl(0 {SHUNT_SUPPLIES[0]} {SHUNT_HOLD_S:g} {SHUNT_SUPPLIES[0]} {stop:.9g} {top:.9g})",
              "Rforce FORCE VREC 1", "Crec VREC 0 1u", "Vshunt VREC PIN 0",
              f"Vdetect DETECT 0 dc {SHUNT_DETECT_V}", "Rstrap DETECT VDDC 2", "Cstrap VDDC 0 50f", "",
              f"* trim pins at code {code}", *clamp_pins(code, pin="TC", name="Rtc"), "",
              "Xdut PIN VDDC 0 CLAMP TC4 TC3 TC2 TC1 TC0 clamp", "Cflag CLAMP 0 50f", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTIONS,
              f"tran 2u {stop:.9g} 0 5u",
              "wrdata shunt.dat v(vrec) v(vddc) v(clamp) i(vshunt)", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def shunt_table(data):
    """Shunt current at each table supply, read on the ramp after the hold."""
    ramp = data["time"] >= SHUNT_HOLD_S
    vrec = data["v(vrec)"][ramp]
    shunt = data["i(vshunt)"][ramp]
    if len(vrec) < 10:
        raise MeasureError("the shunt read holds no ramp")
    if np.any(np.diff(vrec) < -1e-6):
        raise MeasureError("VREC does not rise steadily on the shunt ramp")
    if vrec[0] > SHUNT_SUPPLIES[0] + 1e-3 or vrec[-1] < SHUNT_SUPPLIES[-1]:
        raise MeasureError(f"the shunt ramp covers {vrec[0]:.4f}..{vrec[-1]:.4f} V, not "
                           f"{SHUNT_SUPPLIES[0]}..{SHUNT_SUPPLIES[-1]} V")
    flag = data["v(clamp)"][ramp] > 0.5 * data["v(vddc)"][ramp]
    if not np.all(flag) or np.min(shunt) < SHUNT_ON_A:
        low = vrec[np.argmin(shunt)]
        raise MeasureError(f"the clamp is not on all along the shunt ramp (least shunt current "
                           f"{np.min(shunt) * 1e6:.3g} uA at {low:.4f} V), so its onset lies above "
                           f"{SHUNT_DETECT_V} V")
    currents = np.interp(SHUNT_SUPPLIES, np.maximum.accumulate(vrec), shunt)
    return Table("clamp shunt current", SHUNT_SUPPLIES, tuple(float(value) for value in currents))


def clamp_parameters(folder, header, netlist, code):
    """Onset, release and shunt table of the clamp at the run's corner."""
    run = folder / "clamp"
    run.mkdir(exist_ok=True)
    (run / "band.sp").write_text(band_deck(header, netlist, code))
    run_ngspice(run / "band.sp", run / "band.log")
    _, top_time, stop = band_points()
    data = read_wrdata(run / "band.dat", ["v(vrec)", "v(clamp)", "i(vshunt)"])
    onset, release, closings = band_levels(data, top_time, stop)
    print(f"model: clamp at code {code} turns on at {onset:.4f} V and off at {release:.4f} V", file=sys.stderr)
    if closings:
        print(f"model: the shunt closed {closings} more time(s) within {CHATTER_S * 1e3:g} ms of its edges",
              file=sys.stderr)
    (run / "shunt.sp").write_text(shunt_deck(header, netlist, code))
    run_ngspice(run / "shunt.sp", run / "shunt.log")
    shunt = shunt_table(read_wrdata(run / "shunt.dat", ["v(vrec)", "v(vddc)", "v(clamp)", "i(vshunt)"]))
    print(f"model: clamp shunt {shunt.y[0] * 1e3:.3f} mA at {shunt.x[0]:g} V, {shunt.y[-1] * 1e3:.3f} mA at "
          f"{shunt.x[-1]:g} V", file=sys.stderr)
    return onset, release, shunt


def quiescent_pins(text, code):
    """The quiescent testbench with its clamp trim pins set to code."""
    pattern = re.compile(r"^(Rtc([0-4])\s+TRIMC\2)\s+\S+\s+(\S+)\s*$", re.M | re.I)
    found = sorted(int(match.group(2)) for match in pattern.finditer(text))
    if found != [0, 1, 2, 3, 4]:
        raise MeasureError(f"the quiescent testbench ties clamp trim pins {found}, not 0 to 4 once each")
    return pattern.sub(lambda match: f"{match.group(1)} {'VDDC' if (code >> int(match.group(2))) & 1 else '0'} "
                                     f"{match.group(3)}", text)


# Quiescent draw with the transducer running, at forced supplies

def quiescent_table(folder, header, netlist, code):
    text = quiescent_pins((ROOT / "benches" / "quiescent.sp").read_text(), code)
    draws = []
    for supply in QUIESCENT_SUPPLIES:
        run = folder / f"quiescent_{supply:g}"
        run.mkdir(exist_ok=True)
        deck = run / "quiescent.sp"
        deck.write_text(rewrite_deck(text, header, netlist, [("{vdd}", f"{supply:g}")]))
        run_ngspice(deck, run / "ngspice.log")
        data = read_wrdata(run / "quiescent.dat", ["i(vddc)"])
        draws.append(rectifier.quiescent(data, 120.0, 1)[0][1] * 1e-6)
        print(f"model: quiescent draw {draws[-1] * 1e6:.3f} uA at {supply:g} V", file=sys.stderr)
    return Table("quiescent draw", QUIESCENT_SUPPLIES, tuple(draws))


def switch_tables(folder, header, netlist):
    """On-resistance against supply, the timing at 1.3 V and the least working supply."""
    ohms = {}
    timings = {}
    for supply in SWITCH_SUPPLIES:
        run = folder / f"switch_{supply:g}"
        run.mkdir(exist_ok=True)
        text, marks = switch_deck(header, netlist, supply)
        (run / "switch.sp").write_text(text)
        run_ngspice(run / "switch.sp", run / "ngspice.log")
        data = read_wrdata(run / "switch.dat", ["v(d)", "v(gate)", "v(vdd)", "i(vpin)"])
        result = switch_figures(data, marks, timed=supply == TIMING_SUPPLY)
        if isinstance(result, str) and supply == TIMING_SUPPLY:
            raise MeasureError(f"the switch does not work at {supply:g} V: {result}")
        if isinstance(result, str):
            print(f"model: switch inactive at {supply:g} V: {result}", file=sys.stderr)
            continue
        ohms[supply] = result["ohm"]
        timings[supply] = result
        print(f"model: switch {result['ohm']:.2f} Ohm, turn-on {result['on_delay'] * 1e6:.2f} us "
              f"at {supply:g} V", file=sys.stderr)
    if not ohms:
        raise MeasureError("the switch never closed")
    working = sorted(ohms)
    broken = [supply for supply in SWITCH_SUPPLIES if working[0] < supply and supply not in ohms]
    if broken:
        raise MeasureError(f"the switch stays open at {broken} V, above supplies where it closes")
    trip, delay = timing(timings[TIMING_SUPPLY])
    return (Table("switch on-resistance", tuple(working), tuple(ohms[supply] for supply in working)),
            working[0], trip, delay, timings[TIMING_SUPPLY]["on_delay"])


def block_parameters(folder, header, netlist, corner, code):
    """Every model parameter from the block runs."""
    path = folder / "path"
    path.mkdir(exist_ok=True)
    (path / "path.sp").write_text(path_deck(header, netlist))
    run_ngspice(path / "path.sp", path / "ngspice.log")
    pfet, combiner = path_drops(path)
    charge = gate_charge(path)

    diode = folder / "diode"
    diode.mkdir(exist_ok=True)
    (diode / "diode.sp").write_text(diode_deck(header, netlist))
    switch_diode = diode_table(run_ngspice(diode / "diode.sp", diode / "ngspice.log"))

    onset, release, shunt = clamp_parameters(folder, header, netlist, code)
    switch_ohm, least, trip, delay, on_delay = switch_tables(folder, header, netlist)
    quiescent = quiescent_table(folder, header, netlist, code)
    return Parameters(switch_ohm=switch_ohm, switch_diode=switch_diode, pfet=pfet, combiner=combiner,
                      wire_ohm=wire_ohm((ROOT / "spice" / "renflux.spice").read_text()),
                      trip_v=trip, off_delay_s=delay, on_delay_s=on_delay,
                      on_slew_v_per_s=ON_SLEW_V_PER_S, active_min_v=least, quiescent_a=quiescent,
                      gate_charge_c=charge, clamp_onset_v=onset, clamp_release_v=release, clamp_shunt_a=shunt,
                      corner=corner, notes={"clamp_code": code})


def transistor_efficiency(folder, header, netlist, rrec, ipeak):
    """PCE and VCE of the efficiency testbench on the same models and cells."""
    run = folder / "efficiency"
    run.mkdir(exist_ok=True)
    text = (ROOT / "benches" / "efficiency.sp").read_text()
    replacements = [(".param rrec=12k", f".param rrec={rrec:g}"), (".param ipeak=300u", f".param ipeak={ipeak:g}")]
    for old, _ in replacements:
        if old not in text:
            raise MeasureError(f"the efficiency testbench no longer holds '{old}'")
    (run / "efficiency.sp").write_text(rewrite_deck(text, header, netlist, replacements))
    started = time.monotonic()
    run_ngspice(run / "efficiency.sp", run / "ngspice.log")
    data = read_wrdata(run / "efficiency.dat", rectifier.VECTORS)
    figures = dict(rectifier.efficiency(data, rrec, 10e-6, 120.0, 2)[:4])
    return figures, time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m renflux.modelbench")
    parser.add_argument("--rrec", default="12k")
    parser.add_argument("--ip", default="300u")
    args = parser.parse_args(argv)
    try:
        rrec, ipeak = spice_number(args.rrec), spice_number(args.ip)
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        code = clamp_code(environment("SIGNOFF_PROCESS"))
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{path} does not exist")
        folder.mkdir(parents=True, exist_ok=True)

        parameters = block_parameters(folder, header, netlist, corner, code)
        (folder / "model_parameters.json").write_text(parameters.to_json())
        started = time.monotonic()
        model = solve(parameters, Source(ip=ipeak), Load(rrec=rrec))
        model_seconds = time.monotonic() - started
        transistors, transistor_seconds = transistor_efficiency(folder, header, netlist, rrec, ipeak)
    except (MeasureError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)

    figures = [("pce_error_pts", model["pce_pct"] - transistors["pce_pct"]),
               ("pce_pct", model["pce_pct"]), ("vce_pct", model["vce_pct"]), ("vrec_v", model["vrec_v"]),
               ("transistor_pce_pct", transistors["pce_pct"]), ("transistor_vce_pct", transistors["vce_pct"]),
               ("vce_error_pts", model["vce_pct"] - transistors["vce_pct"]),
               ("reverse_pct", model["reverse_pct"]), ("diode_pct", model["diode_pct"]),
               ("clamped", model["clamped"]), ("vrec_top_v", model["vrec_top_v"])]
    figures += [(f"loss_{name}_pct", value) for name, value in model["losses_pct"].items()]
    half_current = 200e-6
    figures += [("switch_ohm", float(parameters.switch_ohm(model["vrec_v"]))),
                ("pfet_ohm", float(parameters.pfet(model["vrec_v"], half_current)) / half_current),
                ("combiner_ohm", float(parameters.combiner(model["vrec_v"], half_current)) / half_current),
                ("wire_ohm", parameters.wire_ohm), ("trip_mv", parameters.trip_v * 1e3),
                ("off_delay_us", parameters.off_delay_s * 1e6), ("on_delay_us", parameters.on_delay_s * 1e6),
                ("active_min_v", parameters.active_min_v),
                ("iq_ua", float(parameters.quiescent_a(model["vrec_v"])) * 1e6),
                ("clamp_code", code), ("clamp_onset_v", parameters.clamp_onset_v),
                ("clamp_release_v", parameters.clamp_release_v),
                ("clamp_shunt_ma", float(parameters.clamp_shunt_a(parameters.clamp_v)) * 1e3),
                ("model_ms", model_seconds * 1e3), ("transistor_s", transistor_seconds)]
    try:
        print_figures(figures)
    except MeasureError as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
