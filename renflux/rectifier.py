"""Rectifier figures from whole-circuit waveforms."""

import math

import numpy as np

from renflux.waveform import (MeasureError, cycle_bounds, integral, mean, rising_edges,
                              whole_cycles)

# Cycles start 30 degrees after the source's zero crossing, so that each
# whole cycle holds exactly one conduction interval of each switch.
PHASE_DEG = 30.0

# A switch can conduct only while its drain sits near VSS. Reverse current is
# counted inside that window, where no other device drives the pin.
DRAIN_WINDOW_V = 0.2

# Switch 1 is on VIN, switch 2 on VIP. Each row: drain, gate, current into the pin.
SWITCHES = (("v(vin)", "v(gate1)", "i(vsense_n)"),
            ("v(vip)", "v(gate2)", "i(vsense_p)"))

VECTORS = ["v(vip)", "v(vin)", "v(vrec)", "v(gate1)", "v(gate2)", "i(vsense_p)", "i(vsense_n)"]

# The outputs of the input pfets, inside the top level, which the efficiency
# and start-up testbenches also write so that their rise above VREC and their
# extremes can be read
OUTPUTS = ["v(xdut.xcore.vdc1)", "v(xdut.xcore.vdc2)"]
WAVEFORM_VECTORS = VECTORS + OUTPUTS

# The nodes that the output clamp must hold within their rating
PINS = ["v(vip)", "v(vin)"] + OUTPUTS


def switch_currents(data, switch):
    """Forward and reverse current of one switch, zero outside its drain window."""
    drain, _, current = SWITCHES[switch]
    outward = -data[current]
    window = data[drain] < DRAIN_WINDOW_V
    return (np.where(window, np.maximum(outward, 0.0), 0.0),
            np.where(window, np.maximum(-outward, 0.0), 0.0))


def forward_charge(data, switch, forward, start, stop):
    """Integral of a switch's forward current, which must show real conduction."""
    charge = integral(data["time"], forward, start, stop)
    if charge < 1e-9:
        raise MeasureError(f"switch {switch + 1} carried no forward charge "
                           f"between {start:.4g} and {stop:.4g} s")
    return charge


def gated_share_pct(data, switch, start, stop):
    """Share of one switch's forward charge in [start, stop) carried while its gate was on.

    The rest went through the body diode, as after a dropout that left the
    switch open for the rest of the half cycle.
    """
    _, gate, _ = SWITCHES[switch]
    time = data["time"]
    supply = mean(time, data["v(vrec)"], start, stop)
    forward, _ = switch_currents(data, switch)
    gated = integral(time, np.where(data[gate] > 0.5 * supply, forward, 0.0), start, stop)
    return 100.0 * gated / forward_charge(data, switch, forward, start, stop)


def gate_pulses(data, switch, start, stop):
    """Rising edges of one switch's gate in [start, stop)."""
    _, gate, _ = SWITCHES[switch]
    supply = mean(data["time"], data["v(vrec)"], start, stop)
    if supply <= 0.1:
        return 0
    return len(rising_edges(data["time"], data[gate], 0.3 * supply, 0.7 * supply, start, stop))


def reverse_pct(data, switch, start, stop):
    """Reverse charge of one switch in [start, stop) over its forward charge, in percent."""
    forward, reverse = switch_currents(data, switch)
    charge = integral(data["time"], reverse, start, stop)
    return 100.0 * charge / forward_charge(data, switch, forward, start, stop)


