# -----------------------------------------------------------------------------
# test_jitter.py    phase noise integration and shaping of the jitter estimate
# -----------------------------------------------------------------------------

import math
import re

import control
import numpy as np
import pytest

from model import jitter

CARRIER = 800e6
LOW, HIGH = jitter.BAND_HZ
WIDTH = HIGH - LOW


def flat(value):
    return lambda frequency: value * np.ones_like(frequency)


def standin_transfers(oscillator):
    """Constant paths around a given oscillator transfer, as a loop stand-in."""
    return {"oscillator": oscillator, "vctrl_current": flat(1e7), "r1_voltage": flat(1e3),
            "reference": flat(16.0)}


def quiet_sources(frequency):
    zero = np.zeros_like(frequency)
    return {"ring": zero, "v2i": zero, "bias": zero}, {"pump": zero, "bias": zero}


# -----------------------------------------------------------------------------
# integration
# -----------------------------------------------------------------------------

def test_flat_phase_noise_gives_closed_form():
    frequency = jitter.frequency_grid()
    level = -100.0
    density = 2 * 10 ** (level / 10) * np.ones_like(frequency)

    sigma = jitter.rms_jitter_s(frequency, density, CARRIER)

    assert sigma == pytest.approx(math.sqrt(2 * 10 ** (level / 10) * WIDTH) / (2 * math.pi * CARRIER), rel=1e-9)


def test_inverse_square_slope_is_exact_on_a_coarse_grid():
    frequency = np.geomspace(LOW, HIGH, 5)
    density = 100.0 / frequency ** 2

    area = jitter.integrate(frequency, density)

    assert area == pytest.approx(100.0 * (1 / LOW - 1 / HIGH), rel=1e-12)


def test_inverse_slope_is_exact_on_a_coarse_grid():
    frequency = np.geomspace(LOW, HIGH, 4)

    assert jitter.integrate(frequency, 3.0 / frequency) == pytest.approx(3.0 * math.log(HIGH / LOW), rel=1e-12)


def test_oscillator_phase_falls_20_db_a_decade():
    frequency = np.array([1e5, 1e6])
    phase = jitter.oscillator_phase(frequency, [1e-16, 1e-16], CARRIER)

    assert phase[0] == pytest.approx((CARRIER / 1e5) ** 2 * 1e-16)
    assert jitter.dbc(phase)[0] - jitter.dbc(phase)[1] == pytest.approx(20.0)


def test_dbc_is_half_the_one_sided_density():
    assert jitter.dbc([2e-10])[0] == pytest.approx(-100.0)


def test_spectrum_short_of_the_band_raises():
    frequency = np.geomspace(2e4, HIGH, 50)
    with pytest.raises(ValueError, match="cover"):
        jitter.rms_jitter_s(frequency, np.ones_like(frequency), CARRIER)


@pytest.mark.parametrize("density", [
    [1.0, -1.0, 1.0],
    [1.0, np.nan, 1.0],
    [1.0, np.inf, 1.0],
    [1.0, 1.0],
])
def test_bad_density_raises(density):
    with pytest.raises(ValueError):
        jitter.integrate([LOW, 1e6, HIGH], density)


def test_frequencies_out_of_order_raise():
    with pytest.raises(ValueError):
        jitter.integrate([LOW, HIGH, 1e6], [1.0, 1.0, 1.0])


# -----------------------------------------------------------------------------
# combining sources
# -----------------------------------------------------------------------------

def test_sources_add_in_quadrature():
    assert jitter.quadrature([3.0, 4.0]) == pytest.approx(5.0)
    assert jitter.quadrature([4.0, 3.0, 0.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[], [1.0, -1.0], [1.0, np.nan]])
def test_quadrature_bad_values_raise(values):
    with pytest.raises(ValueError):
        jitter.quadrature(values)


@pytest.mark.parametrize("shares", [
    {"ring": 4.0, "pump": 1.0, "r1": 2.0},
    {"pump": 1.0, "r1": 2.0, "ring": 4.0},
])
def test_largest_source_in_either_order(shares):
    assert jitter.largest(shares) == ("ring", 4.0)


@pytest.mark.parametrize("shares", [{}, {"ring": -1.0}, {"ring": np.nan, "pump": 1.0}])
def test_largest_bad_shares_raise(shares):
    with pytest.raises(ValueError):
        jitter.largest(shares)


