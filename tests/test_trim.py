"""Trim reads, edge counts and code choice on synthetic data with known answers."""

import numpy as np
import pytest

from renflux import trim
from renflux.waveform import MeasureError

VREC = 1.3
STEP_TIME = trim.ARM_S
RAMP_START = STEP_TIME + trim.EDGE_S + trim.HOLD_S
TOP = 12e-3
STOP = RAMP_START + (TOP - trim.STEP_V) / trim.RAMP_V_PER_S
EDGE = 0.2e-6


def drain_wave(time):
    points = [(0, VREC), (STEP_TIME, VREC), (STEP_TIME + trim.EDGE_S, trim.STEP_V),
              (RAMP_START, trim.STEP_V), (STOP, TOP)]
    return np.interp(time, *zip(*points))


def gate_wave(time, closes, opens, edge=EDGE):
    """A gate that rises at each time in closes and falls at each time in opens."""
    gate = np.zeros_like(time)
    for moment in closes:
        gate += VREC * np.clip((time - moment) / edge + 0.5, 0, 1)
    for moment in opens:
        gate -= VREC * np.clip((time - moment) / edge + 0.5, 0, 1)
    return gate


def moment_at(drain_volts):
    return RAMP_START + (drain_volts - trim.STEP_V) / trim.RAMP_V_PER_S


def synthetic(trip_volts=4.2e-3, closes=None, opens=None, drain="vin", gate="gate1", step=0.5e-6, edge=EDGE):
    """One read: drain armed, stepped, held and ramped; gate closing after the step and
    falling where the drain crosses trip_volts, unless closes or opens say otherwise."""
    time = np.arange(0.0, STOP + step / 2, step)
    closes = [STEP_TIME + 2e-6] if closes is None else closes
    opens = [moment_at(trip_volts)] if opens is None else opens
    return {"time": time, f"v({drain})": drain_wave(time), f"v({gate})": gate_wave(time, closes, opens, edge),
            "v(vrec)": np.full_like(time, VREC)}


def write_wrdata(path, data, names):
    table = np.column_stack([data[name] for name in ["time", *names]])
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        np.savetxt(handle, table, fmt="%.9e")


def test_trip_point_known_answer():
    for trip_volts in (4.2e-3, -3.3e-3):
        print(f"reading a gate that falls at {trip_volts * 1e3:+.2f} mV")
        data = synthetic(trip_volts)
        measured = trim.trip_point(data, "vin", "gate1", STEP_TIME, RAMP_START)
        assert measured == pytest.approx(trip_volts, abs=20e-6)

    print("coarse samples on a slow edge are interpolated")
    data = synthetic(1.234e-3, step=7e-6, edge=30e-6)
    measured = trim.trip_point(data, "vin", "gate1", STEP_TIME, RAMP_START)
    assert measured == pytest.approx(1.234e-3, abs=2e-6)


def test_trip_point_takes_the_falling_edge():
    print("a gate that closes during the ramp gives no falling edge")
    data = synthetic(closes=[moment_at(4.2e-3)], opens=[])
    with pytest.raises(MeasureError):
        trim.trip_point(data, "vin", "gate1", STEP_TIME, RAMP_START)


def test_trip_point_reads_the_named_switch():
    print("comparator 2 reads VIP and GATE2")
    data = synthetic(-1.5e-3, drain="vip", gate="gate2")
    assert trim.trip_point(data, "vip", "gate2", STEP_TIME, RAMP_START) == pytest.approx(-1.5e-3, abs=20e-6)


