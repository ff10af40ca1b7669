"""Model testbench readings on synthetic runs with known answers."""

import math

import numpy as np
import pytest

from renflux import modelbench, sweeps
from renflux.waveform import MeasureError

SUPPLY = 1.3


def switch_run(ohm=65.0, on_delay=5e-6, trip=-1.1e-3, off_delay=30e-6, closes=True, step=0.2e-6):
    """The switch testbench's waveforms for a switch of known figures.

    The drain follows the drive while the gate is low and carries the drive's
    current through ohm while it is high. The gate rises on_delay after the
    drain falls through 0 V (and right after the second fall), and falls
    off_delay after the current falls through -trip / ohm in each ramp.
    """
    points, marks = modelbench.switch_drive(SUPPLY)
    time = np.arange(0.0, marks["stop"], step)
    drive = np.interp(time, *zip(*points))
    through = -drive / (modelbench.DRIVE_OHM + ohm)
    zero = marks["fall"] + modelbench.END_V / modelbench.ON_SLEW_V_PER_S
    closings = (zero + on_delay, marks["second"][0] - modelbench.BLANKING_S + 1e-6)
    gate = np.zeros_like(time)
    for closing, name in zip(closings, ("first", "second")):
        start, stop = marks[name]
        ramp = (time >= start) & (time <= stop)
        opening = time[ramp][np.nonzero(through[ramp] <= -trip / ohm)[0][0]] + off_delay
        if closes:
            gate[(time >= closing) & (time < opening)] = SUPPLY
    on = gate > 0.5 * SUPPLY
    current = np.where(on, through, 0.0)
    drain = np.where(on, -current * ohm, drive)
    return {"time": time, "v(d)": drain, "v(gate)": gate, "v(vdd)": np.full_like(time, SUPPLY),
            "i(vpin)": -current}, marks


def test_switch_figures_read_resistance_and_turn_on_delay():
    print("modelbench: 65 Ohm switch that closes 5 us after the drain falls through 0 V")
    data, marks = switch_run()
    result = modelbench.switch_figures(data, marks, timed=True)
    assert result["ohm"] == pytest.approx(65.0, rel=1e-6)
    assert result["on_delay"] == pytest.approx(5e-6, abs=0.3e-6)


def test_trip_point_and_delay_come_apart_from_two_slopes():
    print("modelbench: trip point -1.1 mV and 30 us delay from two ramps")
    data, marks = switch_run(trip=-1.1e-3, off_delay=30e-6)
    result = modelbench.switch_figures(data, marks, timed=True)
    trip, delay = modelbench.timing(result)
    assert trip == pytest.approx(-1.1e-3, abs=0.05e-3)
    assert delay == pytest.approx(30e-6, abs=2e-6)
    late, _ = modelbench.timing(modelbench.switch_figures(*switch_run(trip=+1e-3, off_delay=5e-6), timed=True))
    assert late == pytest.approx(1e-3, abs=0.05e-3)


def test_swapped_ramps_fail():
    print("modelbench: slow ramp given as the fast one")
    result = {"ohm": 65.0, "first": (14.7e-6, 0.076), "second": (10.3e-6, 0.228)}
    with pytest.raises(MeasureError, match="slope"):
        modelbench.timing(result)


def test_switch_that_never_closes_is_reported_not_measured():
    print("modelbench: a gate that never rises")
    data, marks = switch_run(closes=False)
    assert modelbench.switch_figures(data, marks) == "the gate never rose"


def test_late_gate_counts_as_inactive():
    print("modelbench: a gate that rises 80 us late")
    data, marks = switch_run(on_delay=80e-6)
    assert "rose 80 us" in modelbench.switch_figures(data, marks)


def test_wire_sum_and_missing_wire():
    print("modelbench: top-level wires in the path")
    text = "* top\nRvip_p VIP VIPP 1\nRvin_s VIN VINS 1.5\nRdc1 VDC1 VDC1C 2\nRrec VRECC VREC 0.5\nRdc2 A B 7\n"
    assert modelbench.wire_ohm(text) == pytest.approx(5.0)
    with pytest.raises(MeasureError, match="rrec"):
        modelbench.wire_ohm(text.replace("Rrec VRECC VREC 0.5\n", ""))


