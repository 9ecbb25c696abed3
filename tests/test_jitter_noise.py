# -----------------------------------------------------------------------------
# test_jitter_noise.py    reading ngspice noise plots for the jitter estimate
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model.noise import NoiseError, flicker_slope, read_noise, read_response

CASES = Path(__file__).parent / "cases"
MOS   = "xring.xs1a.xmn.msky130_fd_pr__nfet_01v8"
RES   = "xbias.xrb1.x0.rbody"


def test_devices_split_into_white_and_flicker_power():
    table = read_noise(CASES / "jitter_noise_good.txt")

    np.testing.assert_allclose(table.frequency, [1e4, 1e6])
    np.testing.assert_allclose(table.white[MOS], [9e-24, 9e-24], rtol=1e-6)
    np.testing.assert_allclose(table.flicker[MOS], [16e-24, 0.16e-24], rtol=1e-6)
    np.testing.assert_allclose(table.white[RES], [4e-24, 4e-24], rtol=1e-6)
    np.testing.assert_allclose(table.flicker[RES], [0, 0])
    np.testing.assert_allclose(table.total, [29e-24, 13.16e-24], rtol=1e-6)
    assert table.faulty == set()


def test_devices_group_by_top_instance():
    table = read_noise(CASES / "jitter_noise_good.txt")

    assert table.blocks("xring") == [MOS]
    assert table.blocks("XBIAS") == [RES]
    assert table.blocks("xv2i") == []
    np.testing.assert_allclose(table.block_power("xring"), [25e-24, 9.16e-24], rtol=1e-6)
    np.testing.assert_allclose(table.block_power("xv2i"), [0, 0])


@pytest.mark.parametrize("case", ["jitter_noise_negative.txt", "jitter_noise_nan.txt"])
def test_faulty_part_fails_only_the_block_that_counts_it(case):
    table = read_noise(CASES / case)

    assert table.faulty == {MOS}
    assert table.blocks("xbias") == [RES]
    with pytest.raises(NoiseError, match="negative or NaN"):
        table.blocks("xring")
    with pytest.raises(NoiseError):
        table.block_power("xring")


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
