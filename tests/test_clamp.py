"""Clamp reads, edge counts and code search on synthetic data with known answers."""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from renflux import clamp, clamp_mismatch
from renflux.trim import SimulationError
from renflux.waveform import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
SHUNT_A = 3.4e-3
EDGE_S = 0.2e-6


def edge(time, moment, width=EDGE_S):
    """0 before moment and 1 after, with a linear edge of the given width."""
    return np.clip((time - moment) / width + 0.5, 0, 1)


def pulses(time, intervals, width=EDGE_S):
    """1 inside each (on, off) interval, 0 outside."""
    state = np.zeros_like(time)
    for on, off in intervals:
        state += edge(time, on, width) - edge(time, off, width)
    return state


def clamp_signals(time, force, intervals):
    """VREC, CLAMP and shunt current of a clamp that is on inside the intervals, fed through 1 Ohm."""
    state = pulses(time, intervals)
    shunt = SHUNT_A * state + 5e-12
    vrec = force - clamp.SOURCE_OHM * shunt
    return {"time": time, "v(force)": force, "v(vrec)": vrec, "v(clamp)": vrec * state, "i(vshunt)": shunt}


def ramp_wave(onset, release, extra=(), bottom=1.67, top=1.75, step=5e-6):
    """A 2 V/s ramp up and down, the clamp on from onset on the rise to release on the fall."""
    top_time = (top - bottom) / clamp.RAMP_V_PER_S
    stop = 2 * top_time
    time = np.arange(0.0, stop + step / 2, step)
    force = np.interp(time, [0, top_time, stop], [bottom, top, bottom])
    on = (onset - bottom) / clamp.RAMP_V_PER_S
    off = top_time + (top - release) / clamp.RAMP_V_PER_S
    return clamp_signals(time, force, [(on, off), *extra]), top_time, stop


def step_wave(delays, step=0.05e-6):
    """The forced steps with the shunt and CLAMP edges at the given delays in us."""
    points, up_time, down_time, stop = clamp.step_points()
    time = np.arange(0.0, stop + step / 2, step)
    force = np.interp(time, *zip(*points))
    up = up_time + clamp.STEP_EDGE_S / 2
    down = down_time + clamp.STEP_EDGE_S / 2
    shunt_on = pulses(time, [(up + delays["onset"] * 1e-6, down + delays["release"] * 1e-6)])
    flag_on = pulses(time, [(up + delays["flag_onset"] * 1e-6, down + delays["flag_release"] * 1e-6)])
    shunt = SHUNT_A * shunt_on + 5e-12
    vrec = force - shunt
    data = {"time": time, "v(vrec)": vrec, "v(clamp)": vrec * flag_on, "i(vshunt)": shunt}
    return data, up_time, down_time, stop


def trim_wave(onset, bottom=clamp.TRIM_START_V, top=clamp.TRIM_STOP_V, step=2e-6):
    """A trim read at 20 V/s from bottom to top whose CLAMP rises at onset."""
    stop = (top - bottom) / clamp.TRIM_V_PER_S
    moment = (onset - bottom) / clamp.TRIM_V_PER_S if math.isfinite(onset) else 2 * stop
    time = np.arange(0.0, stop + step / 2, step)
    force = bottom + clamp.TRIM_V_PER_S * time
    return clamp_signals(time, force, [(moment, 10 * stop)]), stop


def write_wrdata(path, data, names):
    table = np.column_stack([data[name] for name in ["time", *names]])
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        np.savetxt(handle, table, fmt="%.12e")


def test_ramp_levels_known_answer():
    for onset, release in ((1.7163, 1.7041), (1.7421, 1.7282)):
        print(f"a ramp that turns on at {onset} V and off at {release} V")
        data, top_time, stop = ramp_wave(onset, release)
        measured = clamp.ramp_levels(data, top_time, stop)
        assert measured[0] == pytest.approx(onset, abs=50e-6)
        assert measured[1] == pytest.approx(release, abs=50e-6)


