"""Cold-start summary on synthetic start-ups with known answers."""

import numpy as np
import pytest

from renflux import minimum
from renflux.waveform import MeasureError
from test_rectifier import FREQ, startup_data


def test_wake_is_the_first_cycle_of_steady_pulses():
    print("minimum: wake cycle from pulse counts")
    assert minimum.wake_cycle([(0, 0), (1, 0), (1, 1), (1, 1)]) == 2
    assert minimum.wake_cycle([(0, 1), (1, 1), (2, 1), (1, 1)]) == 3
    assert minimum.wake_cycle([(1, 1), (1, 0)]) is None
    assert minimum.wake_cycle([(1, 1), (1, 1)]) == 0


def gated(data):
    """The same start-up with each gate high while its drain sits low, so the switch carries it all."""
    for switch, drain in ((1, "v(vin)"), (2, "v(vip)")):
        data[f"v(gate{switch})"] = np.where(data[drain] < 0.0, data["v(vrec)"], 0.0)
    return data


def test_cold_start_of_an_active_rectifier():
    print("minimum: settled active start-up")
    found = minimum.cold_start(gated(startup_data(final=1.0, tau=0.02, cycles=30)), freq=FREQ)
    assert found["gated_share_pct"] == pytest.approx(100.0)
    assert found["vrec_v"] == pytest.approx(1.0, rel=1e-3)
    assert found["spread_pct"] < 0.1
    # The gates follow VREC, so in the first cycle they stay under 70% of its mean
    assert found["wake_cycle"] == 2 and found["active"]
    assert found["pulses_min"] == found["pulses_max"] == 1


def test_cold_start_that_is_still_rising_or_passive():
    print("minimum: unsettled and passive start-ups")
    rising = minimum.cold_start(startup_data(final=1.0, tau=0.4, cycles=30), freq=FREQ)
    assert rising["spread_pct"] > 1.0
    one_dead = minimum.cold_start(startup_data(final=0.4, tau=0.05, cycles=30, pulses=(1, 0)), freq=FREQ)
    assert one_dead["wake_cycle"] is None and not one_dead["active"]
    assert (one_dead["pulses_min"], one_dead["pulses_max"]) == (0, 1)
    diode = minimum.cold_start(startup_data(final=1.0, tau=0.02, cycles=30), freq=FREQ)
    assert diode["wake_cycle"] == 1 and diode["gated_share_pct"] < 95 and not diode["active"]
    chatter = minimum.cold_start(startup_data(final=1.0, tau=0.05, cycles=30, pulses=(1, 2)), freq=FREQ)
    assert (chatter["pulses_min"], chatter["pulses_max"]) == (1, 2) and not chatter["active"]


def test_short_or_missing_runs_fail(tmp_path):
    print("minimum: too short a run, and a folder without a waveform")
    with pytest.raises(MeasureError, match="fewer"):
        minimum.cold_start(startup_data(cycles=3), freq=FREQ)
    assert minimum.summary_line(tmp_path) == (None, "no waveform, see the run's log")
