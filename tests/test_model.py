"""Loss model on parameters with known answers."""

import json
import math

import numpy as np
import pytest

from renflux.model import (Grid, Load, ModelError, Parameters, Source, Table, lossless_output,
                           settle, settle_clamped, solve)

SUPPLIES = tuple(round(0.3 + 0.1 * index, 2) for index in range(26))
CURRENTS = (1e-6, 100e-6, 400e-6, 800e-6, 2e-3)

# A huge Crec holds the output flat and a huge Rp takes no current, so the
# lossless bridge formula holds exactly
IDEAL_SOURCE = Source(rp=1e18)
STIFF_LOAD = Load(rrec=12e3, crec=1.0)

# Clamp of a nominal part: 1.72 V onset, 12 mV hysteresis, about 3 mA of shunt
ONSET = 1.72
RELEASE = 1.708
LEVEL = 0.5 * (ONSET + RELEASE)
SHUNT = Table("shunt", (1.5, 1.65, 1.8), (2.4e-3, 2.9e-3, 3.3e-3))


def resistor(ohm):
    return Grid("resistor", SUPPLIES, CURRENTS, tuple(tuple(current * ohm for current in CURRENTS)
                                                       for _ in SUPPLIES))


def flat(name, value):
    return Table(name, SUPPLIES, tuple(value for _ in SUPPLIES))


def parameters(**changes):
    values = dict(switch_ohm=flat("switch", 1e-9), switch_diode=Table("diode", (1e-7, 1e-2), (0.3, 0.7)),
                  pfet=resistor(0.0), combiner=resistor(0.0), wire_ohm=0.0, trip_v=0.0, off_delay_s=0.0,
                  on_delay_s=0.0, on_slew_v_per_s=2.3e3, active_min_v=0.5,
                  quiescent_a=flat("draw", 0.0), gate_charge_c=flat("charge", 0.0),
                  clamp_onset_v=ONSET, clamp_release_v=RELEASE, clamp_shunt_a=SHUNT)
    values.update(changes)
    return Parameters(**values)


def conduction_start(vrec, source=IDEAL_SOURCE):
    omega = 2 * math.pi * source.freq
    return math.acos(1 - 2 * omega * source.cp * vrec / source.ip)


def sine_squared(start, stop):
    """Integral of sin^2 from start to stop."""
    return (stop - start) / 2 - (math.sin(2 * stop) - math.sin(2 * start)) / 4


def test_lossless_bridge_gives_its_formula_and_full_efficiency():
    print("model: lossless bridge")
    result = solve(parameters(), IDEAL_SOURCE, STIFF_LOAD)
    expected = lossless_output(IDEAL_SOURCE, STIFF_LOAD)
    assert expected == pytest.approx(1.3105, abs=1e-3)
    assert result["vrec_v"] == pytest.approx(expected, rel=1e-4)
    assert result["pce_pct"] == pytest.approx(100.0, abs=1e-3)
    assert result["vce_pct"] == pytest.approx(100.0, abs=1e-3)
    assert all(abs(share) < 1e-3 for share in result["losses_pct"].values())


def test_switch_resistance_takes_its_i_squared_r_share():
    print("model: 50 Ohm switch")
    ohm = 50.0
    result = solve(parameters(switch_ohm=flat("switch", ohm)), IDEAL_SOURCE, STIFF_LOAD)
    vrec = result["vrec_v"]
    omega = 2 * math.pi * IDEAL_SOURCE.freq
    energy = IDEAL_SOURCE.ip ** 2 * ohm / omega * sine_squared(conduction_start(vrec), math.pi)
    expected = 100 * energy * 2 * IDEAL_SOURCE.freq / (result["input_uw"] * 1e-6)
    assert result["losses_pct"]["switch"] == pytest.approx(expected, rel=2e-3)
    assert 0.5 < expected < 1.5
    assert result["pce_pct"] == pytest.approx(100 - expected, abs=2e-3)
    assert result["losses_pct"]["pfet"] == pytest.approx(0.0, abs=1e-9)