def test_ramp_refuses_chatter():
    print("a release that turns the shunt on again fails")
    data, top_time, stop = ramp_wave(1.7163, 1.7041, extra=[(0.0640, 0.0641)])
    with pytest.raises(MeasureError, match="turns on 2 and off 2"):
        clamp.ramp_levels(data, top_time, stop)

    print("a second turn-on before the top fails")
    data, top_time, stop = ramp_wave(1.7163, 1.7041, extra=[(0.0050, 0.0051)])
    with pytest.raises(MeasureError, match="turns on 2 and off 2"):
        clamp.ramp_levels(data, top_time, stop)

    print("the schematic's own release at tt, which chatters, fails")
    data = read_wrdata(CASES / "clamp_release_chatter.dat", clamp.VECTORS)
    with pytest.raises(MeasureError, match="turns on 3 and off 3"):
        clamp.ramp_levels(data, 0.04, 0.08)


def test_ramp_refuses_a_flag_that_chatters_alone():
    print("CLAMP falling twice while the shunt is clean fails")
    data, top_time, stop = ramp_wave(1.7163, 1.7041)
    glitch = (data["time"] > 0.0300) & (data["time"] < 0.0301)
    data["v(clamp)"] = np.where(glitch, 0.0, data["v(clamp)"])
    with pytest.raises(MeasureError, match="CLAMP turns on 2 and off 2"):
        clamp.ramp_levels(data, top_time, stop)


def test_crossings_drop_short_states():
    print("CLAMP dipping below half of VREC for 20 ns halfway up its edge is one edge")
    time = np.linspace(0.0, 10e-6, 10001)
    vrec = np.full_like(time, 1.7)
    ratio = np.interp(time, [0, 4e-6, 4.2e-6, 4.21e-6, 4.23e-6, 4.4e-6, 10e-6], [0, 0, 0.55, 0.45, 0.45, 1, 1])
    found = clamp.crossings(time, ratio * vrec, 0.5 * vrec, 0.0, 10e-6)
    assert len(found) == 1 and found[0][1] is True
    assert found[0][0] == pytest.approx(4.23e-6 + 0.17e-6 / 11, abs=1e-9)

    print("a dip that lasts 2 us, 2 us after the rise, is two more edges")
    ratio = np.interp(time, [0, 2e-6, 2.2e-6, 4.2e-6, 4.3e-6, 6.3e-6, 6.4e-6, 10e-6], [0, 0, 1, 1, 0, 0, 1, 1])
    found = clamp.crossings(time, ratio * vrec, 0.5 * vrec, 0.0, 10e-6)
    assert [rising for _, rising in found] == [True, False, True]
    assert [moment for moment, _ in found] == [pytest.approx(2.1e-6, abs=1e-9), pytest.approx(4.25e-6, abs=1e-9),
                                               pytest.approx(6.35e-6, abs=1e-9)]

    print("a shunt current that dips back under 10 uA for 20 ns as it turns on is one edge")
    shunt = np.interp(time, [0, 3e-6, 3.02e-6, 3.04e-6, 3.06e-6, 3.1e-6, 10e-6],
                      [5e-12, 5e-12, 1.6e-3, 6e-6, 6e-6, 3.5e-3, 3.5e-3])
    found = clamp.crossings(time, shunt, clamp.SHUNT_ON_A, 0.0, 10e-6)
    assert len(found) == 1 and found[0][1] is True and found[0][0] == pytest.approx(3.06e-6, abs=2e-9)


def test_ramp_needs_both_edges():
    print("a ramp that never turns on fails")
    data, top_time, stop = ramp_wave(1.80, 1.79)
    with pytest.raises(MeasureError, match="turns on 0 and off 0"):
        clamp.ramp_levels(data, top_time, stop)

    print("a shunt that turns off only on the rise fails")
    data, top_time, stop = ramp_wave(1.7163, 1.7041)
    data["i(vshunt)"] = np.where(data["time"] > 0.03, 5e-12, data["i(vshunt)"])
    with pytest.raises(MeasureError, match="shunt turns on 1 and off 1"):
        clamp.ramp_levels(data, top_time, stop)

    print("a shunt that is on at the start fails")
    data, top_time, stop = ramp_wave(1.60, 1.7041)
    with pytest.raises(MeasureError, match="on before"):
        clamp.ramp_levels(data, top_time, stop)

    print("a run that stops short fails")
    data, top_time, stop = ramp_wave(1.7163, 1.7041)
    with pytest.raises(MeasureError, match="short of"):
        clamp.ramp_levels(data, top_time, stop * 1.1)