def test_edge_count():
    print("one falling edge passes")
    trim.trip_point(synthetic(), "vin", "gate1", STEP_TIME, RAMP_START)

    print("two falling edges fail")
    twice = synthetic(closes=[STEP_TIME + 2e-6, moment_at(3e-3)], opens=[moment_at(2e-3), moment_at(4e-3)])
    with pytest.raises(MeasureError, match="2 falling edges"):
        trim.trip_point(twice, "vin", "gate1", STEP_TIME, RAMP_START)

    print("a gate still closed at the end of the ramp fails")
    with pytest.raises(trim.StillClosed):
        trim.trip_point(synthetic(opens=[]), "vin", "gate1", STEP_TIME, RAMP_START)

    print("a gate that never closes fails")
    with pytest.raises(MeasureError, match="never closed"):
        trim.trip_point(synthetic(closes=[], opens=[]), "vin", "gate1", STEP_TIME, RAMP_START)

    print("a gate that opens during the hold fails")
    early = synthetic(opens=[STEP_TIME + 60e-6])
    with pytest.raises(MeasureError, match="during the hold"):
        trim.trip_point(early, "vin", "gate1", STEP_TIME, RAMP_START)


def test_trip_from_file(tmp_path):
    print("reading a trip point from a wrdata file")
    path = tmp_path / "trip1.dat"
    write_wrdata(path, synthetic(2.5e-3), ["v(vin)", "v(gate1)", "v(vrec)"])
    assert trim.trip_from_file(path, trim.COMPARATORS[1], STEP_TIME, RAMP_START, STOP) == pytest.approx(2.5e-3, abs=20e-6)

    print("a run that stops short fails")
    with pytest.raises(MeasureError, match="short of"):
        trim.trip_from_file(path, trim.COMPARATORS[1], STEP_TIME, RAMP_START, STOP * 1.1)


def test_trip_from_block_file(tmp_path):
    print("the block testbench's file names the drain D and the gate GATE")
    path = tmp_path / "trip1.dat"
    write_wrdata(path, synthetic(-0.8e-3, drain="d", gate="gate"), ["v(d)", "v(gate)", "v(vrec)"])
    names = trim.BLOCK_COMPARATORS[1]
    assert trim.trip_from_file(path, names, STEP_TIME, RAMP_START, STOP) == pytest.approx(-0.8e-3, abs=20e-6)
    with pytest.raises(MeasureError, match="missing"):
        trim.trip_from_file(path, trim.COMPARATORS[1], STEP_TIME, RAMP_START, STOP)


def test_block_deck_names_only_the_active_switch():
    print("the block deck instantiates active_switch and no other cell")
    deck = trim.block_deck_text("/run/header.spice", "/run/cells.spice")
    instances = [line.split() for line in deck.split("\n") if line[:1].upper() == "X"]
    assert len(instances) == 1 and instances[0][-1] == "active_switch"
    assert instances[0][:4] == ["Xdut", "DSW", "0", "VDDC"] and instances[0][-2] == "GATE"
    body = [line for line in deck.lower().split("\n") if not line.startswith("*")]
    for name in ("renflux", "power_pmos", "combiner", "phase_gen", "comparator", "trim_dac"):
        assert not any(name in line for line in body), name
    assert "renflux.spice" not in deck and deck.count(".include") == 2

    print("the whole-circuit deck holds the top level")
    whole = trim.deck_text("/run/header.spice", "/run/cells.spice", "/project/spice/renflux.spice")
    assert "renflux.spice" in whole and " renflux\n" in whole

    print("the clamp pins carry the corner's code, most significant bit first")
    fast = trim.deck_text("/run/header.spice", "/run/cells.spice", "/project/spice/renflux.spice", 7)
    ties = [line.split()[2] for line in fast.split("\n") if line.startswith("Rtrimc")]
    assert ties == ["0", "0", "VREC", "VREC", "VREC"]
    slow = trim.deck_text("/run/header.spice", "/run/cells.spice", "/project/spice/renflux.spice", 21)
    assert [line.split()[2] for line in slow.split("\n") if line.startswith("Rtrimc")] == ["VREC", "0", "VREC", "0", "VREC"]
    with pytest.raises(MeasureError):
        trim.clamp_pins(32)


