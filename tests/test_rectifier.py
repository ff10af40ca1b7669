"""Rectifier figures on synthetic waveforms with known answers."""

import math

import numpy as np
import pytest

from renflux import measure, rectifier
from renflux.waveform import MeasureError, read_wrdata, spice_number

FREQ = 120.0
PERIOD = 1.0 / FREQ
OMEGA = 2 * math.pi * FREQ
CASES = __import__("pathlib").Path(__file__).parent / "cases"


CONDUCTION_V = 0.3


def synthetic(cycles=5, amplitude=1.3, peak=300e-6, vrec=1.25, reverse=(0.0, 0.0),
              pulses=(1, 1), step=2e-6):
    """An ideal rectifier's terminals.

    Switch 1 (VIN) conducts in the positive half cycle, switch 2 (VIP) in the
    negative one, while the differential input exceeds CONDUCTION_V. reverse[k]
    replaces the last 20 us of conduction of switch k+1 with a reverse current
    of that size. pulses[k] is the number of gate pulses of switch k+1 in
    every cycle.
    """
    time = np.arange(0.0, (cycles + 30 / 360) * PERIOD + step / 2, step)
    phase = (time * FREQ) % 1.0
    sine = np.sin(OMEGA * time)
    positive = phase < 0.5
    data = {"time": time}
    data["v(vip)"] = np.where(positive, amplitude * np.abs(sine) + 1e-3, -1e-3)
    data["v(vin)"] = np.where(positive, -1e-3, amplitude * np.abs(sine) + 1e-3)
    current = np.where(amplitude * np.abs(sine) >= CONDUCTION_V, peak * sine, 0.0)
    tail = 20e-6 / PERIOD
    edge = math.asin(CONDUCTION_V / amplitude) / (2 * math.pi)
    for switch, size in enumerate(reverse):
        end = (0.5 if switch == 0 else 1.0) - edge
        late = (phase > end - tail) & (phase <= end)
        current = np.where(late, (1 if switch == 0 else -1) * -size, current)
    data["i(vsense_p)"] = current
    data["i(vsense_n)"] = -current
    data["v(vrec)"] = np.full_like(time, vrec)
    for name in rectifier.OUTPUTS:
        data[name] = np.full_like(time, vrec)
    for switch, count in enumerate(pulses):
        start = 0.1 if switch == 0 else 0.6
        gate = np.zeros_like(time)
        for index in range(count):
            low = start + 0.3 * index / max(count, 1)
            gate = np.where((phase > low) & (phase < low + 0.1 / max(count, 1)), vrec, gate)
        data[f"v(gate{switch + 1})"] = gate
    return data


def dense_forward(amplitude=1.3, peak=300e-6):
    """Forward charge of one half cycle, on a fine grid of its own."""
    angle = np.linspace(0, math.pi, 2_000_001)
    current = np.where(amplitude * np.sin(angle) >= CONDUCTION_V, peak * np.sin(angle), 0.0)
    return float(np.mean(current)) * math.pi / OMEGA


def dense_input_power(amplitude=1.3, peak=300e-6):
    angle = np.linspace(0, math.pi, 2_000_001)
    sine = np.sin(angle)
    return float(np.mean(np.where(amplitude * sine >= CONDUCTION_V, amplitude * peak * sine ** 2, 0.0)))


def write_wrdata(path, data):
    names = ["time"] + rectifier.WAVEFORM_VECTORS
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_spice_numbers():
    print("reading SPICE suffixes")
    assert spice_number("12k") == pytest.approx(12e3)
    assert spice_number("10u") == pytest.approx(10e-6)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("1.3") == pytest.approx(1.3)
    with pytest.raises(MeasureError):
        spice_number("twelve")


