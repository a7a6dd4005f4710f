"""Known-answer tests of the coherent-FFT figures (python/spectrum.py)."""
import numpy as np
import pytest

from conftest import load_case
from spectrum import SpectrumError, analyse, fold


def test_tone_64_sfdr_and_folded_harmonics(answers):
    a = answers["tone_64"]
    _, x = load_case("tone_64")
    r = analyse(x, a["cycles"])
    assert r["sfdr_db"] == pytest.approx(a["sfdr_db"], abs=0.01)
    assert r["amplitude"] == pytest.approx(a["amplitude"], rel=1e-6)
    assert r["harmonic_bins"] == a["harmonic_bins"]
    # the 2nd and 3rd harmonics of bin 31 in 64 fold to bins 2 and 29
    assert fold(2, 31, 64) == 2 and fold(3, 31, 64) == 29


def test_tone_4096_snr_with_noise(answers):
    a = answers["tone_4096_noise"]
    _, x = load_case("tone_4096_noise")
    r = analyse(x, a["cycles"])
    assert r["snr_db"] == pytest.approx(a["snr_db"], abs=0.3)
    # the noise in the HD3 bin lies about 27 dB under HD3 and moves it by up to +/-0.5 dB
    # (amplitude ratio 0.045, either phase); the exact SFDR is tested on the noiseless tone_64
    assert r["sfdr_db"] == pytest.approx(a["sfdr_db"], abs=0.6)
    assert r["sinad_db"] < r["snr_db"]


def test_short_record_is_an_error():
    _, x = load_case("tone_short")
    with pytest.raises(SpectrumError, match="too short"):
        analyse(x, 3)


def test_incoherent_record_is_an_error():
    x = np.sin(2 * np.pi * 32 * np.arange(64) / 64 * 0.5)
    with pytest.raises(SpectrumError, match="coprime"):
        analyse(x, 16)


def test_non_finite_record_is_an_error():
    x = np.sin(2 * np.pi * 31 * np.arange(64) / 64)
    x[5] = np.nan
    with pytest.raises(SpectrumError, match="non-finite"):
        analyse(x, 31)
