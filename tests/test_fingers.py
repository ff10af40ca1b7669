"""Finger merging on small netlists with known answers."""

import pytest

from renflux import fingers

FOUR_FINGERS = """* pair, extracted by Magic
.subckt pair A B G1 G2 W
X0 A G1 B W sky130_fd_pr__pfet_01v8 ad=3.3 pd=20.33 as=1.0 ps=8 w=20 l=0.15
X1 B G1 A W sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=3.3 ps=20.33 w=20 l=0.15
X2 A G1 B W sky130_fd_pr__pfet_01v8 ad=3.3 pd=20.33 as=2.9 ps=20.58 w=20 l=0.15
X3 B G2 A W sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=3.3 ps=20.33 w=20 l=0.15
C0 A W 12.5f
C1 G1 B 0.3f
.ends
"""


def devices(text):
    found = []
    for line in text.splitlines():
        match = fingers.DEVICE.match(line.strip())
        if match:
            values = dict(item.split("=") for item in match["parameters"].split())
            found.append((match["drain"], match["gate"], match["source"], match["body"],
                          {key: float(value) for key, value in values.items()}))
    return found


def test_fingers_of_one_device_become_one():
    print("three fingers on G1, in both orientations, merge into one device")
    merged = devices(fingers.merge(FOUR_FINGERS))
    assert len(merged) == 2
    drain, gate, source, body, values = merged[0]
    assert (drain, gate, source, body) == ("A", "G1", "B", "W")
    assert values["w"] == pytest.approx(60.0)
    assert values["nf"] == 3
    assert values["l"] == pytest.approx(0.15)
    # Each net keeps its own diffusion, whichever side it took in a finger.
    assert values["ad"] == pytest.approx(3.3 + 3.3 + 3.3)
    assert values["as"] == pytest.approx(1.0 + 2.9 + 2.9)
    assert values["pd"] == pytest.approx(20.33 * 3)
    assert values["ps"] == pytest.approx(8 + 20.58 + 20.58)


def test_device_on_one_net_keeps_its_diffusions_apart():
    print("a capacitor with drain and source on one net sums each side once")
    text = """* capacitor
.subckt cap D S
X0 S D S S sky130_fd_pr__pfet_01v8 ad=1.5 pd=10 as=2.5 ps=12 w=10 l=10
X1 S D S S sky130_fd_pr__pfet_01v8 ad=2.5 pd=12 as=1.5 ps=10 w=10 l=10
.ends
"""
    (_, _, _, _, values), = devices(fingers.merge(text))
    assert values["ad"] == pytest.approx(4.0) and values["as"] == pytest.approx(4.0)
    assert values["pd"] == pytest.approx(22.0) and values["ps"] == pytest.approx(22.0)
    assert values["w"] == pytest.approx(20.0) and values["nf"] == 2


def test_spice_suffixes_are_read():
    print("a perimeter written with a SPICE suffix is summed in units")
    text = FOUR_FINGERS.replace("ps=8 w=20", "ps=1.2k w=20")
    assert devices(fingers.merge(text))[0][4]["ps"] == pytest.approx(1200 + 20.58 + 20.58)


def test_other_gate_and_capacitors_are_kept():
    print("a finger on another gate stays apart, and the capacitors stay")
    text = fingers.merge(FOUR_FINGERS)
    merged = devices(text)
    assert merged[1][1] == "G2" and merged[1][4]["nf"] == 1 and merged[1][4]["w"] == pytest.approx(20)
    assert "C0 A W 12.5f" in text and "C1 G1 B 0.3f" in text
    assert text.strip().endswith(".ends")
    total = sum(values["w"] for *_, values in merged)
    assert total == pytest.approx(80.0)


def test_different_finger_widths_or_bodies_stay_apart():
    print("fingers of another width or body are other devices")
    text = FOUR_FINGERS.replace("X2 A G1 B W", "X2 A G1 B A").replace(
        "X1 B G1 A W sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=3.3 ps=20.33 w=20",
        "X1 B G1 A W sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=3.3 ps=20.33 w=10")
    assert len(devices(fingers.merge(text))) == 4


def test_garbled_or_missing_input_fails(tmp_path, capsys):
    print("an unknown parameter, a bad value, an open subcircuit and a missing file fail")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(FOUR_FINGERS.replace("l=0.15", "l=0.15 mult=2", 1))
    with pytest.raises(fingers.NetlistError):
        fingers.merge(FOUR_FINGERS.replace("w=20", "w=twenty", 1))
    with pytest.raises(fingers.NetlistError):
        fingers.merge(FOUR_FINGERS.replace(".ends", ""))
    with pytest.raises(fingers.NetlistError):
        fingers.merge("* nothing here\n")
    assert fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    print("the command writes the merged netlist and reports the count")
    source = tmp_path / "pair.spice"
    source.write_text(FOUR_FINGERS)
    assert fingers.main([str(source), str(tmp_path / "merged" / "pair.spice")]) == 0
    assert "4 fingers into 2 devices" in capsys.readouterr().out
    assert len(devices((tmp_path / "merged" / "pair.spice").read_text())) == 2