def test_pce_and_vce_of_known_powers():
    print("PCE and VCE of an ideal sine in phase with its current")
    data = synthetic()
    rrec, crec = 12e3, 10e-6
    figures = dict(rectifier.efficiency(data, rrec, crec, FREQ, 2)[:3])
    input_power = dense_input_power()
    assert figures["pce_pct"] == pytest.approx(100 * 1.25 ** 2 / rrec / input_power, rel=2e-3)
    assert figures["vce_pct"] == pytest.approx(100 * 1.25 / 1.3, rel=2e-3)


def test_pce_counts_stored_energy():
    print("PCE with Crec charging during the measured cycles")
    data = synthetic()
    rrec, crec = 12e3, 10e-6
    data["v(vrec)"] = 1.2 + 0.01 * data["time"] / PERIOD
    start = (2 + 30 / 360) * PERIOD
    stop = start + 3 * PERIOD
    pce, _ = rectifier.power_figures(data, rrec, crec, start, stop)
    resistive = np.mean((1.2 + 0.01 * np.linspace(start, stop, 100001) / PERIOD) ** 2) / rrec
    stored = 0.5 * crec * ((1.2 + 0.01 * stop / PERIOD) ** 2 - (1.2 + 0.01 * start / PERIOD) ** 2)
    expected = 100 * (resistive + stored / (stop - start)) / dense_input_power()
    assert pce == pytest.approx(expected, rel=2e-3)
    # The stored energy is a sizeable part, so dropping it would be caught.
    assert stored / (stop - start) > 0.1 * resistive


def test_reverse_charge_known_ratio():
    print("reverse charge of 20 us at 50 uA against the forward charge")
    forward = dense_forward()
    for switch in range(2):
        reverse = [0.0, 0.0]
        reverse[switch] = 50e-6
        data = synthetic(reverse=tuple(reverse))
        start, stop = rectifier.cycle_bounds(FREQ, 2, 1, rectifier.PHASE_DEG)[0]
        ratio = rectifier.reverse_pct(data, switch, start, stop)
        # The tail replaces 20 us of forward current at about 70 uA.
        assert ratio == pytest.approx(100 * 50e-6 * 20e-6 / forward, rel=0.03)
        other = rectifier.reverse_pct(data, 1 - switch, start, stop)
        assert other == pytest.approx(0.0, abs=1e-6)


def test_worst_reverse_in_both_orders():
    print("worst switch picked with either switch worse")
    for reverse in ((80e-6, 20e-6), (20e-6, 80e-6)):
        data = synthetic(reverse=reverse)
        figures = dict(rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2)[:3])
        forward = dense_forward()
        assert figures["reverse_pct"] == pytest.approx(100 * 80e-6 * 20e-6 / forward, rel=0.03)


def test_gate_pulses_each_switch_and_cycle():
    print("gate pulses printed for every switch and cycle")
    for pulses in ((1, 1), (2, 1), (1, 0)):
        figures = rectifier.efficiency(synthetic(pulses=pulses), 12e3, 10e-6, FREQ, 2)
        counts = [value for name, value in figures if name == "gate_pulses"]
        assert counts == [pulses[0]] * 3 + [pulses[1]] * 3


def test_gated_share_of_forward_charge():
    print("share of forward charge carried with the gate on, worst switch in both orders")
    for switch in range(2):
        data = synthetic()
        supply = 1.25
        phase = (data["time"] * FREQ) % 1.0
        # Close each switch for its whole half cycle, then open one for its second quarter.
        data["v(gate1)"] = np.where(phase < 0.5, supply, 0.0)
        data["v(gate2)"] = np.where(phase >= 0.5, supply, 0.0)
        name = f"v(gate{switch + 1})"
        late = (phase >= 0.25 + 0.5 * switch) & (phase < 0.5 + 0.5 * switch)
        data[name] = np.where(late, 0.0, data[name])
        start, stop = rectifier.cycle_bounds(FREQ, 2, 1, rectifier.PHASE_DEG)[0]
        assert rectifier.gated_share_pct(data, switch, start, stop) == pytest.approx(50.0, abs=0.5)
        assert rectifier.gated_share_pct(data, 1 - switch, start, stop) == pytest.approx(100.0, abs=0.1)
        figures = dict(rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2)[:4])
        assert figures["gated_share_pct"] == pytest.approx(50.0, abs=0.5)