def test_each_path_element_counts_in_its_own_loss():
    print("model: pfet, combiner and wire apart")
    base = solve(parameters(pfet=resistor(10.0)), IDEAL_SOURCE, STIFF_LOAD)
    double = solve(parameters(pfet=resistor(20.0)), IDEAL_SOURCE, STIFF_LOAD)
    assert double["losses_pct"]["pfet"] / base["losses_pct"]["pfet"] == pytest.approx(2.0, rel=0.01)
    combiner = solve(parameters(combiner=resistor(10.0)), IDEAL_SOURCE, STIFF_LOAD)
    wire = solve(parameters(wire_ohm=10.0), IDEAL_SOURCE, STIFF_LOAD)
    assert combiner["losses_pct"]["combiner"] == pytest.approx(base["losses_pct"]["pfet"], rel=1e-5)
    assert wire["losses_pct"]["wire"] == pytest.approx(base["losses_pct"]["pfet"], rel=1e-5)
    assert combiner["losses_pct"]["pfet"] == pytest.approx(0.0, abs=1e-9)


def test_peak_input_sits_one_drop_above_the_output():
    print("model: VCE from the drop at the peak current")
    ohm = 100.0
    result = solve(parameters(switch_ohm=flat("switch", ohm)), IDEAL_SOURCE, STIFF_LOAD)
    vrec = result["vrec_v"]
    peak = vrec + IDEAL_SOURCE.ip * ohm
    assert result["vce_pct"] == pytest.approx(100 * vrec / peak, rel=1e-4)


def test_reverse_charge_from_a_late_trip_point():
    print("model: trip point 3 mV late")
    ohm, trip = 60.0, 3e-3
    result = solve(parameters(switch_ohm=flat("switch", ohm), trip_v=trip), IDEAL_SOURCE, STIFF_LOAD)
    omega = 2 * math.pi * IDEAL_SOURCE.freq
    slope = IDEAL_SOURCE.ip * omega
    reverse = (trip / ohm) ** 2 / (2 * slope)
    forward = IDEAL_SOURCE.ip / omega * (1 + math.cos(conduction_start(result["vrec_v"])))
    assert result["reverse_pct"] == pytest.approx(100 * reverse / forward, rel=0.02)


def test_reverse_charge_from_the_turn_off_delay():
    print("model: 10 us turn-off delay")
    delay = 10e-6
    result = solve(parameters(switch_ohm=flat("switch", 60.0), off_delay_s=delay), IDEAL_SOURCE, STIFF_LOAD)
    omega = 2 * math.pi * IDEAL_SOURCE.freq
    slope = IDEAL_SOURCE.ip * omega
    reverse = slope * delay ** 2 / 2
    forward = IDEAL_SOURCE.ip / omega * (1 + math.cos(conduction_start(result["vrec_v"])))
    assert result["reverse_pct"] == pytest.approx(100 * reverse / forward, rel=0.02)


def test_early_trip_point_leaves_charge_in_cp_not_reverse():
    print("model: trip point 3 mV early")
    ohm, trip = 60.0, -3e-3
    parameters_early = parameters(switch_ohm=flat("switch", ohm), trip_v=trip)
    result = solve(parameters_early, IDEAL_SOURCE, STIFF_LOAD)
    assert result["reverse_pct"] == pytest.approx(0.0, abs=1e-9)
    half = settle(parameters_early, IDEAL_SOURCE, STIFF_LOAD, result["vrec_v"])
    omega = 2 * math.pi * IDEAL_SOURCE.freq
    left = (-trip / ohm) ** 2 / (2 * IDEAL_SOURCE.ip * omega)
    assert half.overshoot_v == pytest.approx(left / IDEAL_SOURCE.cp, rel=0.02)
    assert result["diode_pct"] == pytest.approx(0.0, abs=1e-9)