def test_step_delays_known_answer():
    delays = {"onset": 23.9, "flag_onset": 27.5, "release": 31.2, "flag_release": 19.4}
    print(f"steps with delays {delays} us")
    data, up_time, down_time, stop = step_wave(delays)
    measured = clamp.step_delays(data, up_time, down_time, stop)
    for name, value in delays.items():
        assert measured[name] * 1e6 == pytest.approx(value, abs=0.1), name


def test_step_delays_refuse_extra_edges():
    delays = {"onset": 23.9, "flag_onset": 27.5, "release": 31.2, "flag_release": 19.4}
    print("CLAMP rising twice after the step up fails")
    data, up_time, down_time, stop = step_wave(delays)
    glitch = (data["time"] > 300e-6) & (data["time"] < 303e-6)
    data["v(clamp)"] = np.where(glitch, 0.0, data["v(clamp)"])
    with pytest.raises(MeasureError, match="CLAMP turns on 2 and off 2"):
        clamp.step_delays(data, up_time, down_time, stop)

    print("a shunt still on at the end fails")
    data, up_time, down_time, stop = step_wave({**delays, "release": 700.0})
    with pytest.raises(MeasureError, match="shunt turns on 1 and off 0"):
        clamp.step_delays(data, up_time, down_time, stop)

    print("a shunt that is on before the step fails")
    data, up_time, down_time, stop = step_wave(delays)
    data["i(vshunt)"] = np.where(data["time"] < 50e-6, 1e-3, data["i(vshunt)"])
    with pytest.raises(MeasureError, match="on before"):
        clamp.step_delays(data, up_time, down_time, stop)


def test_trim_onset_known_answer():
    for onset in (1.7171, 1.6464):
        print(f"a trim ramp whose CLAMP rises at {onset} V")
        data, full = trim_wave(onset)
        assert clamp.trim_onset(data, full) == pytest.approx(onset, abs=0.1e-3)

    print("the forced voltage is read, not VREC after the shunt pulls it down")
    data, full = trim_wave(1.7171)
    data["v(vrec)"] = data["v(force)"] - clamp.SOURCE_OHM * 20 * data["i(vshunt)"]
    data["v(clamp)"] = data["v(vrec)"] * (data["i(vshunt)"] > SHUNT_A / 2)
    assert clamp.trim_onset(data, full) == pytest.approx(1.7171, abs=0.05e-3)


def test_trim_onset_out_of_window():
    print("CLAMP high from the start reads as below the window")
    data, full = trim_wave(1.30)
    assert clamp.trim_onset(data, full) == -math.inf

    print("CLAMP low to the end of the ramp reads as above the window")
    data, full = trim_wave(math.inf)
    assert clamp.trim_onset(data, full) == math.inf

    print("a run that stops short fails")
    data, full = trim_wave(1.7171)
    with pytest.raises(MeasureError, match="short of"):
        clamp.trim_onset(data, full * 1.2)


def test_trim_onset_refuses_extra_edges():
    print("CLAMP falling during the trim ramp fails")
    data, full = trim_wave(1.7171)
    late = data["time"] > full - 0.1e-3
    data["v(clamp)"] = np.where(late, 0.0, data["v(clamp)"])
    with pytest.raises(MeasureError, match="falling"):
        clamp.trim_onset(data, full)

    print("CLAMP rising twice fails")
    data, full = trim_wave(1.7171)
    dip = (data["time"] > full - 0.3e-3) & (data["time"] < full - 0.2e-3)
    data["v(clamp)"] = np.where(dip, 0.0, data["v(clamp)"])
    with pytest.raises(MeasureError):
        clamp.trim_onset(data, full)