def test_bad_files_fail(tmp_path):
    good = synthetic()
    names = ["v(vin)", "v(gate1)", "v(vrec)"]

    print("a missing file fails")
    with pytest.raises(MeasureError):
        trim.trip_from_file(tmp_path / "absent.dat", trim.COMPARATORS[1], STEP_TIME, RAMP_START, STOP)

    print("a garbled line fails")
    garbled = tmp_path / "garbled.dat"
    write_wrdata(garbled, good, names)
    lines = garbled.read_text().split("\n")
    lines[200] = lines[200].replace("e-", "x-", 1)
    garbled.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        trim.trip_from_file(garbled, trim.COMPARATORS[1], STEP_TIME, RAMP_START, STOP)

    print("a missing column fails")
    short = tmp_path / "short.dat"
    write_wrdata(short, good, ["v(vin)", "v(vrec)"])
    with pytest.raises(MeasureError, match="missing"):
        trim.trip_from_file(short, trim.COMPARATORS[1], STEP_TIME, RAMP_START, STOP)

    print("a file for the other switch fails")
    with pytest.raises(MeasureError, match="missing"):
        trim.trip_from_file(short, trim.COMPARATORS[2], STEP_TIME, RAMP_START, STOP)

    print("an empty file fails")
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(MeasureError):
        trim.trip_from_file(empty, trim.COMPARATORS[1], STEP_TIME, RAMP_START, STOP)


def table(mid_volts, steps_volts):
    """Trip points of codes 0 to 15, mid code at mid_volts, each step given."""
    trips = np.concatenate(([0.0], np.cumsum(steps_volts)))
    return {code: float(value) for code, value in enumerate(trips - trips[trim.MID_CODE] + mid_volts)}


def search(trips, threshold=0.0):
    read = []

    def reader(code):
        read.append(code)
        return trips[code]

    known = {trim.MID_CODE: trips[trim.MID_CODE]}
    return trim.choose_code(reader, known, threshold), read


def test_code_choice_nearer_below():
    print("code 5 at -0.3 mV and code 6 at +0.7 mV pick code 5")
    trips = table(2.7e-3, [1e-3] * 15)
    code, read = search(trips)
    assert code == 5
    assert read == [5, 6]


def test_code_choice_nearer_above():
    print("code 4 at -0.7 mV and code 5 at +0.3 mV pick code 5")
    trips = table(3.3e-3, [1e-3] * 15)
    code, read = search(trips)
    assert code == 5
    assert read == [5, 4]


def test_code_choice_unequal_distances():
    print("uneven steps: nearer below, then nearer above")
    trips = table(2.0e-3, [1.2e-3] * 15)
    assert trips[6] == pytest.approx(-0.4e-3) and trips[7] == pytest.approx(0.8e-3)
    assert search(trips)[0] == 6
    trips = table(2.9e-3, [1.2e-3] * 15)
    assert trips[5] == pytest.approx(-0.7e-3) and trips[6] == pytest.approx(0.5e-3)
    assert search(trips)[0] == 6


def test_code_choice_steps_past_a_wrong_prediction():
    print("a DAC at half the nominal LSB still lands on the bracket")
    trips = table(-3.1e-3, [0.5e-3] * 15)
    code, read = search(trips)
    assert code == 14
    assert trips[14] == pytest.approx(-0.1e-3)
    assert read == [11, 12, 13, 14, 15]


def test_code_choice_out_of_reach():
    print("threshold above code 15 takes code 15")
    trips = table(-9.5e-3, [1e-3] * 15)
    assert search(trips)[0] == 15
    print("threshold below code 0 takes code 0")
    trips = table(8.5e-3, [1e-3] * 15)
    assert search(trips)[0] == 0


def test_code_choice_threshold_not_zero():
    print("a negative design threshold moves the choice")
    trips = table(-2.0e-3, [1e-3] * 15)
    assert search(trips, threshold=-4.2e-3)[0] == 6