def test_diode_table_from_printed_drops():
    print("modelbench: body-diode drops printed by ngspice")
    drops = np.linspace(0.2, 0.7, len(modelbench.DIODE_CURRENTS))
    output = "".join(f"v(d) = {-drop:.6e}\n" for drop in drops)
    table = modelbench.diode_table(output)
    assert table(modelbench.DIODE_CURRENTS[3]) == pytest.approx(drops[3])
    with pytest.raises(MeasureError, match="printed"):
        modelbench.diode_table(output.split("\n", 1)[1])
    with pytest.raises(MeasureError, match="rise"):
        modelbench.diode_table("".join(f"v(d) = {-drop:.6e}\n" for drop in drops[::-1]))


def test_path_sweeps_give_drops_and_reject_a_wrong_current(tmp_path):
    print("modelbench: pfet 10 Ohm and combiner 40 Ohm path sweeps")
    supplies = np.array(modelbench.SUPPLIES)
    for index, current in enumerate(modelbench.PATH_CURRENTS):
        rows = [f"{supply:.6e} {supply + current * 50:.6e} {supply + current * 40:.6e} {supply:.6e} {current:.6e}"
                for supply in supplies]
        (tmp_path / f"path_{index}.dat").write_text("v-sweep v(vip) v(vdc1) v(vrec) i(vmeas)\n" + "\n".join(rows))
    pfet, combiner = modelbench.path_drops(tmp_path)
    assert float(pfet(1.3, 200e-6)) == pytest.approx(200e-6 * 10, rel=1e-6)
    assert float(combiner(1.3, 200e-6)) == pytest.approx(200e-6 * 40, rel=1e-6)
    (tmp_path / "path_3.dat").write_text((tmp_path / "path_3.dat").read_text().replace("2.000000e-05", "9.000000e-05"))
    with pytest.raises(MeasureError, match="forced"):
        modelbench.path_drops(tmp_path)


def test_garbled_path_sweep_fails(tmp_path):
    print("modelbench: a garbled path sweep")
    for index in range(len(modelbench.PATH_CURRENTS)):
        (tmp_path / f"path_{index}.dat").write_text("v-sweep v(vip) v(vdc1)\n1 2 x\n")
    with pytest.raises(MeasureError):
        modelbench.path_drops(tmp_path)


def test_rewritten_deck_takes_the_run_models_and_cells():
    print("modelbench: efficiency testbench on the run's header and netlist")
    text = ("Title\n.lib /kit/models.lib tt\n.include ../spice/renflux.spice\n"
            ".include ../build/netlist/combiner.spice\n.param rrec=12k\nXdut a b renflux\n.end\n")
    deck = modelbench.rewrite_deck(text, "/run/header.spice", "/run/cells.spice", [(".param rrec=12k", ".param rrec=9000")])
    lines = deck.splitlines()
    assert lines[0] == "Title"
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert not any(line.startswith(".lib") or "build/netlist" in line for line in lines)
    assert ".param rrec=9000" in lines
    assert any(line.endswith('spice/renflux.spice"') and line.startswith('.include "/') for line in lines)


def test_sweep_table_round_trip_and_garbled_table(tmp_path):
    print("sweeps: model table written and read back, then garbled")
    rows = [{"corner": "tt", "sweep": "load", "rrec": 5e3, "ip": 300e-6, "vrec_v": 0.72, "pce_pct": 96.1,
             "vce_pct": 95.0, "active": 1.0, "model_ms": 900.0, "failure": ""},
            {"corner": "tt", "sweep": "ip", "rrec": 12e3, "ip": 100e-6, "model_ms": 50.0,
             "failure": "the rectifier cannot hold even 0.1 V"}]
    path = tmp_path / "model.csv"
    sweeps.write_rows(path, rows)
    back = sweeps.read_rows(path)
    assert back[0]["pce_pct"] == pytest.approx(96.1) and back[1]["failure"].startswith("the rectifier")
    assert sweeps.model_at(back, "tt", "ip", 12e3, 100e-6)["failure"]
    with pytest.raises(MeasureError, match="no point"):
        sweeps.model_at(back, "slow", "ip", 12e3, 100e-6)
    path.write_text(path.read_text().replace("96.1", "ninety"))
    with pytest.raises(MeasureError, match="garbled"):
        sweeps.read_rows(path)
    with pytest.raises(MeasureError):
        sweeps.read_rows(tmp_path / "absent.csv")