def bump(data, name, height, centre, width=20e-6):
    """Add a flat-topped rise of the given height at centre to one node."""
    shape = np.clip(2 - np.abs(data["time"] - centre) / width, 0.0, 1.0)
    data[name] = data[name] + height * shape


def test_input_excess_of_each_node():
    print("rise above VREC read on each input and pfet output")
    start, stop = rectifier.cycle_bounds(FREQ, 2, 3, rectifier.PHASE_DEG)[0][0], \
        rectifier.cycle_bounds(FREQ, 4, 1, rectifier.PHASE_DEG)[0][1]
    # Each input is bumped at its own peak, where it stands at VREC.
    centres = {"v(vip)": 3.25, "v(vin)": 3.75, rectifier.OUTPUTS[0]: 3.4, rectifier.OUTPUTS[1]: 3.9}
    for name, centre in centres.items():
        data = synthetic()
        # The inputs of the ideal bridge peak at 1.3 V against VREC 1.25 V.
        data["v(vip)"] = np.minimum(data["v(vip)"], 1.25)
        data["v(vin)"] = np.minimum(data["v(vin)"], 1.25)
        bump(data, name, 0.12, centre * PERIOD)
        assert rectifier.input_excess_mv(data, start, stop) == pytest.approx(120.0, abs=1.0)
        # A bump outside the measured cycles is not counted.
        quiet = synthetic()
        quiet["v(vip)"] = np.minimum(quiet["v(vip)"], 1.25)
        quiet["v(vin)"] = np.minimum(quiet["v(vin)"], 1.25)
        bump(quiet, name, 0.3, 1.0 * PERIOD)
        assert rectifier.input_excess_mv(quiet, start, stop) == pytest.approx(0.0, abs=1e-6)


def test_input_excess_worst_in_both_orders():
    print("highest excess picked with either output higher, and a dip below VREC read as negative")
    start, stop = rectifier.cycle_bounds(FREQ, 2, 3, rectifier.PHASE_DEG)[0][0], \
        rectifier.cycle_bounds(FREQ, 4, 1, rectifier.PHASE_DEG)[0][1]
    for first, second in ((0.05, 0.09), (0.09, 0.05)):
        data = synthetic()
        data["v(vip)"] = np.minimum(data["v(vip)"], 1.2)
        data["v(vin)"] = np.minimum(data["v(vin)"], 1.2)
        for name in rectifier.OUTPUTS:
            data[name] = data[name] - 0.1
        bump(data, rectifier.OUTPUTS[0], first + 0.1, 2.6 * PERIOD)
        bump(data, rectifier.OUTPUTS[1], second + 0.1, 3.9 * PERIOD)
        assert rectifier.input_excess_mv(data, start, stop) == pytest.approx(90.0, abs=1.0)
    data = synthetic()
    for name in ["v(vip)", "v(vin)"] + rectifier.OUTPUTS:
        data[name] = np.minimum(data[name], 1.25) - 0.02
    assert rectifier.input_excess_mv(data, start, stop) == pytest.approx(-20.0, abs=0.1)


