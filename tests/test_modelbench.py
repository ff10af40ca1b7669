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
    assert loads == [min(sweeps.LOADS), 17.5e3, max(sweeps.LOADS)]
    assert currents == [min(sweeps.CURRENTS), 350e-6, max(sweeps.CURRENTS)]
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
    with pytest.raises(MeasureError, match="one efficiency.dat"):
        sweeps.transistor_point(tmp_path / "absent", 12e3)
