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


# -----------------------------------------------------------------------------
# several bands in one deck
# -----------------------------------------------------------------------------

def ac_file(path, value):
    path.write_text(f" frequency i(vp0) i(vp0)\n 1e4 {value.real:.6e} {value.imag:.6e}\n")


def fake_deck(monkeypatch, tmp_path, write):
    """A stand-in for the simulator that records each deck and lets WRITE put its files."""
    decks = []

    def run(name, body, includes=()):
        decks.append(body)
        write(body)
    monkeypatch.setattr(noise.spice, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return decks


def gate_files(tmp_path, gains, table="jitter_noise_good.txt"):
    def write(body):
        for band, gain in gains.items():
            if table is not None:
                (tmp_path / f"jitter_gates_b{band}_noise.txt").write_text((CASES / table).read_text())
            ac_file(tmp_path / f"jitter_gates_b{band}_gain.txt", complex(gain, 0))
    return write


def test_gate_lines_of_two_bands_in_one_deck(monkeypatch, tmp_path):
    decks = fake_deck(monkeypatch, tmp_path, gate_files(tmp_path, {4: 0.5, 6: 0.25}))

    gates = noise.gate_noise([(6, 0.75, 1.5, -1.0), (4, 1.14, 2.0, -0.5)], 1.8)

    assert [gate.gain for gate in gates] == [0.25, 0.5]
    np.testing.assert_allclose(gates[1].noise.white[MOS], [9e-24, 9e-24], rtol=1e-6)
    deck = decks[0]
    assert len(decks) == 1 and deck.count("noise v(y) vctrl") == 2
    second = deck[deck.index("destroy all"):]
    for line in ("alter vb0 dc=0", "alter vb1 dc=0", "alter vb2 dc=1.8", "alter vctrl dc=1.14",
                 "alter eyn gain=2.000000e+00", "alter ey gain=-5.000000e-01"):
        assert line in second
    assert second.index("alter eyn") < second.index("noise v(y)")
    assert "Eyn   yn  0   vbn 0  1.500000e+00" in deck


@pytest.mark.parametrize("table", [None, "jitter_noise_garbled.txt", "wrdata_empty.txt"])
def test_gate_lines_with_a_missing_or_garbled_table_fail(monkeypatch, tmp_path, table):
    fake_deck(monkeypatch, tmp_path, gate_files(tmp_path, {4: 0.5, 6: 0.25}, table))

    with pytest.raises(NoiseError):
        noise.gate_noise([(6, 0.75, 1.5, -1.0), (4, 1.14, 2.0, -0.5)], 1.8)


def test_pump_points_read_their_own_tables(monkeypatch, tmp_path):
    def write(body):
        (tmp_path / "jitter_pump_0_noise.txt").write_text((CASES / "jitter_noise_good.txt").read_text())
        # the second point is the first with every density doubled in root
        lines = (CASES / "jitter_noise_good.txt").read_text().splitlines()
        doubled = [lines[0]] + [" ".join(f"{float(v) * (1 if i < 2 else 2):.8e}" for i, v in enumerate(line.split()))
                                for line in lines[1:]]
        (tmp_path / "jitter_pump_1_noise.txt").write_text("\n".join(doubled) + "\n")
    decks = fake_deck(monkeypatch, tmp_path, write)

    tables = noise.pump_noise([(3, 0.96), (4, 1.14)], 1.8)

    np.testing.assert_allclose(tables[1].white[MOS], 4 * tables[0].white[MOS], rtol=1e-6)
    second = decks[0][decks[0].index("destroy all"):]
    for line in ("alter vc0_src dc=0", "alter vc1_src dc=0", "alter vc2_src dc=1.8", "alter vhold dc=1.140000"):
        assert line in second
    assert "Vc0_src c0_src 0 {vdd}" in decks[0] and "Vhold  vctrl 0 dc 0.960000 ac 1" in decks[0]


def test_pump_point_with_a_missing_table_fails(monkeypatch, tmp_path):
    def write(body):
        (tmp_path / "jitter_pump_0_noise.txt").write_text((CASES / "jitter_noise_good.txt").read_text())
    fake_deck(monkeypatch, tmp_path, write)

    with pytest.raises(NoiseError, match="jitter_pump_1_noise.txt: no noise file"):
        noise.pump_noise([(3, 0.96), (4, 1.14)], 1.8)


def frozen_files(tmp_path, bands, phases, capacitance, skip=None):
    def write(body):
        for band in bands:
            for index in range(phases):
                stem = tmp_path / f"jitter_frozen_b{band}_{index}"
                if (band, index) == skip:
                    continue
                for kind in ("white", "flicker"):
                    (tmp_path / f"{stem.name}_{kind}.txt").write_text((CASES / "jitter_noise_good.txt").read_text())
                ac_file(tmp_path / f"{stem.name}_vbn.txt", complex(-1e-4 * band, 0))
                ac_file(tmp_path / f"{stem.name}_vbp.txt", complex(2e-5, 0))
                # the current into p0 under 1 V at 100 MHz leads by 90 degrees
                ac_file(tmp_path / f"{stem.name}_cap.txt",
                        complex(0, -2 * math.pi * noise.CAP_FREQUENCY * capacitance[band]))
    return write


def test_frozen_rings_of_two_bands_in_one_deck(monkeypatch, tmp_path):
    volts = {5: np.full((2, 8), 0.9), 6: np.full((2, 8), 0.8)}
    decks = fake_deck(monkeypatch, tmp_path, frozen_files(tmp_path, (5, 6), 2, {5: 60e-15, 6: 75e-15}))

    rings = noise.frozen_rings([noise.HeldPoint(5, volts[5], 0.6, 1.1, 8e8),
                                noise.HeldPoint(6, volts[6], 0.55, 1.15, 8.02e8)], 1.8)

    np.testing.assert_allclose(rings[0].capacitance, [60e-15] * 2, rtol=1e-6)
    np.testing.assert_allclose(rings[1].capacitance, [75e-15] * 2, rtol=1e-6)
    np.testing.assert_allclose(rings[1].gain_vbn, [-6e-4] * 2)
    assert rings[0].devices == [MOS]
    deck = decks[0]
    assert len(decks) == 1 and deck.count("noise v(sense) vvbn lin 2") == 4
    band6 = deck[deck.index("wrdata jitter_frozen_b5_1_cap.txt"):]
    for line in ("alter vb0_src dc=0", "alter vb1_src dc=1.8", "alter vb2_src dc=1.8", "alter vvbn dc=0.550000",
                 "alter vp3 dc=0.800000", "noise v(sense) vvbn lin 1 8.02e+08 8.02e+08 1"):
        assert line in band6


@pytest.mark.parametrize("skip", [(5, 1), (6, 0)])
def test_frozen_ring_with_a_missing_table_fails(monkeypatch, tmp_path, skip):
    fake_deck(monkeypatch, tmp_path, frozen_files(tmp_path, (5, 6), 2, {5: 60e-15, 6: 75e-15}, skip))

    with pytest.raises(NoiseError, match="no noise file"):
        noise.frozen_rings([noise.HeldPoint(5, np.full((2, 8), 0.9), 0.6, 1.1, 8e8),
                            noise.HeldPoint(6, np.full((2, 8), 0.8), 0.55, 1.15, 8.02e8)], 1.8)