def test_transistor_points_cover_both_ends_and_the_middle():
    print("sweeps: transistor points")
    points = sweeps.transistor_points()
    loads = [rrec for sweep, rrec, _ in points if sweep == "load"]
    currents = [ip for sweep, _, ip in points if sweep == "ip"]
    assert loads == [min(sweeps.LOADS), 30e3, max(sweeps.LOADS)]
    assert currents == [min(sweeps.CURRENTS), 450e-6, max(sweeps.CURRENTS)]
    assert max(sweeps.LOADS) == 10e6 and max(sweeps.CURRENTS) == 1e-3
    grid = sweeps.sweep_points()
    assert all(any(math.isclose(rrec, other) and math.isclose(ip, other_ip) for _, other, other_ip in grid)
               for _, rrec, ip in points)


def test_transistor_point_reads_power_drift_and_pulses(tmp_path):
    print("sweeps: a transistor point with a known waveform")
    from test_rectifier import synthetic, write_wrdata

    run = tmp_path / "point" / "spec" / "efficiency" / "tt"
    run.mkdir(parents=True)
    data = synthetic(vrec=1.25)
    data["v(vrec)"] = 1.25 * (1 + 0.01 * data["time"] / data["time"][-1])
    write_wrdata(run / "efficiency.dat", data)
    (run / "run.log").write_text("Total analysis time (seconds) = 42.5\n")
    found = sweeps.transistor_point(tmp_path / "point", 12e3)
    cycles = sweeps.cycle_bounds(120.0, 2, 3, 30.0)
    start, stop = cycles[0][0], cycles[-1][1]
    pce, vce = sweeps.rectifier.power_figures(data, 12e3, 10e-6, start, stop)
    assert found["pce_pct"] == pytest.approx(pce) and found["vce_pct"] == pytest.approx(vce)
    assert found["drift_pct"] == pytest.approx(100 * 0.01 * 2 / 5.083, rel=0.05)
    assert found["gate_pulses_min"] == found["gate_pulses_max"] == 1
    assert found["seconds"] == pytest.approx(42.5)
    assert found["cycles"] == 3
    with pytest.raises(MeasureError, match="one efficiency.dat"):
        sweeps.transistor_point(tmp_path / "absent", 12e3)


def test_clamped_transistor_point_reads_only_the_last_cycles(tmp_path):
    print("sweeps: a run that charges for four cycles and then sits in the band")
    from test_rectifier import synthetic, write_wrdata

    run = tmp_path / "point" / "spec" / "efficiency" / "tt"
    run.mkdir(parents=True)
    data = synthetic(cycles=7, vrec=1.7)
    cycle = (data["time"] * 120.0 - 30 / 360)
    data["v(vrec)"] = np.where(cycle < 4, 1.55 + 0.15 * np.clip(cycle, 0, 4) / 4, 1.70 + 0.006 * np.sin(2 * np.pi * 120 * 7 * data["time"]))
    write_wrdata(run / "efficiency.dat", data)
    (run / "run.log").write_text("Total analysis time (seconds) = 300\n")
    found = sweeps.transistor_point(tmp_path / "point", 40e3, settle=4)
    assert found["cycles"] == 3
    assert found["vrec_v"] == pytest.approx(1.70, abs=1e-3)
    assert found["vrec_max_v"] == pytest.approx(1.706, abs=2e-4)
    assert found["vrec_min_v"] == pytest.approx(1.694, abs=2e-4)
    assert abs(found["drift_pct"]) < 0.05
    early = sweeps.transistor_point(tmp_path / "point", 40e3, settle=2)
    assert early["vrec_v"] < 1.69 and early["drift_pct"] > 1
    with pytest.raises(MeasureError, match="no whole cycle"):
        sweeps.transistor_point(tmp_path / "point", 40e3, settle=7)


# Clamp readings

def band_run(onset=1.7160, release=1.7032, openings=(), closings=(), drop=3e-3):
    """The band read of a clamp on from onset on the rise to release on the fall.

    Each (moment, length) of openings opens the shunt and each of closings
    closes it for that long. VREC sits drop below the force while the shunt
    is on, so the shunt switches at the force's level.
    """
    points, top_time, stop = modelbench.band_points()
    time = np.arange(0.0, stop + 10e-6, 10e-6)
    force = np.interp(time, *zip(*points))
    on = ((time < top_time) & (force >= onset)) | ((time >= top_time) & (force > release))
    for moment, length in openings:
        on &= ~((time >= moment) & (time < moment + length))
    for moment, length in closings:
        on |= (time >= moment) & (time < moment + length)
    shunt = np.where(on, 3e-3, 1e-9)
    vrec = force - drop * on
    return {"time": time, "v(vrec)": vrec, "v(clamp)": vrec * on, "i(vshunt)": shunt}, top_time, stop


