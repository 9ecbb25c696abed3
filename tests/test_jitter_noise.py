# -----------------------------------------------------------------------------
# test_jitter_noise.py    reading ngspice noise plots for the jitter estimate
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model import noise
from model.noise import NoiseError, flicker_slope, read_noise, read_response

CASES = Path(__file__).parent / "cases"
MOS   = "xring.xs1a.xmn.msky130_fd_pr__nfet_01v8"
RES   = "xbias.xrb1.x0.rbody"
TOP   = "Xring  vdd 0 en enb p0 p1  ring\nM1  a b c d  nmodel\n"


def test_devices_split_into_white_and_flicker_power():
    table = read_noise(CASES / "jitter_noise_good.txt")

    np.testing.assert_allclose(table.frequency, [1e4, 1e6])
    np.testing.assert_allclose(table.white[MOS], [9e-24, 9e-24], rtol=1e-6)
    np.testing.assert_allclose(table.flicker[MOS], [16e-24, 0.16e-24], rtol=1e-6)
    np.testing.assert_allclose(table.white[RES], [4e-24, 4e-24], rtol=1e-6)
    np.testing.assert_allclose(table.flicker[RES], [0, 0])
    np.testing.assert_allclose(table.total, [29e-24, 13.16e-24], rtol=1e-6)
    assert table.faulty == {}
    assert table.instances[MOS] == "m." + MOS


def test_devices_group_by_top_instance():
    table = read_noise(CASES / "jitter_noise_good.txt")

    assert table.blocks("xring") == [MOS]
    assert table.blocks("XBIAS") == [RES]
    assert table.blocks("xv2i") == []
    np.testing.assert_allclose(table.block_power("xring"), [25e-24, 9.16e-24], rtol=1e-6)
    np.testing.assert_allclose(table.block_power("xv2i"), [0, 0])


@pytest.mark.parametrize("case, part", [("jitter_noise_negative.txt", "1overf"), ("jitter_noise_nan.txt", "id")])
def test_faulty_part_fails_only_the_block_that_counts_it(case, part):
    table = read_noise(CASES / case)

    assert table.faulty == {MOS: {part}}
    assert table.blocks("xbias") == [RES]
    with pytest.raises(NoiseError, match="negative or NaN"):
        table.blocks("xring")
    with pytest.raises(NoiseError):
        table.block_power("xring")


def test_faulty_channel_part_leaves_the_flicker_readable():
    table = read_noise(CASES / "jitter_noise_nan.txt")

    assert table.blocks("xring", flicker_only=True) == [MOS]
    np.testing.assert_allclose(table.flicker[MOS], [16e-24, 0.16e-24], rtol=1e-6)
    assert np.isnan(table.parts[MOS]["id"][0])


def test_faulty_flicker_part_fails_a_flicker_reading():
    table = read_noise(CASES / "jitter_noise_negative.txt")

    with pytest.raises(NoiseError, match="negative or NaN"):
        table.blocks("xring", flicker_only=True)


@pytest.mark.parametrize("case", [
    "jitter_noise_absent.txt",
    "jitter_noise_nan_total.txt",
    "jitter_noise_negative_device.txt",
    "jitter_noise_short_row.txt",
    "jitter_noise_garbled.txt",
    "jitter_noise_apart.txt",
    "jitter_noise_integrated.txt",
    "jitter_noise_no_devices.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
])
def test_bad_noise_file_raises(case):
    with pytest.raises(NoiseError):
        read_noise(CASES / case)


def test_complex_response_reads_real_and_imaginary():
    value = read_response(CASES / "jitter_ac_good.txt")

    assert value.shape == (1,)
    assert value[0] == pytest.approx(-3e-4 + 2e-6j)


@pytest.mark.parametrize("case", ["jitter_ac_real_only.txt", "jitter_noise_good.txt", "jitter_ac_absent.txt"])
def test_bad_response_file_raises(case):
    with pytest.raises(NoiseError):
        read_response(CASES / case)


def test_flicker_slope_known_powers():
    assert flicker_slope(1e-20, 1e-22, 1e4, 1e6) == pytest.approx(1.0)
    assert flicker_slope(1e-20, 10 ** -21.7, 1e4, 1e6) == pytest.approx(0.85)

    # through a capacitor the density rises
    assert flicker_slope(1e-22, 1e-20, 1e4, 1e6) == pytest.approx(-1.0)