def test_quiescent_draw_costs_its_share_and_lowers_the_output():
    print("model: 2 uA draw")
    draw = 2e-6
    result = solve(parameters(quiescent_a=flat("draw", draw)), IDEAL_SOURCE, STIFF_LOAD)
    expected = 100 * draw * result["vrec_v"] / (result["input_uw"] * 1e-6)
    assert result["losses_pct"]["quiescent"] == pytest.approx(expected, rel=1e-3)
    assert result["vrec_v"] < lossless_output(IDEAL_SOURCE, STIFF_LOAD)


def test_losses_and_output_add_up_to_the_input():
    print("model: energy balance with every loss")
    every = parameters(switch_ohm=flat("switch", 65.0), pfet=resistor(10.0), combiner=resistor(20.0),
                       wire_ohm=3.5, trip_v=-0.6e-3, off_delay_s=2e-6, on_delay_s=5e-6,
                       quiescent_a=flat("draw", 0.6e-6), gate_charge_c=flat("charge", 1e-12))
    result = solve(every, Source(), Load())
    total = result["pce_pct"] + sum(result["losses_pct"].values())
    assert total == pytest.approx(100.0, abs=0.02)
    assert 95 < result["pce_pct"] < 99


def test_below_the_least_supply_the_switch_is_its_diode():
    print("model: passive below the least working supply")
    active = solve(parameters(switch_ohm=flat("switch", 60.0)), Source(ip=150e-6), STIFF_LOAD)
    passive = solve(parameters(switch_ohm=flat("switch", 60.0), active_min_v=2.0), Source(ip=150e-6),
                    STIFF_LOAD)
    assert active["active"] == 1.0 and passive["active"] == 0.0
    assert passive["vrec_v"] < active["vrec_v"] - 0.1
    assert passive["losses_pct"]["switch"] > 10 * active["losses_pct"]["switch"]


def test_missing_parameter_fails_clearly():
    print("model: parameters without a trip point")
    data = json.loads(parameters().to_json())
    del data["trip_v"]
    with pytest.raises(ModelError, match="trip_v"):
        Parameters.from_json(json.dumps(data))


def test_garbled_parameters_fail():
    print("model: garbled parameters")
    with pytest.raises(ModelError, match="not JSON"):
        Parameters.from_json("{switch_ohm: [")
    data = json.loads(parameters().to_json())
    data["pfet"]["drop"] = data["pfet"]["drop"][:-1]
    with pytest.raises(ModelError, match="one row of drops"):
        Parameters.from_json(json.dumps(data))
    with pytest.raises(ModelError, match="not finite"):
        Table("draw", (1.0, 2.0), (1e-6, float("nan")))
    with pytest.raises(ModelError, match="rise strictly"):
        Table("draw", (2.0, 1.0), (1e-6, 1e-6))
    with pytest.raises(ModelError, match="trip_v"):
        parameters(trip_v="0.5m")
    with pytest.raises(ModelError, match="known only from"):
        parameters(active_min_v=0.2)


def test_round_trip_keeps_every_figure():
    print("model: parameters through JSON")
    original = parameters(switch_ohm=flat("switch", 60.0), quiescent_a=flat("draw", 1e-6))
    copy = Parameters.from_json(original.to_json())
    assert solve(copy)["pce_pct"] == pytest.approx(solve(original)["pce_pct"], rel=1e-12)


def test_outputs_outside_the_tables_fail():
    print("model: an output beyond the tables")
    with pytest.raises(ModelError):
        flat("draw", 0.0)(3.5)
    with pytest.raises(ModelError, match="above the quiescent draw table"):
        parameters(quiescent_a=Table("draw", (0.3, 1.6), (0.0, 0.0)))