def edge_times(onset=1.7160, release=1.7032):
    _, top_time, _ = modelbench.band_points()
    return ((onset - modelbench.BAND_BOTTOM_V) / modelbench.BAND_V_PER_S,
            top_time + (modelbench.BAND_TOP_V - release) / modelbench.BAND_V_PER_S)


def test_band_levels_read_onset_and_release():
    print("modelbench: clamp on at 1.716 V, off at 1.7032 V, then on at 1.69 V and off at 1.66 V")
    data, top_time, stop = band_run()
    onset, release, closings = modelbench.band_levels(data, top_time, stop)
    assert onset == pytest.approx(1.7160, abs=0.1e-3)
    assert release == pytest.approx(1.7032, abs=0.1e-3)
    assert closings == 0
    data, top_time, stop = band_run(onset=1.69, release=1.66)
    onset, release, _ = modelbench.band_levels(data, top_time, stop)
    assert onset == pytest.approx(1.69, abs=0.1e-3) and release == pytest.approx(1.66, abs=0.1e-3)


def test_band_levels_count_chatter_at_the_edges():
    print("modelbench: the shunt chatters once at turn-on and twice at release")
    up, down = edge_times()
    data, top_time, stop = band_run(openings=[(up + 50e-6, 30e-6)],
                                    closings=[(down + 100e-6, 40e-6), (down + 300e-6, 40e-6)])
    onset, release, closings = modelbench.band_levels(data, top_time, stop)
    assert onset == pytest.approx(1.7160, abs=0.1e-3)
    assert release == pytest.approx(1.7032, abs=0.1e-3)
    assert closings == 3


def test_band_read_that_chatters_late_or_never_switches_fails():
    print("modelbench: band reads with a late closing, no closing, or the shunt on at the start")
    _, down = edge_times()
    data, top_time, stop = band_run(closings=[(down + 5e-3, 0.1e-3)])
    with pytest.raises(MeasureError, match="turns on 2"):
        modelbench.band_levels(data, top_time, stop)
    data, top_time, stop = band_run(onset=2.0, release=1.99)
    with pytest.raises(MeasureError, match="no edge"):
        modelbench.band_levels(data, top_time, stop)
    data, top_time, stop = band_run(onset=1.5, release=1.45)
    with pytest.raises(MeasureError, match="on at an end"):
        modelbench.band_levels(data, top_time, stop)
    data, top_time, stop = band_run()
    short = data["time"] < 0.9 * stop
    with pytest.raises(MeasureError, match="short of"):
        modelbench.band_levels({name: values[short] for name, values in data.items()}, top_time, stop)


def test_band_read_with_its_edges_swapped_fails():
    print("modelbench: a shunt that turns off on the way up and on on the way down")
    data, top_time, stop = band_run()
    data["i(vshunt)"] = np.where(data["i(vshunt)"] > 1e-3, 1e-9, 3e-3)
    data["i(vshunt)"][0] = data["i(vshunt)"][-1] = 1e-9
    with pytest.raises(MeasureError):
        modelbench.band_levels(data, top_time, stop)


def shunt_run(ohm=250.0, at_1v65=3.0e-3, flag_low_below=None, top=None):
    """The shunt read: VREC ramped after the hold, the shunt a line of slope 1 / ohm."""
    stop = modelbench.SHUNT_HOLD_S + (modelbench.SHUNT_SUPPLIES[-1] + modelbench.SHUNT_PAST_V
                                      - modelbench.SHUNT_SUPPLIES[0]) / modelbench.SHUNT_V_PER_S
    time = np.arange(0.0, stop + 1e-6, 2e-6)
    top = top or modelbench.SHUNT_SUPPLIES[-1] + modelbench.SHUNT_PAST_V
    force = np.interp(time, [0, modelbench.SHUNT_HOLD_S, stop], [1.5, 1.5, top])
    shunt = at_1v65 + (force - 1.65) / ohm
    vrec = force - shunt * 1.0
    flag = np.full_like(time, 1.75)
    if flag_low_below is not None:
        flag = np.where(vrec < flag_low_below, 0.0, flag)
        shunt = np.where(vrec < flag_low_below, 1e-9, shunt)
    return {"time": time, "v(vrec)": vrec, "v(vddc)": np.full_like(time, 1.75), "v(clamp)": flag,
            "i(vshunt)": shunt}