def test_efficiency_prints_outputs_only_when_asked():
    print("output and excess figures added by the efficiency testbench, and a missing output fails")
    data = synthetic()
    bump(data, rectifier.OUTPUTS[1], 0.07, 3.4 * PERIOD)
    plain = [name for name, _ in rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2)]
    assert "input_excess_mv" not in plain and "vrec_v" not in plain
    figures = dict(rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2, outputs=True))
    assert figures["vrec_v"] == pytest.approx(1.25, rel=1e-6)
    # The synthetic inputs peak 50 mV above VREC, under the 70 mV bump.
    assert figures["input_excess_mv"] == pytest.approx(70.0, abs=1.0)
    # A rising output reads as its mean over the measured cycles, not its end.
    data["v(vrec)"] = 1.2 + 0.03 * data["time"] / PERIOD
    start = rectifier.cycle_bounds(FREQ, 2, 1, rectifier.PHASE_DEG)[0][0]
    stop = start + (rectifier.whole_cycles(data["time"], FREQ, rectifier.PHASE_DEG) - 2) * PERIOD
    figures = dict(rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2, outputs=True))
    assert figures["vrec_v"] == pytest.approx(1.2 + 0.03 * (start + stop) / 2 / PERIOD, rel=1e-6)
    del data[rectifier.OUTPUTS[0]]
    with pytest.raises(KeyError):
        rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2, outputs=True)


def test_no_forward_charge_fails():
    print("a switch with no forward charge gives no figure")
    data = synthetic()
    data["i(vsense_n)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2)


def startup_data(final=1.25, tau=0.07, cycles=60, pulses=(1, 1), drift=0.0):
    data = synthetic(cycles=cycles, vrec=final, pulses=pulses, step=20e-6)
    time = data["time"]
    data["v(vrec)"] = final * (1 - np.exp(-time / tau)) + drift * time / time[-1]
    return data


def test_startup_cycles_to_90():
    print("cycles to 90% of an exponential approach")
    data = startup_data()
    figures = dict(rectifier.startup(data, 12e3, 10e-6, FREQ))
    final = figures["vrec_v"]
    assert final == pytest.approx(1.25, rel=1e-3)
    crossing = -0.07 * math.log(1 - 0.9 * final / 1.25)
    assert figures["cycles_to_90"] == math.ceil(crossing * FREQ)


def test_startup_fails_when_unsettled_or_passive():
    print("start-up count fails when unsettled or the gates stop")
    unsettled = dict(rectifier.startup(startup_data(tau=0.4), 12e3, 10e-6, FREQ))
    assert unsettled["cycles_to_90"] == 999
    passive = dict(rectifier.startup(startup_data(pulses=(1, 0)), 12e3, 10e-6, FREQ))
    assert passive["cycles_to_90"] == 999
    chatter = dict(rectifier.startup(startup_data(pulses=(2, 1)), 12e3, 10e-6, FREQ))
    assert chatter["cycles_to_90"] == 999


def test_quiescent_sign_and_value():
    print("quiescent draw from the control supply current")
    time = np.linspace(0, 2.1 * PERIOD, 5000)
    draw = dict(rectifier.quiescent({"time": time, "i(vddc)": np.full_like(time, -2.5e-6)}, FREQ, 1))
    assert draw["iq_ua"] == pytest.approx(2.5, rel=1e-6)
    with pytest.raises(MeasureError):
        rectifier.quiescent({"time": time, "i(vddc)": np.full_like(time, 2.5e-6)}, FREQ, 1)


def test_measure_command_end_to_end(tmp_path, capsys):
    print("measure command on a written waveform file")
    path = tmp_path / "efficiency.dat"
    write_wrdata(path, synthetic())
    assert measure.main(["efficiency", str(path), "--rrec", "12k"]) == 0
    printed = [line for line in capsys.readouterr().out.split("\n") if " = " in line]
    assert printed[0].startswith("pce_pct = ")
    assert sum(line.startswith("gate_pulses = 1") for line in printed) == 6
    assert printed[-5].startswith("vrec_v = 1.25")
    assert printed[-4].startswith("input_excess_mv = ")
    assert [line.split(" = ")[0] for line in printed[-3:]] == ["vrec_max_v", "pin_max_v", "pin_min_v"]


def test_missing_or_garbled_input_fails(tmp_path):
    print("missing file, garbled line and missing vector fail")
    assert measure.main(["efficiency", str(tmp_path / "absent.dat")]) == 1
    assert measure.main(["efficiency", str(CASES / "garbled_efficiency.dat")]) == 1
    path = tmp_path / "short.dat"
    with open(path, "w") as handle:
        handle.write("time v(vip)\n" + "".join(f"{index} 0\n" for index in range(20)))
    with pytest.raises(MeasureError):
        read_wrdata(path, rectifier.VECTORS)
    assert measure.main(["quiescent", str(path)]) == 1
    # A file written before the pfet outputs were saved lacks them.
    data = synthetic()
    names = ["time"] + rectifier.VECTORS
    path = tmp_path / "no_outputs.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.9e")
    assert measure.main(["efficiency", str(path), "--rrec", "12k"]) == 1