@pytest.mark.parametrize("low, high", [(0.0, 1e-22), (1e-20, -1e-22), (math.nan, 1e-22)])
def test_flicker_slope_needs_positive_densities(low, high):
    with pytest.raises(NoiseError):
        flicker_slope(low, high)


# -----------------------------------------------------------------------------
# channel noise that the kit gives negative
# -----------------------------------------------------------------------------

def channel_parts(channel):
    """Parts of a switch as ngspice writes them, root densities at two points."""
    return {"id": np.array(channel), "1overf": np.array([2e-12, 2e-13]), "rd": np.array([1e-12, 1e-12])}


@pytest.mark.parametrize("channel", [[np.nan, np.nan], [-3e-12, 1e-12]])
def test_faulty_channel_part_is_replaced_by_the_bound(channel):
    bound = np.array([2e-26, 4e-26])

    white = noise.bounded_white(channel_parts(channel), bound)

    # the flicker part stays out of the white power, the drain resistor stays in
    np.testing.assert_allclose(white, bound + 1e-24, rtol=1e-12)


@pytest.mark.parametrize("parts", [
    {"id": np.array([1e-12, 1e-12]), "1overf": np.array([np.nan, 1e-13])},
    {"id": np.array([np.nan, 1e-12]), "rd": np.array([-1e-12, 1e-12])},
    {"id": np.array([1e-12, 1e-12]), "thermal": np.array([np.nan, np.nan])},
])
def test_other_faulty_parts_have_no_bound(parts):
    with pytest.raises(NoiseError, match="read negative or NaN"):
        noise.bounded_white(parts, np.zeros(2))


@pytest.mark.parametrize("bound", [[np.nan, 1e-26], [-1e-26, 1e-26], [1e-26]])
def test_bad_bound_raises(bound):
    with pytest.raises(NoiseError, match="bound"):
        noise.bounded_white(channel_parts([np.nan, np.nan]), np.array(bound))


@pytest.mark.parametrize("vds, vdsat, expected", [
    (0.004, 0.21, True),
    (-0.016, -0.61, True),
    (0.03, 0.21, False),
    (0.21, 0.004, False),
    (np.nan, 0.21, False),
    (0.0, 0.0, False),
])
def test_fully_on(vds, vdsat, expected):
    assert noise.fully_on(vds, vdsat) is expected


@pytest.mark.parametrize("path, nets", [
    ("xring.xmsn.msky130_fd_pr__nfet_01v8", ("xring.rail_n", "0")),
    ("xring.xmsp.msky130_fd_pr__pfet_01v8", ("xring.rail_p", "vdd")),
    ("xring.xs1.xmn.msky130_fd_pr__nfet_01v8", ("p1", "xring.xs1.bot")),
    ("xring.xs1.xmp.msky130_fd_pr__pfet_01v8", ("p1", "xring.rail_p")),
    ("m1", ("a", "c")),
])
def test_device_terminals_follow_the_hierarchy(path, nets):
    library = (CASES / "jitter_netlist.sp").read_text()

    assert noise.device_terminals(path, TOP, library) == nets


@pytest.mark.parametrize("path", ["xring.xmissing.m", "xring", "xring.xs1", "xnone.xmsn.m"])
def test_device_terminals_of_a_missing_device_raise(path):
    with pytest.raises(NoiseError):
        noise.device_terminals(path, TOP, (CASES / "jitter_netlist.sp").read_text())