def test_expected_onset_and_window():
    print("no known code reads the whole window")
    assert clamp.expected_onset({}, 16) is None
    assert clamp.trim_window(None) == (clamp.TRIM_START_V, clamp.TRIM_STOP_V)

    print("code 8 is predicted from code 16 past code 0, which lies outside the window")
    assert clamp.expected_onset({16: 1.7528, 0: -math.inf}, 8) == pytest.approx(1.7528 - 0.265 * math.log(24 / 16))
    print("code 13 is predicted from code 12 above it, code 15 from code 16 below it")
    onsets = {16: 1.7528, 12: 1.7041}
    assert clamp.expected_onset(onsets, 13) == pytest.approx(1.7041 + 0.265 * math.log(21 / 20))
    assert clamp.expected_onset(onsets, 15) == pytest.approx(1.7528 - 0.265 * math.log(24 / 23))
    print("an onset outside the window predicts nothing")
    assert clamp.expected_onset({0: -math.inf, 31: math.inf}, 4) is None

    print("the span is 60 mV either side, kept inside the window")
    assert clamp.trim_window(1.72) == (pytest.approx(1.66), pytest.approx(1.78))
    assert clamp.trim_window(1.41) == (pytest.approx(1.40), pytest.approx(1.52))
    assert clamp.trim_window(2.30) == (pytest.approx(1.88), pytest.approx(2.00))


def model_onsets(onset13, slope=0.181):
    """Onsets of every code with 8 + c output units against 20 diode units."""
    return {code: onset13 + slope * math.log((8 + code) / 21) for code in range(clamp.TOP_CODE + 1)}


def search(onsets, target=clamp.TARGET_V):
    reads = []

    def reader(code):
        reads.append(code)
        return onsets[code]

    code, known = clamp.choose_code(reader, target)
    return code, reads, known


def test_code_search_nearer_below_and_above():
    print("code 12 at 1.7170 V and code 13 at 1.7260 V pick code 12")
    onsets = {code: 1.6000 + 0.009 * code for code in range(32)}
    onsets[12], onsets[13] = 1.7170, 1.7260
    assert search(onsets)[0] == 12

    print("code 12 at 1.7140 V and code 13 at 1.7230 V pick code 13")
    onsets[12], onsets[13] = 1.7140, 1.7230
    assert search(onsets)[0] == 13


def test_code_search_both_directions():
    for onset13 in np.arange(1.55, 1.90, 0.0037):
        onsets = model_onsets(onset13)
        nearest = min(onsets, key=lambda code: abs(onsets[code] - clamp.TARGET_V))
        code, reads, _ = search(onsets)
        assert code == nearest, onset13
        assert len(reads) == len(set(reads)) and len(reads) <= 7
    print("a fast part searches down to code 7, a slow part up to code 21")
    assert search(model_onsets(1.72 + 0.181 * math.log(21 / 15)))[0] == 7
    assert search(model_onsets(1.72 - 0.181 * math.log(29 / 21)))[0] == 21
    assert search(model_onsets(1.7171))[0] == 13


def test_code_search_ends():
    print("every onset above the target takes code 0, every onset below takes code 31")
    assert search(model_onsets(1.95))[0] == 0
    assert search(model_onsets(1.45))[0] == 31

    print("an onset outside the read window is never chosen")
    onsets = model_onsets(1.7171)
    onsets.update({code: math.inf for code in range(14, 32)})
    assert search(onsets)[0] == 13
    onsets = model_onsets(1.7171)
    onsets.update({code: -math.inf for code in range(0, 13)})
    assert search(onsets)[0] == 13

    print("a part that never clamps fails")
    with pytest.raises(MeasureError, match="no onset"):
        search({code: math.inf for code in range(32)})
    with pytest.raises(MeasureError, match="no onset"):
        search({code: -math.inf for code in range(32)})


def test_pin_values_bit_order():
    print("code 16 pulls up TC4 alone, code 13 pulls up TC3, TC2 and TC0")
    values = clamp.pin_values(16)
    assert [bit for bit in clamp.BITS if values[f"rtc{bit}h"] == clamp.TRIM_OHM] == [4]
    values = clamp.pin_values(13)
    assert [bit for bit in clamp.BITS if values[f"rtc{bit}h"] == clamp.TRIM_OHM] == [3, 2, 0]
    assert all(values[f"rtc{bit}l"] == clamp.OPEN_OHM for bit in (3, 2, 0))
    assert values["rtc4l"] == values["rtc1l"] == clamp.TRIM_OHM
    with pytest.raises(MeasureError):
        clamp.pin_values(32)