def test_shunt_table_reads_the_current_against_vrec():
    print("modelbench: a shunt of 3 mA at 1.65 V rising by 4 mA/V")
    table = modelbench.shunt_table(shunt_run())
    assert table.x == modelbench.SHUNT_SUPPLIES
    for supply in (1.5, 1.65, 1.8):
        # VREC sits one shunt current times 1 Ohm below the force
        force = (supply + 3.0e-3 - 1.65 / 250.0) / (1 - 1 / 250.0)
        expected = 3.0e-3 + (force - 1.65) / 250.0
        assert float(table(supply)) == pytest.approx(expected, rel=1e-3)
    assert float(table(1.8)) > float(table(1.5)) * 1.3


def test_shunt_read_with_the_clamp_off_or_short_fails():
    print("modelbench: shunt reads with the detector off at the bottom, or a ramp that stops early")
    with pytest.raises(MeasureError, match="not on all along"):
        modelbench.shunt_table(shunt_run(flag_low_below=1.6))
    with pytest.raises(MeasureError, match="covers"):
        modelbench.shunt_table(shunt_run(top=1.75))


def test_clamp_code_pins_and_quiescent_rewrite():
    print("modelbench: clamp codes of the corners and their trim pins")
    assert [modelbench.clamp_code(process) for process in ("tt", "SS", "ff")] == [13, 21, 7]
    with pytest.raises(MeasureError, match="no clamp code"):
        modelbench.clamp_code("sf")
    assert modelbench.clamp_pins(13, pin="TC", name="Rtc") == ["Rtc4 TC4 0 100000", "Rtc3 TC3 VREC 100000", "Rtc2 TC2 VREC 100000",
                                         "Rtc1 TC1 0 100000", "Rtc0 TC0 VREC 100000"]
    with pytest.raises(MeasureError, match="out of range"):
        modelbench.clamp_pins(32, pin="TC", name="Rtc")
    text = "".join(f"Rtc{bit} TRIMC{bit} {'VDDC' if bit in (3, 2, 0) else '0'} 100k\n" for bit in (4, 3, 2, 1, 0))
    pins = modelbench.quiescent_pins(text, 21).splitlines()
    assert pins == ["Rtc4 TRIMC4 VDDC 100k", "Rtc3 TRIMC3 0 100k", "Rtc2 TRIMC2 VDDC 100k", "Rtc1 TRIMC1 0 100k",
                    "Rtc0 TRIMC0 VDDC 100k"]
    with pytest.raises(MeasureError, match="clamp trim pins"):
        modelbench.quiescent_pins(text.replace("Rtc2 TRIMC2 VDDC 100k\n", ""), 21)


def test_approach_time_of_a_lossless_bridge():
    print("sweeps: cycles for a lossless bridge to charge from 1.55 V")
    from test_model import IDEAL_SOURCE, parameters

    load = sweeps.Load(rrec=40e3, crec=10e-6)
    source = IDEAL_SOURCE
    model = parameters()

    # Mean current 2 Ip / pi - 4 f Cp V - V / R, so C dV / I integrates to a logarithm
    drive = 2 * source.ip / math.pi
    slope = 4 * source.freq * source.cp + 1 / load.rrec
    start, target = 1.55, 1.70
    expected = load.crec / slope * math.log((drive - slope * start) / (drive - slope * (target - 1e-3)))
    seconds = sweeps.approach_seconds(model, source, load, start, target)
    assert seconds == pytest.approx(expected, rel=0.02)
    plan = sweeps.run_plan(model, source, load, target)
    assert plan["start_v"] == 1.55 and plan["settle"] == math.ceil(expected * 120) + sweeps.MARGIN_CYCLES
    assert plan["cycles"] == plan["settle"] + sweeps.MEASURED_CYCLES
    assert sweeps.run_plan(model, source, load, 1.2) == {"start_v": 1.2, "cycles": 5, "settle": 2}
    with pytest.raises(sweeps.ModelError, match="does not rise"):
        sweeps.approach_seconds(model, source, load, 1.55, 2.6)