def test_load_and_source_move_the_output_the_right_way():
    print("model: output against load and Ip")
    model = parameters(switch_ohm=flat("switch", 60.0), quiescent_a=flat("draw", 0.6e-6))
    low = solve(model, Source(), Load(rrec=9e3))["vrec_v"]
    high = solve(model, Source(), Load(rrec=15e3))["vrec_v"]
    assert low < high
    assert np.isclose(low, lossless_output(Source(), Load(rrec=9e3)), rtol=0.03)
    weak = solve(model, Source(ip=200e-6), Load())["vrec_v"]
    assert weak < solve(model, Source(), Load())["vrec_v"]


def every_loss(**changes):
    values = dict(switch_ohm=flat("switch", 65.0), pfet=resistor(10.0), combiner=resistor(20.0), wire_ohm=3.5,
                  trip_v=-0.6e-3, off_delay_s=2e-6, on_delay_s=5e-6, quiescent_a=flat("draw", 0.6e-6),
                  gate_charge_c=flat("charge", 1e-12))
    values.update(changes)
    return parameters(**values)


def test_output_below_the_onset_is_unchanged():
    print("model: 12 kOhm, far below the clamp")
    near = solve(every_loss(), Source(), Load())
    far = solve(every_loss(clamp_onset_v=2.7, clamp_release_v=2.69,
                           clamp_shunt_a=Table("shunt", (2.5, 2.8), (3e-3, 3e-3))), Source(), Load())
    assert near["clamped"] == far["clamped"] == 0.0
    assert near["losses_pct"]["clamp"] == 0.0
    for name in ("vrec_v", "pce_pct", "vce_pct", "input_uw"):
        assert near[name] == far[name]
    assert near["losses_pct"] == far["losses_pct"]
    assert near["vrec_top_v"] < ONSET - 0.3


def test_stiff_clamped_output_sits_at_the_band_with_the_surplus_in_the_shunt():
    print("model: lossless bridge into 40 kOhm, held at the clamp")
    load = Load(rrec=40e3, crec=1.0)
    assert lossless_output(IDEAL_SOURCE, load) > ONSET + 0.4
    result = solve(parameters(), IDEAL_SOURCE, load)
    assert result["clamped"] == 1.0
    assert result["vrec_v"] == pytest.approx(LEVEL, abs=1e-6)

    # The held output takes 2 Ip / pi less the charge that flips Cp
    source_a = 2 * IDEAL_SOURCE.ip / math.pi - 4 * IDEAL_SOURCE.freq * IDEAL_SOURCE.cp * LEVEL
    load_a = LEVEL / load.rrec
    assert result["clamp_ua"] == pytest.approx((source_a - load_a) * 1e6, rel=1e-3)
    assert result["pce_pct"] == pytest.approx(100 * load_a / source_a, rel=1e-3)
    assert result["losses_pct"]["clamp"] == pytest.approx(100 * (1 - load_a / source_a), rel=1e-3)
    assert 30 < result["pce_pct"] < 60


def test_clamped_output_rides_below_the_band_between_half_cycles():
    print("model: 300 uA into 40 kOhm with 10 uF, clamped with its ripple")
    model = every_loss()
    result = solve(model, Source(), Load(rrec=40e3))
    assert result["clamped"] == 1.0
    assert result["vrec_top_v"] == pytest.approx(LEVEL, abs=1e-6)
    assert result["vrec_low_v"] < result["vrec_v"] < LEVEL

    # From the release to the next half's start only the load draws on Crec,
    # less what the tail of the conduction still brings
    vrec, half = settle_clamped(model, Source(), Load(rrec=40e3), LEVEL, LEVEL, LEVEL)
    assert vrec == pytest.approx(result["vrec_v"], abs=1e-6)
    omega = 2 * math.pi * Source().freq
    load_a = vrec / 40e3 + 0.6e-6
    end = half.start + math.pi
    assert half.clamp_start < half.clamp_stop <= half.stop < end
    drop = LEVEL - half.low_v
    assert load_a * (end - half.stop) / omega / Load().crec <= drop
    assert drop <= load_a * (end - half.clamp_stop) / omega / Load().crec
    assert half.clamp_c > 0 and half.clamp_peak_a < Source().ip

    # The shunt takes what the load does not
    assert 2 * Source().freq * (half.output_c - half.clamp_c) == pytest.approx(load_a, rel=2e-3)