def test_deck_names_the_clamp_at_27_c():
    print("the deck holds one clamp, its pins in the cell's order, at 27 C after the header")
    deck = clamp.deck_text("/run/header.spice", "/run/cells.spice")
    lines = deck.split("\n")
    instances = [line.split() for line in lines if line[:1].upper() == "X"]
    assert instances == [["Xdut", "PIN", "VDDC", "0", "CLAMP", "TC4", "TC3", "TC2", "TC1", "TC0", "clamp"]]
    assert lines.index(".temp 27") > lines.index('.include "/run/header.spice"')
    assert "Rforce FORCE VREC 1" in lines and "Rstrap VREC VDDC 2" in lines
    assert "rtc4l TC4 0 100000" in lines and "rtc4h TC4 VREC 1e+12" in lines


class FakeSpice:
    """Stands in for ngspice: writes the file that a batch asks for from a synthetic read."""

    def __init__(self, folder, data, fail=False):
        self.folder, self.data, self.fail = folder, data, fail
        self.batches = []

    def send(self, commands):
        self.batches.append(commands)
        if self.fail:
            raise SimulationError("ngspice: Error: unknown subckt")
        words = next(command for command in commands if command.startswith("wrdata")).split()
        if self.data is not None:
            write_wrdata(self.folder / words[1], self.data, words[2:])
        return ""


def fake_bench(folder, data, fail=False):
    bench = object.__new__(clamp.Bench)
    bench.folder = folder
    bench.trim_onsets = {}
    bench.spice = FakeSpice(folder, data, fail)
    return bench


def test_bench_commands(tmp_path):
    print("the first trim read spans the whole window at 27 C on 1 uF")
    data, full = trim_wave(1.7528)
    bench = fake_bench(tmp_path, data)
    assert bench.trim_read(16) == pytest.approx(1.7528, abs=0.1e-3)
    commands = bench.spice.batches[-1]
    assert commands[:2] == ["option temp=27", "alter crec 1e-06"]
    assert "alter rtc4h 100000" in commands and "alter rtc3h 1e+12" in commands
    assert "alter @vforce[pwl] = [ 0 1.4 0.03 2 ]" in commands

    print("the next read spans 60 mV either side of its prediction")
    expected = 1.7528 + 0.265 * math.log(21 / 24)
    bench.spice.data, stop = trim_wave(1.7171, expected - 0.06, expected + 0.06)
    assert bench.trim_read(13) == pytest.approx(1.7171, abs=0.1e-3)
    assert any(command.startswith(f"alter @vforce[pwl] = [ 0 {expected - 0.06:.6f}")
               for command in bench.spice.batches[-1])
    assert "alter rtc3h 100000" in bench.spice.batches[-1]

    print("a read with no edge in its span is repeated over the whole window")
    bench.spice.data, stop = trim_wave(math.inf, expected - 0.06, expected + 0.06)
    whole, _ = trim_wave(1.9012)
    sent = []

    def send(commands):
        sent.append(commands)
        write_wrdata(tmp_path / "trim.dat", bench.spice.data if len(sent) == 1 else whole,
                     ["v(force)", "v(vrec)", "v(clamp)"])

    bench.spice.send = send
    assert bench.trim_read(12) == pytest.approx(1.9012, abs=0.1e-3)
    assert len(sent) == 2 and "alter @vforce[pwl] = [ 0 1.4 0.03 2 ]" in sent[1]
    assert bench.trim_onsets == {16: pytest.approx(1.7528, abs=0.1e-3), 13: pytest.approx(1.7171, abs=0.1e-3),
                                 12: pytest.approx(1.9012, abs=0.1e-3)}

    print("a ramp read runs at the corner's temperature on 10 uF")
    data, top_time, stop = ramp_wave(1.7163, 1.7041, bottom=1.7171 - clamp.RAMP_BELOW_V,
                                     top=1.7171 + clamp.RAMP_ABOVE_V)
    bench = fake_bench(tmp_path, data)
    assert bench.ramp(13, 70.0, 1.7171) == (pytest.approx(1.7163, abs=50e-6), pytest.approx(1.7041, abs=50e-6))
    commands = bench.spice.batches[-1]
    assert commands[:2] == ["option temp=70", "alter crec 1e-05"]