def test_reach_used():
    trips = {0: -9.0e-3, 8: -1.0e-3, 15: 6.0e-3}
    print("positive offset uses the downward reach of 8 mV")
    assert trim.reach_used(5e-3, trips) == pytest.approx(0.625, abs=1e-9)
    print("negative offset uses the upward reach of 7 mV")
    assert trim.reach_used(-4e-3, trips) == pytest.approx(-4 / 7, abs=1e-9)
    assert trim.correcting_code(5e-3) == 0 and trim.correcting_code(-4e-3) == 15


def test_reach_used_needs_its_end_code():
    print("reach without the correcting end code fails")
    with pytest.raises(MeasureError):
        trim.reach_used(-4e-3, {0: -9.0e-3, 8: -1.0e-3})
    print("a DAC that does not move fails")
    with pytest.raises(MeasureError):
        trim.reach_used(3e-3, {0: -1.0e-3, 8: -1.0e-3})
    with pytest.raises(MeasureError):
        trim.reach_used(3e-3, {0: 2.0e-3, 8: -1.0e-3})


def test_ramp_ends():
    print("a short ramp first, the wide one after")
    wide = trim.DESIGN_THRESHOLD_V + trim.WIDE_SPAN_V
    assert trim.ramp_ends(1e-3, 5e-3) == [pytest.approx(6e-3), wide]
    assert trim.ramp_ends(wide, 5e-3) == [wide]


def test_step_level():
    print("the hold sits at -10 mV, or 8 mV below a lower expected trip point")
    assert trim.step_level(-0.9e-3) == pytest.approx(-10e-3)
    assert trim.step_level(4.0e-3) == pytest.approx(-10e-3)
    assert trim.step_level(-8.8e-3) == pytest.approx(-16.8e-3)
    assert trim.step_level(-14.0e-3) < trim.step_level(-9.0e-3) < -16e-3


def test_knee_level():
    print("the fast part stops the margin below the expected trip point, never below the step")
    assert trim.knee_level(-0.6e-3, 3e-3) == pytest.approx(-3.6e-3)
    assert trim.knee_level(2.0e-3, 8e-3) == pytest.approx(-6.0e-3)
    assert trim.knee_level(-0.6e-3, 12e-3) == pytest.approx(trim.STEP_V)
    assert trim.knee_level(-8.8e-3, 3e-3) == pytest.approx(-11.8e-3)


def two_slope(trip_volts, knee_volts, step=0.5e-6):
    """A read whose drain rises fast to knee_volts and slowly after, with its gate."""
    slow_start = RAMP_START + (knee_volts - trim.STEP_V) / trim.FAST_RAMP_V_PER_S
    stop = slow_start + (TOP - knee_volts) / trim.RAMP_V_PER_S
    time = np.arange(0.0, stop + step / 2, step)
    points = [(0, VREC), (STEP_TIME, VREC), (STEP_TIME + trim.EDGE_S, trim.STEP_V),
              (RAMP_START, trim.STEP_V), (slow_start, knee_volts), (stop, TOP)]
    drain = np.interp(time, *zip(*points))
    opens = float(np.interp(trip_volts, drain[time >= RAMP_START], time[time >= RAMP_START]))
    return ({"time": time, "v(vin)": drain, "v(gate1)": gate_wave(time, [STEP_TIME + 2e-6], [opens]),
             "v(vrec)": np.full_like(time, VREC)}, slow_start)


def test_trip_point_on_two_slopes():
    print("a gate falling on the slow part is read, one falling on the fast part is refused")
    data, slow_start = two_slope(1.7e-3, -2.0e-3)
    assert trim.trip_point(data, "vin", "gate1", STEP_TIME, RAMP_START, slow_start) == \
        pytest.approx(1.7e-3, abs=20e-6)
    data, slow_start = two_slope(-4.5e-3, -2.0e-3)
    with pytest.raises(trim.OpenedEarly):
        trim.trip_point(data, "vin", "gate1", STEP_TIME, RAMP_START, slow_start)
    # Without a fast part the same edge is read.
    assert trim.trip_point(data, "vin", "gate1", STEP_TIME, RAMP_START) == pytest.approx(-4.5e-3, abs=0.1e-3)