def test_each_source_through_constant_paths():
    frequency = jitter.frequency_grid()
    fractional, current = quiet_sources(frequency)
    fractional["ring"] = 1e-16 * np.ones_like(frequency)
    current["pump"] = 1e-25 * np.ones_like(frequency)

    output = jitter.output_noise(frequency, CARRIER, fractional, current, 20e3, 300.0,
                                 standin_transfers(flat(1.0)))
    shares, total = jitter.jitter_shares(frequency, output, CARRIER)

    scale = 1e12 / (2 * math.pi * CARRIER)
    ring = 1e12 * math.sqrt(1e-16 * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    pump = scale * math.sqrt(1e14 * 1e-25 * WIDTH)
    r1 = scale * math.sqrt(1e6 * 4 * jitter.BOLTZMANN * 300.0 * 20e3 * WIDTH)
    reference = scale * math.sqrt(16.0 ** 2 * 2e-15 * WIDTH)
    assert shares["ring"] == pytest.approx(ring, rel=1e-9)
    assert shares["pump"] == pytest.approx(pump, rel=1e-9)
    assert shares["r1"] == pytest.approx(r1, rel=1e-9)
    assert shares["reference"] == pytest.approx(reference, rel=1e-9)
    assert shares["v2i"] == 0 and shares["bias"] == 0
    assert total == pytest.approx(math.sqrt(ring ** 2 + pump ** 2 + r1 ** 2 + reference ** 2), rel=1e-9)


def test_bias_adds_its_two_paths_in_power():
    frequency = jitter.frequency_grid()
    fractional, current = quiet_sources(frequency)
    fractional["bias"] = 1e-16 * np.ones_like(frequency)
    current["bias"] = 1e-25 * np.ones_like(frequency)

    output = jitter.output_noise(frequency, CARRIER, fractional, current, 20e3, 300.0,
                                 standin_transfers(flat(1.0)))
    shares, _ = jitter.jitter_shares(frequency, output, CARRIER)

    through_ring = 1e12 * math.sqrt(1e-16 * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    through_pump = 1e12 * math.sqrt(1e14 * 1e-25 * WIDTH) / (2 * math.pi * CARRIER)
    # a sum of two power laws is not one, so the rule is close rather than exact
    assert shares["bias"] == pytest.approx(math.hypot(through_ring, through_pump), rel=1e-4)
    assert shares["pump"] == 0


def test_first_order_loop_high_passes_white_frequency_noise():
    corner = 1.5e6
    s = control.tf("s")
    high_pass = 1 / (1 + 2 * math.pi * corner / s)
    frequency = jitter.frequency_grid()
    fractional, current = quiet_sources(frequency)
    fractional["v2i"] = 1e-15 * np.ones_like(frequency)

    output = jitter.output_noise(frequency, CARRIER, fractional, current, 20e3, 300.0,
                                 standin_transfers(high_pass))
    sigma = jitter.rms_jitter_s(frequency, output["v2i"], CARRIER)

    # f0^2 S_y / (f^2 + fc^2) integrates to an arctangent
    area = CARRIER ** 2 * 1e-15 / corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    assert sigma == pytest.approx(math.sqrt(area) / (2 * math.pi * CARRIER), rel=1e-4)


# -----------------------------------------------------------------------------
# transfer functions
# -----------------------------------------------------------------------------

def test_continuous_response_at_its_corner():
    s = control.tf("s")
    low_pass = 1 / (1 + s / (2 * math.pi * 1e6))

    assert jitter.response(low_pass, [1e6])[0] == pytest.approx(0.5)


def test_sampled_response_on_the_unit_circle():
    difference = control.tf([1, -1], [1, 0], 20e-9)

    np.testing.assert_allclose(jitter.response(difference, [25e6, 12.5e6]), [4.0, 2.0], rtol=1e-9)


def test_function_of_frequency_is_called_in_hertz():
    np.testing.assert_allclose(jitter.response(lambda f: f / 1e6, [1e6, 2e6]), [1.0, 4.0])


@pytest.mark.parametrize("system", [
    "not a system",
    control.tf([[[1]], [[1]]], [[[1, 1]], [[1, 1]]]),
    lambda f: np.full_like(f, np.inf),
])
def test_bad_transfer_raises(system):
    with pytest.raises((TypeError, ValueError)):
        jitter.response(system, [1e6])


# -----------------------------------------------------------------------------
# the ring's ISF with device noise
# -----------------------------------------------------------------------------

def test_white_noise_weights_the_isf_squared():
    isf = np.array([2e12, -2e12, 0.0, 0.0])
    white = np.full((4, 1), 1e-24)

    assert jitter.ring_white(isf, white)[0] == pytest.approx(8 * 2 * 4e24 * 1e-24 / 4)


def test_flicker_through_a_balanced_isf_cancels():
    isf = np.array([2e12, -2e12])

    assert jitter.ring_flicker(isf, np.full((2, 1), 1e-22))[0] == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("flicker", [[[1e-22], [0.0]], [[0.0], [1e-22]]])
def test_flicker_on_one_edge_gives_the_dc_term(flicker):
    isf = np.array([2e12, -2e12])

    assert jitter.ring_flicker(isf, flicker)[0] == pytest.approx(8 * (2e12 * 1e-11 / 2) ** 2)


def test_negative_flicker_raises():
    with pytest.raises(ValueError):
        jitter.ring_flicker([1e12, -1e12], [[1e-22], [-1e-22]])


def test_ring_spectrum_carries_each_slope():
    spectrum = jitter.ring_spectrum([1e4, 2e4], [1.0, 0.0], [2.0, 4.0], [1.0, 2.0], f_flicker=1e4)

    np.testing.assert_allclose(spectrum, [[3.0, 2.0], [4.0, 1.0]])


def test_power_law_carries_between_and_beyond_the_points():
    values = jitter.power_law([1e4, 3e4, 1e6], [2e4, 1e5], [1.0 / 2e4, 1.0 / 1e5])

    np.testing.assert_allclose(values, [1 / 1e4, 1 / 3e4, 1 / 1e6], rtol=1e-9)


def test_device_label_drops_the_kit_model():
    assert jitter.device_label("xring.xs4b.xmf.msky130_fd_pr__nfet_01v8") == "xring.xs4b.xmf"
    assert jitter.device_label("xbias.xrb1.x0.rbody") == "xbias.xrb1.x0.rbody"


# -----------------------------------------------------------------------------
# the estimate on stand-in runs
# -----------------------------------------------------------------------------

def fake_runs(monkeypatch, tmp_path, gain_from_isf=5.9e8, ring_replaced=None, pump_replaced=None):
    """Ring, gate and pump results with known content in place of the simulator runs."""
    from model import noise

    phases = 24
    isf = np.where(np.arange(phases) < phases // 2, 1e12, -1e12)
    frozen = noise.FrozenRing(capacitance=np.full(phases, 70e-15), gain_vbn=np.full(phases, -1e-3),
                              gain_vbp=np.zeros(phases), white=np.full((phases, 1), 1e-24),
                              flicker=np.zeros((phases, 1)), slope=np.ones(1), devices=["xring.xs4b.xmf.m"],
                              replaced=ring_replaced or {})
    sweep = np.array([1e4, 1e6, 3e7])
    gates = noise.GateNoise(noise.DeviceNoise(sweep, np.full(3, 2e-16),
                                              {"xv2i.xmdn.m": np.full(3, 1e-16), "xbias.xmn1.m": np.full(3, 1e-16)},
                                              {"xv2i.xmdn.m": np.zeros(3), "xbias.xmn1.m": np.zeros(3)}, {}),
                            gain_from_isf / 800e6)
    pump = noise.DeviceNoise(sweep, np.full(3, 1e-23), {"xpump.xmu1.m": np.full(3, 1e-23)},
                             {"xpump.xmu1.m": np.zeros(3)}, {}, replaced=pump_replaced or {})
    settling = jitter.isf.Settling(state={"p0": 0.0}, cycles=50, change=4e-4, period=1.25e-9, runs=1)
    monkeypatch.setattr(jitter, "measure_ring", lambda band, vctrl, carrier: dict(
        running=800e6, frozen=frozen, isf=isf, charge=1e-15, swing=1.8, settling=settling, change=2e-4))
    monkeypatch.setattr(jitter.noise, "gate_noise", lambda *arguments: gates)
    monkeypatch.setattr(jitter.noise, "pump_noise", lambda *arguments: pump)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_estimate_figures_notes_and_spectra(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path)
    transfers = standin_transfers(flat(1.0))

    result = jitter.estimate(6, 0.9, 1, transfers, 26e3, 220e-12, gain_hz_per_v=5.6e8)

    frequency = jitter.frequency_grid()
    ring = 1e12 * math.sqrt(8 * 1e24 * 1e-24 * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    gates = 1e12 * math.sqrt(1e-16 * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    assert list(result.figures) == ["jitter_ps"] + [f"jitter_{name}_ps" for name in jitter.SOURCES]
    assert result.figures["jitter_ring_ps"] == pytest.approx(ring, rel=1e-6)
    assert result.figures["jitter_v2i_ps"] == pytest.approx(gates, rel=1e-6)
    assert result.figures["jitter_ps"] == pytest.approx(jitter.quadrature(
        [result.figures[f"jitter_{name}_ps"] for name in jitter.SOURCES]))
    assert "estimate" in result.notes[0] and "not a simulated jitter" in result.notes[0]
    assert "settled 50 cycles after its enable" in result.notes[1]
    assert "No noise part of a counted device reads negative or NaN." in result.notes
    assert (tmp_path / "jitter_phase_noise.json").is_file()
    assert len(result.spectra["total_dbc"]) == frequency.size

    jitter.report(result)
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("# Jitter estimate")
    assert f"jitter_ps = {result.figures['jitter_ps']:.4g}" in printed


def test_estimate_prints_each_replaced_part(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, pump_replaced={"xpump.xmu1.m": jitter.noise.Replacement((0.5, 0.52), 0.004)})

    result = jitter.estimate(6, 0.9, 1, standin_transfers(flat(1.0)), 26e3, 220e-12)

    printed = [line for line in result.notes if line.startswith("The kit gives xpump.xmu1.m")]
    assert len(printed) == 1
    assert "|vds| at most 4.0 mV" in printed[0] and "gds 0.5 S" in printed[0]
    assert re.search(r"carries \S+ % of the jitter's power, within the 1 %", printed[0])
    assert not any("No noise part" in line for line in result.notes)


def test_estimate_fails_on_a_replaced_device_that_matters(monkeypatch, tmp_path):
    # the ring's one device carries the whole ring share
    fake_runs(monkeypatch, tmp_path, ring_replaced={"xring.xs4b.xmf.m": jitter.noise.Replacement((0.5, 0.5), 0.004)})

    with pytest.raises(jitter.JitterError, match="xring.xs4b.xmf.m: the kit's channel noise was replaced"):
        jitter.estimate(6, 0.9, 1, standin_transfers(flat(1.0)), 26e3, 220e-12)


def test_judge_replaced_against_the_total():
    replaced = {"xring.xmsn.msky130_fd_pr__nfet_01v8": jitter.noise.Replacement((0.53, 0.6), 0.0044)}

    # 1 ps of 20 ps carries 0.25 % of the power
    notes = jitter.judge_replaced(replaced, {"xring.xmsn": 1.0, "xring.xmsp": 15.0}, 20.0)
    assert notes == ["The kit gives xring.xmsn a negative or NaN channel noise while it is fully on "
                     "(|vds| at most 4.4 mV), so its white noise is taken as 4kT gds with gds 0.53 to 0.6 S. "
                     "It carries 0.25 % of the jitter's power, within the 1 % that a replaced part may carry."]

    # the same device at 3 ps carries 2.25 %
    with pytest.raises(jitter.JitterError, match="2.2 %"):
        jitter.judge_replaced(replaced, {"xring.xmsn": 3.0, "xring.xmsp": 1.0}, 20.0)
    with pytest.raises(jitter.JitterError, match="no jitter share"):
        jitter.judge_replaced(replaced, {"xring.xmsp": 1.0}, 20.0)
    with pytest.raises(jitter.JitterError):
        jitter.judge_replaced(replaced, {"xring.xmsn": math.nan}, 20.0)


def test_estimate_refuses_an_isf_that_misses_the_measured_gain(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, gain_from_isf=2.0e8)

    with pytest.raises(jitter.JitterError, match="oscillator gain"):
        jitter.estimate(6, 0.9, 1, standin_transfers(flat(1.0)), 26e3, 220e-12, gain_hz_per_v=5.6e8)


def test_estimate_needs_every_transfer(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path)
    transfers = standin_transfers(flat(1.0))
    del transfers["r1_voltage"]

    with pytest.raises(jitter.JitterError, match="r1_voltage"):
        jitter.estimate(6, 0.9, 1, transfers, 26e3, 220e-12)