def input_excess_mv(data, start, stop):
    """Highest rise of VIP, VIN, VDC1 or VDC2 above VREC in [start, stop], in mV."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    highest = np.max([data[name] for name in ["v(vip)", "v(vin)"] + OUTPUTS], axis=0)
    return 1e3 * float(np.max(highest[inside] - data["v(vrec)"][inside]))


def extremes(data):
    """Highest VREC and the highest and lowest of VIP, VIN, VDC1 and VDC2, in V.

    They are read over the whole run from its first sample, settling cycles
    included, because the rating holds at every moment.
    """
    missing = [name for name in ["v(vrec)"] + PINS if name not in data]
    if missing:
        raise MeasureError(f"missing vectors {', '.join(missing)}")
    pins = np.array([data[name] for name in PINS])
    return [("vrec_max_v", float(np.max(data["v(vrec)"]))),
            ("pin_max_v", float(np.max(pins))),
            ("pin_min_v", float(np.min(pins)))]


def power_figures(data, rrec, crec, start, stop):
    """PCE and VCE in percent over [start, stop)."""
    time = data["time"]
    vrec = data["v(vrec)"]
    differential = data["v(vip)"] - data["v(vin)"]
    span = stop - start
    input_power = integral(time, differential * data["i(vsense_p)"], start, stop) / span
    if input_power <= 0:
        raise MeasureError(f"input power {input_power:.3g} W is not positive")
    stored = 0.5 * crec * (np.interp(stop, time, vrec) ** 2 - np.interp(start, time, vrec) ** 2)
    output_power = integral(time, vrec ** 2 / rrec, start, stop) / span + stored / span
    inside = (time >= start) & (time <= stop)
    peak = float(np.max(np.abs(differential[inside])))
    if peak <= 0:
        raise MeasureError("no input swing")
    vce = 100.0 * mean(time, vrec, start, stop) / peak
    return 100.0 * output_power / input_power, vce


def efficiency(data, rrec, crec, freq, settle_cycles, outputs=False):
    """Figures of the efficiency testbench, as (name, value) pairs in print order.

    With outputs, the mean output, the rise of the inputs and pfet outputs
    above VREC and the extremes of the whole run are added, which needs
    OUTPUTS in data.
    """
    count = whole_cycles(data["time"], freq, PHASE_DEG) - settle_cycles
    if count < 1:
        raise MeasureError("the run holds no whole cycle after settling")
    cycles = cycle_bounds(freq, settle_cycles, count, PHASE_DEG)
    start, stop = cycles[0][0], cycles[-1][1]
    pce, vce = power_figures(data, rrec, crec, start, stop)
    figures = [("pce_pct", pce), ("vce_pct", vce)]
    worst = max(reverse_pct(data, switch, *cycle) for switch in range(2) for cycle in cycles)
    figures.append(("reverse_pct", worst))
    figures.append(("gated_share_pct",
                    min(gated_share_pct(data, switch, *cycle) for switch in range(2) for cycle in cycles)))
    for switch in range(2):
        for cycle in cycles:
            figures.append(("gate_pulses", gate_pulses(data, switch, *cycle)))
    if outputs:
        figures.append(("vrec_v", mean(data["time"], data["v(vrec)"], start, stop)))
        figures.append(("input_excess_mv", input_excess_mv(data, start, stop)))
        figures += extremes(data)
    return figures


def startup(data, rrec, crec, freq, settled_pct=0.5, active_cycles=5):
    """Figures of the start-up testbench, with the extremes of the whole run.

    cycles_to_90 reads 999 when the run holds fewer than active_cycles + 1
    whole cycles, the output has not settled over the last active_cycles
    cycles, never reaches 90% of the last cycle's mean, or the switches are
    not closing exactly once a cycle at the end of the run (a rectifier left
    in passive operation settles too, but lower). A short run that has not
    settled thus still gives its extremes.
    """
    time = data["time"]
    vrec = data["v(vrec)"]
    count = whole_cycles(time, freq, PHASE_DEG)
    if count < 1:
        raise MeasureError("the run holds no whole cycle")
    cycles = cycle_bounds(freq, 0, count, PHASE_DEG)
    means = [mean(time, vrec, *cycle) for cycle in cycles]
    final = means[-1]
    if final <= 0:
        raise MeasureError(f"the output is {final:.3g} V in the last cycle")
    figures = [("vrec_v", final)]
    last = cycles[-active_cycles:]
    spread = 100.0 * (max(means[-active_cycles:]) - min(means[-active_cycles:])) / final
    pulses = [gate_pulses(data, switch, *cycle) for switch in range(2) for cycle in last]
    reached = np.nonzero(vrec >= 0.9 * final)[0]
    short = count < active_cycles + 1
    if short or spread > settled_pct or any(pulse != 1 for pulse in pulses) or len(reached) == 0:
        cycles_to_90 = 999
    else:
        cycles_to_90 = int(math.ceil(time[reached[0]] * freq))
    figures.insert(0, ("cycles_to_90", cycles_to_90))
    figures.append(("startup_settling_pct", spread))
    pce, vce = power_figures(data, rrec, crec, *cycles[-1])
    worst = max(reverse_pct(data, switch, *cycles[-1]) for switch in range(2))
    figures += [("startup_pce_pct", pce), ("startup_vce_pct", vce), ("startup_reverse_pct", worst),
                ("startup_gate_pulses_min", min(pulses)), ("startup_gate_pulses_max", max(pulses))]
    return figures + extremes(data)


def quiescent(data, freq, settle_cycles):
    """Average control-supply draw in uA over the first whole cycle after settling."""
    start, stop = cycle_bounds(freq, settle_cycles, 1, PHASE_DEG)[0]
    draw = -mean(data["time"], data["i(vddc)"], start, stop)
    if draw <= 0:
        raise MeasureError(f"control supply draw {draw:.3g} A is not positive")
    return [("iq_ua", draw * 1e6)]
