# -----------------------------------------------------------------------------
# test_jitter.py    phase noise integration and shaping of the jitter estimate
# -----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import control
import numpy as np
import pytest

from model import jitter
from model.params import parameters_from_table
from model.trim import TrimPoint, trim_points

CASES = Path(__file__).parent / "cases"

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

def fake_runs(monkeypatch, tmp_path, gain_from_isf=5.9e8, ring_replaced=None, pump_replaced=None, louder=None,
              ring_white=1e-24):
    """Ring, gate and pump results with known content in place of the simulator runs.

    LOUDER maps a band to the factor on its V-to-I noise power.
    """
    from model import noise

    phases = 24
    isf = np.where(np.arange(phases) < phases // 2, 1e12, -1e12)
    frozen = noise.FrozenRing(capacitance=np.full(phases, 70e-15), gain_vbn=np.full(phases, -1e-3),
                              gain_vbp=np.zeros(phases), white=np.full((phases, 1), ring_white),
                              flicker=np.zeros((phases, 1)), slope=np.ones(1), devices=["xring.xs4b.xmf.m"],
                              replaced=ring_replaced or {})
    sweep = np.array([1e4, 1e6, 3e7])

    def gates(band):
        power = 1e-16 * (louder or {}).get(band, 1.0)
        return noise.GateNoise(noise.DeviceNoise(sweep, np.full(3, power + 1e-16),
                                                 {"xv2i.xmdn.m": np.full(3, power), "xbias.xmn1.m": np.full(3, 1e-16)},
                                                 {"xv2i.xmdn.m": np.zeros(3), "xbias.xmn1.m": np.zeros(3)}, {}),
                               gain_from_isf / 800e6)
    pump = noise.DeviceNoise(sweep, np.full(3, 1e-23), {"xpump.xmu1.m": np.full(3, 1e-23)},
                             {"xpump.xmu1.m": np.zeros(3)}, {}, replaced=pump_replaced or {})
    settling = jitter.isf.Settling(state={"p0": 0.0}, cycles=50, change=4e-4, period=1.25e-9, runs=1)
    calls = []

    def rings(points, carrier, vdd, cpu):
        calls.append(("rings", [point.band for point in points], vdd))
        return {point.band: dict(running=800e6, frozen=frozen, isf=isf, charge=1e-15, swing=1.8,
                                 settling=settling, change=2e-4) for point in points}

    def gate_noise(points, vdd):
        calls.append(("gates", [point[0] for point in points]))
        return [gates(point[0]) for point in points]

    def pump_noise(points, vdd):
        calls.append(("pump", list(points)))
        return [pump for _ in points]
    monkeypatch.setattr(jitter, "measure_rings", rings)
    monkeypatch.setattr(jitter.noise, "gate_noise", gate_noise)
    monkeypatch.setattr(jitter.noise, "pump_noise", pump_noise)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return calls


def band_point(band=6, vctrl=0.9, code=1, transfers=None, gain=None, chosen=False):
    return jitter.BandPoint(band, vctrl, code, transfers or standin_transfers(flat(1.0)), gain, chosen)


def test_estimate_figures_notes_and_spectra(monkeypatch, tmp_path, capsys):
    calls = fake_runs(monkeypatch, tmp_path)

    result = jitter.estimate_bands([band_point(gain=5.6e8, chosen=True)], 26e3, 220e-12)

    estimate = result.estimates[0]
    frequency = jitter.frequency_grid()
    ring = 1e12 * math.sqrt(8 * 1e24 * 1e-24 * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    gates = 1e12 * math.sqrt(1e-16 * (1 / LOW - 1 / HIGH)) / (2 * math.pi)
    assert list(estimate.figures) == ["jitter_ps"] + [f"jitter_{name}_ps" for name in jitter.SOURCES]
    assert estimate.figures["jitter_ring_ps"] == pytest.approx(ring, rel=1e-6)
    assert estimate.figures["jitter_v2i_ps"] == pytest.approx(gates, rel=1e-6)
    assert estimate.figures["jitter_ps"] == pytest.approx(jitter.quadrature(
        [estimate.figures[f"jitter_{name}_ps"] for name in jitter.SOURCES]))
    assert result.worst is estimate
    assert "estimate" in result.notes[0] and "not a simulated jitter" in result.notes[0]
    assert estimate.notes[0] == "Band 6, the band that calibration picks: vctrl 0.900 V, pump code 1."
    assert "settled 50 cycles after its enable" in estimate.notes[1]
    assert estimate.replaced == []
    assert calls == [("rings", [6], 1.8), ("gates", [6]), ("pump", [(1, 0.9)])]
    assert (tmp_path / "jitter_phase_noise.json").is_file() and (tmp_path / "jitter_phase_noise_b6.json").is_file()
    assert len(estimate.spectra["total_dbc"]) == frequency.size

    jitter.report(result)
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("# Jitter estimate at N = 16 (800 MHz) in band 6,")
    assert f"jitter_ps = {estimate.figures['jitter_ps']:.4g}" in printed
    assert "# No noise part of a counted device reads negative or NaN in any band." in printed
    assert any(line.startswith("# Worst band: 6,") for line in printed)


@pytest.mark.parametrize("bands", [(4, 5, 6), (6, 5, 4), (5, 6, 4)])
def test_worst_band_is_named_in_any_order(monkeypatch, tmp_path, capsys, bands):
    # band 5's V-to-I noise is four times the others' in power, and the ring is quiet
    fake_runs(monkeypatch, tmp_path, louder={5: 4.0}, ring_white=0.0)
    points = [band_point(band=band, vctrl=0.7 + 0.1 * band, chosen=band == 6) for band in bands]

    result = jitter.estimate_bands(points, 26e3, 220e-12)
    jitter.report(result)

    assert result.worst.point.band == 5
    figures = {estimate.point.band: estimate.figures for estimate in result.estimates}
    assert figures[5]["jitter_v2i_ps"] == pytest.approx(2 * figures[4]["jitter_v2i_ps"], rel=1e-9)
    assert figures[4]["jitter_ps"] == pytest.approx(figures[6]["jitter_ps"], rel=1e-12)
    printed = capsys.readouterr().out.splitlines()
    values = [line for line in printed if line.startswith("jitter_ps = ")]
    assert values == [f"jitter_ps = {figures[band]['jitter_ps']:.4g}" for band in bands]
    assert sum(line.startswith("jitter_v2i_ps = ") for line in printed) == 3
    assert any(line.startswith("# Worst band: 5,") for line in printed)
    assert sum(line.startswith("# V-to-I and bias through the ring's gate lines") for line in printed) == 1
    stored = json.loads((tmp_path / "jitter_phase_noise.json").read_text())
    assert stored["band"] == 5 and stored["figures"] == figures[5]


@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_of_two_in_either_order(values):
    estimates = [jitter.Estimate(band_point(band=band), {"jitter_ps": value}, [], [], [], "v2i")
                 for band, value in zip((4, 5), values)]

    assert jitter.worst(estimates).figures["jitter_ps"] == 5.0
    assert jitter.worst(estimates).point.band == (4, 5)[values.index(5.0)]


@pytest.mark.parametrize("figures", [[], [{"jitter_ps": math.nan}], [{"jitter_ps": 1.0}, {}]])
def test_worst_of_missing_or_bad_figures_raises(figures):
    estimates = [jitter.Estimate(band_point(band=band), values, [], [], [], "v2i")
                 for band, values in enumerate(figures)]

    with pytest.raises(jitter.JitterError):
        jitter.worst(estimates)


def test_estimate_prints_each_replaced_part(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, pump_replaced={"xpump.xmu1.m": jitter.noise.Replacement((0.5, 0.52), 0.004)})

    result = jitter.estimate_bands([band_point()], 26e3, 220e-12)

    replaced = result.estimates[0].replaced
    assert len(replaced) == 1 and replaced[0].startswith("The kit gives xpump.xmu1.m")
    assert "|vds| at most 4.0 mV" in replaced[0] and "gds 0.5 S" in replaced[0]
    assert re.search(r"carries \S+ % of the jitter's power, within the 1 %", replaced[0])
    jitter.report(result)
    printed = capsys.readouterr().out.splitlines()
    assert f"# Band 6: {replaced[0]}" in printed
    assert not any("No noise part" in line for line in printed)


def test_estimate_fails_on_a_replaced_device_that_matters(monkeypatch, tmp_path):
    # the ring's one device carries the whole ring share
    fake_runs(monkeypatch, tmp_path, ring_replaced={"xring.xs4b.xmf.m": jitter.noise.Replacement((0.5, 0.5), 0.004)})

    with pytest.raises(jitter.JitterError, match="xring.xs4b.xmf.m: the kit's channel noise was replaced"):
        jitter.estimate_bands([band_point()], 26e3, 220e-12)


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

    with pytest.raises(jitter.JitterError, match="band 6: the ISF gives an oscillator gain"):
        jitter.estimate_bands([band_point(gain=5.6e8)], 26e3, 220e-12)


def test_estimate_needs_every_transfer(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path)
    transfers = standin_transfers(flat(1.0))
    del transfers["r1_voltage"]

    with pytest.raises(jitter.JitterError, match="r1_voltage"):
        jitter.estimate_bands([band_point(transfers=transfers)], 26e3, 220e-12)


@pytest.mark.parametrize("points", [[], [band_point(), band_point(vctrl=0.8)]])
def test_estimate_needs_distinct_bands(monkeypatch, tmp_path, points):
    fake_runs(monkeypatch, tmp_path)

    with pytest.raises(jitter.JitterError):
        jitter.estimate_bands(points, 26e3, 220e-12)


# -----------------------------------------------------------------------------
# bands between the trim taps
# -----------------------------------------------------------------------------

def linear_parameters(**taps):
    table = json.loads((CASES / "model_params_linear.json").read_text())
    table["taps"].update(taps)
    return parameters_from_table(table)


def test_bands_between_the_taps_keep_their_trim():
    # lock points at N = 16: band 2 1.175 V, 3 1.008 V, 4 0.857 V, 5 0.719 V, 6 0.593 V
    points = jitter.window_points(linear_parameters(), 16)

    assert [point.band for point in points] == [2, 3, 4, 5]
    trimmed = {point.band: point for point in trim_points(linear_parameters(), 16)}
    assert all(point == trimmed[point.band] for point in points)
    assert [point.chosen for point in points] == [False, False, True, False]


def test_bands_outside_the_taps_are_left_out_at_both_ends():
    points = jitter.window_points(linear_parameters(low=0.6, high=1.1), 16)

    assert [point.band for point in points] == [3, 4, 5]


def test_a_lock_point_on_a_tap_is_kept():
    vctrl = linear_parameters().lock_voltage(5, 800e6)

    assert [point.band for point in jitter.window_points(linear_parameters(low=vctrl), 16)] == [2, 3, 4, 5]
    assert [point.band for point in jitter.window_points(linear_parameters(low=vctrl + 1e-6), 16)] == [2, 3, 4]


@pytest.mark.parametrize("n_div, taps", [(16, dict(low=0.6, mid=0.65, high=0.7)), (30, {})])
def test_no_band_between_the_taps_fails(n_div, taps):
    # no lock point lies in 0.6 to 0.7 V, and no band reaches 30 x 50 MHz in the window
    with pytest.raises(jitter.JitterError, match="no band locks"):
        jitter.window_points(linear_parameters(**taps), n_div)


def test_a_band_between_the_taps_whose_trim_fails_fails(monkeypatch):
    parameters = linear_parameters()
    failed = [TrimPoint(3, 16, 1.0, 96, 96, error="count difference 0")]
    monkeypatch.setattr(jitter.trim, "trim_points", lambda *arguments: trim_points(parameters, 16) + failed)

    with pytest.raises(jitter.JitterError, match="band 3 locks at 1.000 V between the taps, and its trim fails"):
        jitter.window_points(parameters, 16)