def test_open_load_is_clamped_and_the_shunt_takes_nearly_everything():
    print("model: 300 uA into 10 MOhm")
    result = solve(every_loss(), Source(), Load(rrec=10e6))
    assert result["clamped"] == 1.0
    assert RELEASE - 0.01 < result["vrec_v"] <= LEVEL
    assert result["pce_pct"] == pytest.approx(100 * result["vrec_v"] ** 2 / 10e6 / (result["input_uw"] * 1e-6))
    assert result["pce_pct"] < 0.5
    assert result["losses_pct"]["clamp"] > 95


def test_clamped_losses_and_output_add_up_to_the_input():
    print("model: energy balance of clamped outputs")
    for source, load in ((Source(), Load(rrec=40e3)), (Source(ip=1e-3), Load(rrec=9e3)),
                         (Source(ip=450e-6), Load(rrec=15e3)), (Source(), Load(rrec=10e6))):
        result = solve(every_loss(), source, load)
        assert result["clamped"] == 1.0
        total = result["pce_pct"] + sum(result["losses_pct"].values())
        assert total == pytest.approx(100.0, abs=0.02)


def test_clamp_takes_over_without_a_step():
    print("model: loads on either side of the clamp's edge")
    model = every_loss()
    previous = None
    states = []
    for rrec in np.arange(20.3e3, 21.05e3, 0.1e3):
        result = solve(model, Source(), Load(rrec=rrec))
        if previous is not None:
            assert result["vrec_v"] >= previous["vrec_v"] - 1e-6
            assert abs(result["pce_pct"] - previous["pce_pct"]) < 0.6
            assert abs(result["vrec_top_v"] - previous["vrec_top_v"]) < 4e-3
        states.append(result["clamped"])
        previous = result
    assert states[0] == 0.0 and states[-1] == 1.0 and states == sorted(states)


def test_weak_shunt_fails():
    print("model: a shunt of 0.2 mA against a 1 mA source")
    weak = Table("shunt", (1.5, 1.8), (0.2e-3, 0.2e-3))
    with pytest.raises(ModelError, match="shunt sinks"):
        solve(every_loss(clamp_shunt_a=weak), Source(ip=1e-3), Load(rrec=9e3))


def test_missing_or_garbled_clamp_fails():
    print("model: parameters without a clamp, or with a garbled one")
    for name in ("clamp_onset_v", "clamp_release_v", "clamp_shunt_a"):
        data = json.loads(parameters().to_json())
        del data[name]
        with pytest.raises(ModelError, match=name):
            Parameters.from_json(json.dumps(data))
    data = json.loads(parameters().to_json())
    del data["clamp_shunt_a"]["y"]
    with pytest.raises(ModelError, match="garbled"):
        Parameters.from_json(json.dumps(data))
    with pytest.raises(ModelError, match="clamp_onset_v"):
        parameters(clamp_onset_v="1.72")
    with pytest.raises(ModelError, match="clamp_release_v"):
        parameters(clamp_release_v=float("nan"))
    with pytest.raises(ModelError, match="below its onset"):
        parameters(clamp_onset_v=RELEASE, clamp_release_v=ONSET)
    with pytest.raises(ModelError, match="below its onset"):
        parameters(clamp_release_v=ONSET - 0.2)
    with pytest.raises(ModelError, match="shunt table"):
        parameters(clamp_shunt_a=Table("shunt", (1.5, 1.7), (3e-3, 3e-3)))
    with pytest.raises(ModelError, match="positive"):
        parameters(clamp_shunt_a=Table("shunt", (1.5, 1.8), (3e-3, -1e-6)))
    with pytest.raises(ModelError, match="not a table"):
        parameters(clamp_shunt_a=3e-3)