def test_bench_bad_files_fail(tmp_path):
    data, top_time, stop = ramp_wave(1.7163, 1.7041, bottom=1.7171 - clamp.RAMP_BELOW_V,
                                     top=1.7171 + clamp.RAMP_ABOVE_V)

    print("a run that writes no file fails")
    with pytest.raises(MeasureError, match="cannot read"):
        fake_bench(tmp_path, None).ramp(13, 27.0, 1.7171)

    print("a garbled line fails")
    bench = fake_bench(tmp_path, data)
    bench.spice.send = lambda commands: (write_wrdata(tmp_path / "ramp.dat", data, clamp.VECTORS),
                                         garble(tmp_path / "ramp.dat"))
    with pytest.raises(MeasureError, match="garbled"):
        bench.ramp(13, 27.0, 1.7171)

    print("a missing column fails")
    bench = fake_bench(tmp_path, data)
    bench.spice.send = lambda commands: write_wrdata(tmp_path / "ramp.dat", data, ["v(vrec)", "v(clamp)"])
    with pytest.raises(MeasureError, match="missing"):
        bench.ramp(13, 27.0, 1.7171)

    print("an ngspice error fails")
    with pytest.raises(SimulationError):
        fake_bench(tmp_path, data, fail=True).ramp(13, 27.0, 1.7171)


def garble(path):
    lines = path.read_text().split("\n")
    lines[200] = lines[200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))


class ReadBench:
    """Stands in for the testbench with onsets from a model and fixed corner reads."""

    def __init__(self, onsets, ramp_error=None, fail_steps=False):
        self.onsets, self.ramp_error, self.fail_steps = onsets, ramp_error, fail_steps
        self.calls = []

    def trim_read(self, code):
        self.calls.append(("trim", code))
        return self.onsets[code]

    def ramp(self, code, temp, expected):
        self.calls.append(("ramp", code, temp, expected))
        if self.ramp_error:
            raise MeasureError(self.ramp_error)
        return 1.7242, 1.7113

    def steps(self, code, temp):
        self.calls.append(("steps", code, temp))
        if self.fail_steps:
            raise SimulationError("ngspice stopped")
        return {"onset": 23.9e-6, "flag_onset": 27.5e-6, "release": 31.2e-6, "flag_release": 19.4e-6}

    def close(self):
        self.calls.append(("close",))


def run_main(monkeypatch, tmp_path, bench, temp="70"):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setattr(clamp, "Bench", lambda *args: bench)
    return clamp.main([])


