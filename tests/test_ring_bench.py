# -----------------------------------------------------------------------------
# test_ring_bench.py    step rule of the ring benches
# -----------------------------------------------------------------------------

import pytest

from alfa_lanes.ring_bench import COLD_STEPS, WARM_STEPS, frequency_steps


@pytest.mark.parametrize("temperature, steps", [("27", WARM_STEPS), ("125", WARM_STEPS), ("0", WARM_STEPS),
                                                ("-40", COLD_STEPS), ("-0.5", COLD_STEPS)])
def test_steps_follow_the_corner_temperature(monkeypatch, temperature, steps):
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    assert frequency_steps() == steps


def test_cold_runs_take_twice_the_steps():
    assert COLD_STEPS == 2 * WARM_STEPS == 100


@pytest.mark.parametrize("temperature", [None, "", "cold"])
def test_missing_or_garbled_temperature_fails(monkeypatch, temperature):
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    with pytest.raises(RuntimeError):
        frequency_steps()