def fake_bound_run(monkeypatch, tmp_path, vds=0.004, transfer=3e-4):
    """A noise table with a NaN channel part, and a stand-in for the bound run."""
    table = read_noise(CASES / "jitter_noise_nan.txt")
    (tmp_path / "cells.spice").write_text((CASES / "jitter_netlist.sp").read_text().replace("XS1 ", "XS1A"))
    decks = []

    def run(name, body, includes=()):
        decks.append(body)
        for point, gds in enumerate((0.5, 0.6)):
            (tmp_path / f"{name}_{point}_op.txt").write_text(
                f" vdd gds_0 vds_0 vdsat_0\n 1.8 {gds} {vds * (1 + point)} 0.2\n")
            (tmp_path / f"{name}_{point}_0.txt").write_text(
                " frequency v(sense) v(sense)\n"
                f" 1e4 {transfer} 0\n 1e6 0 {transfer}\n")
    monkeypatch.setattr(noise.spice, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return table, decks


def test_repair_puts_the_bound_in_place(monkeypatch, tmp_path):
    table, decks = fake_bound_run(monkeypatch, tmp_path)
    top = "Xring  vdd 0 en enb p0 p1  ring\n"

    notes = noise.repair_channels("bound", top, [((), table)], ["xring"], "ac dec 1 1e4 1e6", "v(sense)")

    bound = 4 * noise.BOLTZMANN * 300.15 * 0.5 * 9e-8
    np.testing.assert_allclose(table.white[MOS], [bound, bound], rtol=1e-9)
    assert table.faulty == {}
    assert table.blocks("xring") == [MOS]
    assert "Ibound0 p1 xring.xs1a.bot dc 0 ac 0" in decks[0]
    assert "@m." + MOS + "[gds]" in decks[0]
    assert notes == {MOS: noise.Replacement((0.5, 0.5), 0.004)}


def test_repair_over_two_operating_points(monkeypatch, tmp_path):
    first, decks = fake_bound_run(monkeypatch, tmp_path)
    second = read_noise(CASES / "jitter_noise_nan.txt")
    setups = (["alter vp0 dc=0.1"], ["alter vp0 dc=1.7"])

    replaced = noise.repair_channels("bound", "Xring  vdd 0 en enb p0 p1  ring\n",
                                     list(zip(setups, (first, second))), ["xring"], "ac dec 1 1e4 1e6", "v(sense)")

    bound = 4 * noise.BOLTZMANN * 300.15 * 9e-8
    np.testing.assert_allclose(first.white[MOS], [0.5 * bound] * 2, rtol=1e-9)
    np.testing.assert_allclose(second.white[MOS], [0.6 * bound] * 2, rtol=1e-9)
    assert replaced == {MOS: noise.Replacement((0.5, 0.6), 0.008)}
    assert decks[0].index("alter vp0 dc=0.1") < decks[0].index("alter vp0 dc=1.7")


def test_repair_refuses_a_device_that_is_not_fully_on(monkeypatch, tmp_path):
    table, _ = fake_bound_run(monkeypatch, tmp_path, vds=0.15)

    with pytest.raises(NoiseError, match="not the fully-on case"):
        noise.repair_channels("bound", "Xring  vdd 0 en enb p0 p1  ring\n", [((), table)], ["xring"],
                              "ac dec 1 1e4 1e6", "v(sense)")


def test_repair_refuses_a_transfer_off_the_noise_points(monkeypatch, tmp_path):
    table, _ = fake_bound_run(monkeypatch, tmp_path)
    table.frequency = np.array([1e4, 2e6])

    with pytest.raises(NoiseError, match="frequencies"):
        noise.repair_channels("bound", "Xring  vdd 0 en enb p0 p1  ring\n", [((), table)], ["xring"],
                              "ac dec 1 1e4 1e6", "v(sense)")


def test_repair_leaves_devices_outside_the_counted_blocks(monkeypatch, tmp_path):
    table, decks = fake_bound_run(monkeypatch, tmp_path)

    assert noise.repair_channels("bound", "", [((), table)], ["xbias"], "ac dec 1 1e4 1e6", "v(sense)") == {}
    assert decks == [] and MOS in table.faulty


def test_owners_reads_parts_by_prefix():
    from model.noise import owners, part_name
    names = ["onoise_m.x1.m1", "onoise_m.x1.m1_id", "onoise_m.x1.m1_1overf", "onoise_m.x1.m10",
             "onoise_m.x1.m10_id", "onoise_r.x2.r1"]
    parts = owners(names)
    assert sorted(parts) == ["onoise_m.x1.m1", "onoise_m.x1.m10"]
    assert parts["onoise_m.x1.m1"] == ["onoise_m.x1.m1_id", "onoise_m.x1.m1_1overf"]
    assert parts["onoise_m.x1.m10"] == ["onoise_m.x1.m10_id"]
    # the same answer as asking part_name of every pair
    for owner in names:
        assert parts.get(owner, []) == [name for name in names if part_name(owner, name)]