def spike(data, name, value, moment):
    """Set one node to value at the sample nearest to moment."""
    data[name] = data[name].copy()
    data[name][int(np.argmin(np.abs(data["time"] - moment)))] = value


def test_extremes_known_values():
    print("highest VREC and highest and lowest pin read on their own nodes")
    data = synthetic()
    spike(data, "v(vrec)", 1.9, 2.3 * PERIOD)
    spike(data, "v(vip)", 2.05, 3.3 * PERIOD)
    spike(data, "v(vin)", -0.7, 3.8 * PERIOD)
    figures = dict(rectifier.extremes(data))
    assert figures["vrec_max_v"] == pytest.approx(1.9, abs=1e-9)
    assert figures["pin_max_v"] == pytest.approx(2.05, abs=1e-9)
    assert figures["pin_min_v"] == pytest.approx(-0.7, abs=1e-9)
    # A high VREC alone is not a pin's excursion.
    plain = synthetic()
    spike(plain, "v(vrec)", 2.5, 2.3 * PERIOD)
    figures = dict(rectifier.extremes(plain))
    assert figures["vrec_max_v"] == pytest.approx(2.5, abs=1e-9)
    assert figures["pin_max_v"] == pytest.approx(1.301, abs=1e-6)
    assert figures["pin_min_v"] == pytest.approx(-1e-3, abs=1e-9)


def test_extremes_of_each_pin():
    print("each of VIP, VIN, VDC1 and VDC2 read for the highest and the lowest value")
    for index, name in enumerate(rectifier.PINS):
        data = synthetic()
        spike(data, name, 1.9 + 0.01 * index, (2.2 + 0.4 * index) * PERIOD)
        spike(data, name, -0.6 - 0.01 * index, (2.4 + 0.4 * index) * PERIOD)
        figures = dict(rectifier.extremes(data))
        assert figures["pin_max_v"] == pytest.approx(1.9 + 0.01 * index, abs=1e-9)
        assert figures["pin_min_v"] == pytest.approx(-0.6 - 0.01 * index, abs=1e-9)
        assert figures["vrec_max_v"] == pytest.approx(1.25, abs=1e-9)


def test_extremes_worst_pin_in_both_orders():
    print("worst pin picked with either output the higher and either input the lower")
    first, second = rectifier.OUTPUTS
    for high in ((1.85, 1.92), (1.92, 1.85)):
        data = synthetic()
        spike(data, first, high[0], 2.6 * PERIOD)
        spike(data, second, high[1], 3.1 * PERIOD)
        assert dict(rectifier.extremes(data))["pin_max_v"] == pytest.approx(1.92, abs=1e-9)
    for low in ((-0.4, -0.75), (-0.75, -0.4)):
        data = synthetic()
        spike(data, "v(vip)", low[0], 2.6 * PERIOD)
        spike(data, "v(vin)", low[1], 3.1 * PERIOD)
        assert dict(rectifier.extremes(data))["pin_min_v"] == pytest.approx(-0.75, abs=1e-9)


