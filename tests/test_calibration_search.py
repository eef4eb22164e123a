# test_calibration_search.py ---------------------------------------------
# Tests of the calibration search log reader
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyala_sar import calibration_search
from nyala_sar.blocks import BlockError
from nyala_sar.calibration_search import read_figures, trim_code

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["fast_code", "low_noise_code", "cal_busy_rise_ns", "cal_busy_fall_ns"]
GOOD  = "fast_code = 12\nlow_noise_code = 19\ncal_busy_rise_ns = 640.908\ncal_busy_fall_ns = 20328.4\n"


def test_figures_from_log():
    text = (CASES / "calibration_search.txt").read_text()
    figures = read_figures(text, NAMES + ["lownoise_reg_rise_ns", "plate_difference_uv"])
    assert figures["fast_code"] == 12
    assert figures["low_noise_code"] == 19
    assert figures["cal_busy_rise_ns"] == pytest.approx(640.908)
    assert figures["cal_busy_fall_ns"] == pytest.approx(20328.4)
    assert figures["lownoise_reg_rise_ns"] == pytest.approx(4578.38)


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("fast_code = 12\n", ""),
    GOOD.replace("= 12", "= "),
    GOOD.replace("= 12", "= twelve"),
    GOOD.replace("= 12", "= 12 codes"),
    GOOD.replace("= 640.908", "= nan"),
    GOOD + "low_noise_code = 19\n",
    "error: the calibration did not run as the logic's cycle counts give\n",
])
def test_garbled_log_raises(text):
    with pytest.raises(BlockError):
        read_figures(text, NAMES)


@pytest.mark.parametrize("value", [-1.0, 12.5, 256.0])
def test_code_out_of_range_raises(value):
    with pytest.raises(BlockError):
        trim_code(value, "fast_code")


def test_unknown_corner_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="no planted offset"):
        calibration_search.main()
