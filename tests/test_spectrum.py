# test_spectrum.py -------------------------------------------------------
# Tests of SNDR, SFDR and ENOB from a coherent record
# ------------------------------------------------------------------------

import math

import numpy as np
import pytest

from nyala_sar import spectrum

SAMPLES = 4096


def _sine(cycles, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + phase)


def test_coherent_bin_is_odd_and_prime_to_the_record():
    assert spectrum.coherent_bin(SAMPLES, 127) == 127
    assert spectrum.coherent_bin(SAMPLES, 128) == 129
    assert spectrum.coherent_bin(1000, 125) == 127
    with pytest.raises(ValueError):
        spectrum.coherent_bin(SAMPLES, 3000)


def test_ideal_ten_bit_quantizer():
    # -0.5 dBFS: SNDR = 6.02 N + 1.76 - 0.5 dB
    amplitude = 512 * 10 ** (-0.5 / 20)
    codes = np.floor(_sine(127, amplitude) + 512)
    figures = spectrum.analyse(codes, 127)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.4)
    assert figures["enob"] == pytest.approx(10 - 0.5 / 6.02, abs=0.07)


def test_white_noise_sets_sndr():
    # SNR = (A^2 / 2) / sigma^2: A = 1, sigma = 0.01 gives 37.0 dB
    rng = np.random.default_rng(4)
    record = _sine(127) + 0.01 * rng.standard_normal(SAMPLES)
    assert spectrum.analyse(record, 127)["sndr_db"] == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=0.3)


def test_harmonic_sets_sfdr_in_either_order():
    record = _sine(127) + 1e-3 * _sine(381)
    figures = spectrum.analyse(record, 127)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    louder = _sine(127) + 1e-3 * _sine(381) + 1e-2 * _sine(635)
    assert spectrum.analyse(louder, 127)["sfdr_db"] == pytest.approx(40.0, abs=0.01)


def test_tone_elsewhere_fails():
    with pytest.raises(ValueError):
        spectrum.analyse(_sine(131), 127)


@pytest.mark.parametrize("record", [np.r_[_sine(127)[:-1], np.nan], np.zeros(8)])
def test_bad_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.analyse(record, 127)