def test_extremes_cover_the_whole_run():
    print("extremes read from the first sample to the last, settling cycles included")
    data = synthetic()
    spike(data, "v(vrec)", 1.95, 0.0)
    spike(data, rectifier.OUTPUTS[1], 2.2, 0.0)
    spike(data, "v(vin)", -0.78, data["time"][-1])
    figures = dict(rectifier.efficiency(data, 12e3, 10e-6, FREQ, 2, outputs=True))
    assert figures["vrec_max_v"] == pytest.approx(1.95, abs=1e-9)
    assert figures["pin_max_v"] == pytest.approx(2.2, abs=1e-9)
    assert figures["pin_min_v"] == pytest.approx(-0.78, abs=1e-9)
    # The measured cycles alone see neither spike at the start.
    assert figures["vrec_v"] == pytest.approx(1.25, rel=1e-6)
    assert figures["input_excess_mv"] == pytest.approx(51.0, abs=0.5)


def test_extremes_missing_vector_fails():
    print("a missing pin or VREC gives no extreme")
    for name in ["v(vrec)"] + rectifier.PINS:
        data = synthetic()
        del data[name]
        with pytest.raises(MeasureError, match="missing"):
            rectifier.extremes(data)


def test_startup_prints_extremes():
    print("start-up extremes over the whole run, settled and short unsettled runs")
    data = startup_data()
    spike(data, "v(vip)", -0.72, 0.0)
    spike(data, rectifier.OUTPUTS[0], 1.97, 30.4 * PERIOD)
    figures = dict(rectifier.startup(data, 12e3, 10e-6, FREQ))
    assert figures["cycles_to_90"] < 999
    assert figures["vrec_max_v"] == pytest.approx(float(np.max(data["v(vrec)"])), abs=1e-12)
    assert figures["pin_max_v"] == pytest.approx(1.97, abs=1e-9)
    assert figures["pin_min_v"] == pytest.approx(-0.72, abs=1e-9)
    # A cold start of ten cycles that is still rising fails its count but keeps its extremes.
    rising = startup_data(final=3.0, tau=0.4, cycles=10)
    figures = dict(rectifier.startup(rising, 10e6, 10e-6, FREQ))
    assert figures["cycles_to_90"] == 999
    assert figures["vrec_max_v"] == pytest.approx(3.0 * (1 - math.exp(-rising["time"][-1] / 0.4)), rel=1e-9)
    # Shorter than the settling window
    short = dict(rectifier.startup(startup_data(final=3.0, tau=0.4, cycles=3), 10e6, 10e-6, FREQ))
    assert short["cycles_to_90"] == 999
    assert short["pin_min_v"] == pytest.approx(-1e-3, abs=1e-9)
    # A short run fails its count even where its few cycles look settled.
    flat = dict(rectifier.startup(startup_data(tau=2e-4, cycles=4), 12e3, 10e-6, FREQ))
    assert flat["cycles_to_90"] == 999 and flat["startup_settling_pct"] < 0.5
    with pytest.raises(MeasureError):
        rectifier.startup(startup_data(final=0.0), 12e3, 10e-6, FREQ)


def test_startup_command_end_to_end(tmp_path, capsys):
    print("start-up measure on a written waveform file, and a missing or garbled one fails")
    data = startup_data(final=3.0, tau=0.4, cycles=10)
    spike(data, "v(vin)", -0.65, 1.5 * PERIOD)
    path = tmp_path / "startup.dat"
    write_wrdata(path, data)
    assert measure.main(["startup", str(path), "--rrec", "10meg"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["cycles_to_90"]) == 999
    assert float(printed["pin_min_v"]) == pytest.approx(-0.65, abs=1e-6)
    assert float(printed["vrec_max_v"]) == pytest.approx(float(np.max(data["v(vrec)"])), rel=1e-5)
    # A file written before the pfet outputs were saved lacks them.
    names = ["time"] + rectifier.VECTORS
    old = tmp_path / "old_startup.dat"
    with open(old, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.9e")
    assert measure.main(["startup", str(old), "--rrec", "10meg"]) == 1
    assert measure.main(["startup", str(CASES / "garbled_startup.dat"), "--rrec", "10meg"]) == 1