def test_main_prints_in_order(monkeypatch, tmp_path, capsys):
    print("the trimmed code's corner reads through main, at 70 C")
    capsys.readouterr()
    bench = ReadBench(model_onsets(1.7171))
    assert run_main(monkeypatch, tmp_path, bench) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["code", "onset_v", "release_v", "hysteresis_mv", "onset_delay_us",
                     "flag_onset_delay_us", "release_delay_us", "flag_release_delay_us"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[0] == 13
    assert values[1:4] == [pytest.approx(1.7242), pytest.approx(1.7113), pytest.approx(12.9)]
    assert values[4:] == [pytest.approx(23.9), pytest.approx(27.5), pytest.approx(31.2), pytest.approx(19.4)]
    assert ("ramp", 13, 70.0, pytest.approx(1.7171)) in bench.calls and ("steps", 13, 70.0) in bench.calls
    assert bench.calls[-1] == ("close",)


def test_main_fails_on_chatter_after_reading_the_steps(monkeypatch, tmp_path, capsys):
    print("a ramp that chatters exits non-zero, prints no figure, and still reports the steps")
    capsys.readouterr()
    bench = ReadBench(model_onsets(1.7171), ramp_error="ramp: shunt turns on 3 and off 3 time(s)")
    assert run_main(monkeypatch, tmp_path, bench) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "turns on 3" in captured.err
    assert ("steps", 13, 70.0) in bench.calls and bench.calls[-1] == ("close",)


def test_main_fails_on_simulation_error(monkeypatch, tmp_path, capsys):
    print("a failed simulation exits non-zero and prints no figure")
    capsys.readouterr()
    bench = ReadBench(model_onsets(1.7171), fail_steps=True)
    assert run_main(monkeypatch, tmp_path, bench) != 0
    assert capsys.readouterr().out == ""

    print("a part whose every read is above the window fails")
    capsys.readouterr()
    bench = ReadBench({code: math.inf for code in range(32)})
    assert run_main(monkeypatch, tmp_path, bench) != 0
    assert capsys.readouterr().out == ""


def test_main_needs_signoff(monkeypatch, capsys):
    print("without signoff's variables the routine fails")
    capsys.readouterr()
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert clamp.main([]) != 0
    assert capsys.readouterr().out == ""


def write_sample(folder, number, onset, release, code=13, extra=""):
    run = folder / "spec" / "clamp" / f"tt_temp_27.0_sample_{number}"
    run.mkdir(parents=True)
    text = (f"clamp: code {code:2d} at 27 C sets CLAMP at {onset:.4f} V (0.4 s)\n"
            f"code = {code}\nonset_v = {onset}\nrelease_v = {release}\n"
            f"hysteresis_mv = {(onset - release) * 1e3:.6g}\n{extra}")
    (run / "command.log").write_text(text)
    return run


def test_mismatch_spread_known_answer(tmp_path):
    for order in ((1.7321, 1.7093, 1.7200), (1.7093, 1.7200, 1.7321)):
        print(f"onsets {order} give 1.7093 to 1.7321 V")
        folder = tmp_path / "_".join(f"{onset:.4f}" for onset in order)
        for number, onset in enumerate(order, start=1):
            write_sample(folder, number, onset, onset - 0.0125 - 0.001 * number, code=10 + number)
        record = folder / "clamp_mismatch.toml"
        assert clamp_mismatch.main([str(folder), str(record)]) == 0
        data = tomllib.loads(record.read_text())
        assert data["samples"] == 3
        assert data["onset_v"]["min"] == pytest.approx(1.7093) and data["onset_v"]["max"] == pytest.approx(1.7321)
        assert data["onset_v"]["mean"] == pytest.approx(np.mean(order), abs=1e-6)
        assert data["onset_v"]["sigma"] == pytest.approx(np.std(order, ddof=1), rel=1e-4)
        assert data["hysteresis_mv"]["min"] == pytest.approx(13.5) and data["hysteresis_mv"]["max"] == pytest.approx(15.5)
        assert data["code"]["min"] == 11 and data["code"]["max"] == 13


def test_mismatch_spread_refuses_missing_samples(tmp_path, capsys):
    print("a sample that failed fails the summary and writes no record")
    write_sample(tmp_path, 1, 1.7171, 1.7041)
    run = tmp_path / "spec" / "clamp" / "tt_temp_27.0_sample_2"
    run.mkdir(parents=True)
    (run / "command.log").write_text("clamp: failed: ramp: shunt turns on 3 and off 3 time(s)\n")
    record = tmp_path / "clamp_mismatch.toml"
    assert clamp_mismatch.main([str(tmp_path), str(record)]) != 0
    assert "1 of 2 samples" in capsys.readouterr().err and not record.exists()

    print("a garbled figure fails")
    bad = tmp_path / "garbled"
    write_sample(bad, 1, 1.7171, 1.7041, extra="onset_v = 1.71x1\n")
    with pytest.raises(MeasureError, match="printed twice"):
        clamp_mismatch.collect(bad)
    bad = tmp_path / "garbled_value"
    run = write_sample(bad, 1, 1.7171, 1.7041)
    (run / "command.log").write_text((run / "command.log").read_text().replace("release_v = 1.7041", "release_v = 1.7O41"))
    with pytest.raises(MeasureError, match="garbled release_v"):
        clamp_mismatch.collect(bad)

    print("a folder without samples fails")
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasureError, match="no mismatch sample"):
        clamp_mismatch.collect(tmp_path / "empty")