def test_drain_points():
    print("a knee above the step adds the fast part, a knee at the step leaves it out")
    points, step_time, ramp_start, slow_start, stop = trim.drain_points(VREC, -10e-3, -4e-3, 2e-3)
    times = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert (slow_start, -4e-3) in points
    assert slow_start - ramp_start == pytest.approx(6e-3 / trim.FAST_RAMP_V_PER_S)
    assert stop - slow_start == pytest.approx(6e-3 / trim.RAMP_V_PER_S)
    points, _, ramp_start, slow_start, stop = trim.drain_points(VREC, -10e-3, -10e-3, 2e-3)
    times = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert slow_start == ramp_start and len(points) == 6
    assert stop - ramp_start == pytest.approx(12e-3 / trim.RAMP_V_PER_S)


def test_read_repeats_an_early_opening_on_a_slow_ramp():
    print("a read that opens on the fast part is repeated with no fast part")
    calls = []

    def ramp(comparator, code, temp, vdd, bottom, knee, top):
        calls.append((bottom, knee, top))
        if knee > bottom:
            raise trim.OpenedEarly("gate1 opened on the fast part of the ramp")
        return -4.5e-3

    bench = object.__new__(trim.Bench)
    bench.ramp = ramp
    assert bench.read(1, 8, 27.0, 1.3, -0.6e-3, 3e-3) == pytest.approx(-4.5e-3)
    assert calls[0][1] == pytest.approx(-3.6e-3) and calls[0][0] == pytest.approx(trim.STEP_V)
    assert calls[1][0] == calls[1][1] == pytest.approx(trim.STEP_V)
    assert calls[0][2] == calls[1][2]


def test_expected_trip():
    print("the mid read expects the design threshold")
    assert trim.expected_trip({}, 8) == (trim.DESIGN_THRESHOLD_V, trim.MID_MARGIN_V)
    print("later reads extrapolate from the nearest code, with a wider margin further out")
    trips = {8: 0.5e-3, 7: -0.6e-3}
    expected, margin = trim.expected_trip(trips, 6)
    assert expected == pytest.approx(-1.6e-3) and margin == pytest.approx(trim.MARGIN_V + trim.MARGIN_PER_CODE_V)
    expected, margin = trim.expected_trip(trips, 15)
    assert expected == pytest.approx(7.5e-3) and margin == pytest.approx(trim.MARGIN_V + 7 * trim.MARGIN_PER_CODE_V)


def test_ngspice_errors():
    print("ngspice failures are caught")
    bad = ["doAnalyses: TRAN:  Timestep too small; time = 2.1e-05, timestep = 1.25e-20: trouble with node",
           "tran simulation(s) aborted", "Error: unknown subckt: xdut renflux",
           "ngspice 12 -> Error: no such vector v(gate1)", "bogus: no such command available in ngspice"]
    for line in bad:
        assert trim.ngspice_errors([line]), line
    good = ["Warning: m.xdut.m1: no model selected", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "No. of Data Rows : 1011", "ngspice 7 -> echo trim_batch_3_done"]
    assert trim.ngspice_errors(good) == []


class TableBench:
    """Stands in for ngspice with trip points from tables, in volts."""

    def __init__(self, tables, corner_shift=0.0, fail_at=None):
        self.tables, self.corner_shift, self.fail_at = tables, corner_shift, fail_at
        self.reads = []

    def read(self, comparator, code, temp, vdd, expected, margin):
        self.reads.append((comparator, code, temp, vdd))
        if (comparator, code) == self.fail_at:
            raise MeasureError("gate1 has 2 falling edges during the ramp")
        shift = 0.0 if (temp, vdd) == (trim.TRIM_TEMP, trim.TRIM_VDD) else self.corner_shift
        return self.tables[comparator][code] + shift

    def close(self):
        pass


