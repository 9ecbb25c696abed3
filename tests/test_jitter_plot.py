# -----------------------------------------------------------------------------
# test_jitter_plot.py    reading the spectra behind the phase noise plot
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from script_loader import load_script

CASES = Path(__file__).parent / "cases"

plot_phase_noise = load_script("plot_phase_noise")


def test_good_spectra_read_by_source():
    content, frequency, output, figures, run, corner = plot_phase_noise.load(CASES / "jitter_spectra_good.json")

    assert frequency == [1e4, 1e6, 2.5e7]
    assert sorted(output) == sorted(plot_phase_noise.LABELS)
    assert output["ring"][1] == -110.0
    assert figures["jitter_ps"] == 5.0
    assert (run, corner) == ("model bench at tt", "tt")


@pytest.mark.parametrize("case", [
    "jitter_spectra_absent.json",
    "jitter_spectra_garbled.json",
    "jitter_spectra_short.json",
    "jitter_spectra_missing.json",
])
def test_bad_spectra_raise(case):
    with pytest.raises(ValueError):
        plot_phase_noise.load(CASES / case)