def run_main(monkeypatch, tmp_path, bench, temp="27", vdd="1.3"):
    (tmp_path / "spice").mkdir()
    for name in ("spice/renflux.spice", "header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setattr(trim, "Bench", lambda *args: bench)
    monkeypatch.setattr(trim, "DESIGN_THRESHOLD_V", 0.0)
    return trim.main([])


def test_main_prints_in_order(monkeypatch, tmp_path, capsys):
    print("both comparators through main, at a hot corner")
    capsys.readouterr()
    tables = {1: table(5e-3, [1e-3] * 15), 2: table(-4e-3, [1e-3] * 8 + [7e-3 / 7] * 7)}
    bench = TableBench(tables, corner_shift=0.4e-3)
    assert run_main(monkeypatch, tmp_path, bench, temp="70", vdd="1.6") == 0
    lines = capsys.readouterr().out.strip().split("\n")
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["offset_untrimmed_mv", "offset_untrimmed_mv", "offset_trimmed_mv", "offset_trimmed_mv",
                     "reach1_used", "reach2_used", "trim1_code", "trim2_code"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == pytest.approx(5.0) and values[1] == pytest.approx(-4.0)
    assert values[2] == pytest.approx(0.4) and values[3] == pytest.approx(0.4)
    assert values[4] == pytest.approx(0.625) and values[5] == pytest.approx(-4 / 7)
    assert values[6:] == [3, 12]
    assert (1, 3, 70.0, 1.6) in bench.reads and (2, 12, 70.0, 1.6) in bench.reads
    assert sum(1 for read in bench.reads if read[0] == 1) <= 6


def test_main_reuses_reads_at_trim_conditions(monkeypatch, tmp_path, capsys):
    print("at 27 C and 1.3 V the chosen code's read is reused")
    tables = {1: table(1.2e-3, [1e-3] * 15), 2: table(-0.4e-3, [1e-3] * 15)}
    bench = TableBench(tables)
    assert run_main(monkeypatch, tmp_path, bench) == 0
    assert all((read[2], read[3]) == (27.0, 1.3) for read in bench.reads)
    assert len(bench.reads) == len(set(bench.reads))


def test_main_block_mode_prints_one_comparator(monkeypatch, tmp_path, capsys):
    print("block mode trims comparator 1 alone and needs no top level")
    capsys.readouterr()
    tables = {1: table(-2.2e-3, [1e-3] * 15)}
    bench = TableBench(tables)
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.3")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    made = []
    monkeypatch.setattr(trim, "Bench", lambda *args: made.append(args) or bench)
    monkeypatch.setattr(trim, "DESIGN_THRESHOLD_V", 0.0)
    assert trim.main(["--block"]) == 0
    assert made[0][3] is None
    lines = capsys.readouterr().out.strip().split("\n")
    assert [line.split(" = ")[0] for line in lines] == ["offset_untrimmed_mv", "offset_trimmed_mv",
                                                         "reach1_used", "trim1_code"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(-2.2)
    assert int(float(lines[3].split(" = ")[1])) == 10
    assert {read[0] for read in bench.reads} == {1}


def test_main_fails_without_figures(monkeypatch, tmp_path, capsys):
    print("a failed read exits non-zero and prints no figure")
    capsys.readouterr()
    tables = {1: table(1e-3, [1e-3] * 15), 2: table(1e-3, [1e-3] * 15)}
    bench = TableBench(tables, fail_at=(2, 8))
    assert run_main(monkeypatch, tmp_path, bench) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "falling edges" in captured.err


def test_main_needs_signoff(monkeypatch, capsys):
    print("without signoff's variables the routine fails")
    capsys.readouterr()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main([]) != 0
    assert capsys.readouterr().out == ""
