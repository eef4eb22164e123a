# calibration_search.py --------------------------------------------------
# Residual of a transistor calibration in both modes
# ------------------------------------------------------------------------
"""Command bench calibration_search.

sar_ctrl in d_cosim calibrates the comparator after a full-scale
conversion, with an offset planted in series with inp. The trip point of
the comparator alone is then found by bisection at each stored code, in
that code's mode, and the residual is its distance from the planted
offset in LSB.
"""

import os
from pathlib import Path

from nyala_sar import blocks, model, trim
from nyala_sar.blocks import read_figures
from nyala_sar.spice_run import run_deck

# Planted offsets per corner (V), one of each sign
PLANTED_OFFSET = {
    "typical": -4.5e-3,
    "slow":    +8.0e-3,
}

MODES = {
    "fast":      "fast_code",
    "low_noise": "low_noise_code",
}
TIMES = ("cal_busy_rise_ns", "cal_busy_fall_ns", "lownoise_reg_rise_ns", "plate_difference_uv")


# ------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------

def trim_code(value, name):
    if value != int(value) or not 0 <= value <= 255:
        raise blocks.BlockError(f"{name} is not a code from 0 to 255: {value}")
    return int(value)


# ------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in PLANTED_OFFSET:
        raise ValueError(f"no planted offset for corner {corner!r}; "
                         f"known corners: {', '.join(PLANTED_OFFSET)}")
    planted = PLANTED_OFFSET[corner]

    text = run_deck(blocks.BENCHES / "calibration_search.sp", Path(folder) / "calibration_search",
                    {"planted_offset": repr(planted)})
    figures = read_figures(text, list(MODES.values()) + list(TIMES), "the calibration log")
    codes = {mode: trim_code(figures[name], name) for mode, name in MODES.items()}

    print(f"planted_offset_mv = {planted * 1e3:.3f}")
    for name in TIMES:
        print(f"{name} = {figures[name]:g}")

    for mode, code in codes.items():
        trip = trim.trip(folder, mode, code)
        residual = abs(trip - planted) / model.LSB_V
        print(f"calibration_search: {mode} mode stored 8'h{code:02x}, trip {trip * 1e3:+.3f} mV "
              f"against {planted * 1e3:+.3f} mV planted")
        print(f"{mode}_code = {code}")
        print(f"{mode}_trip_mv = {trip * 1e3:.4f}")
        print(f"{mode}_residual_lsb = {residual:.4f}")


if __name__ == "__main__":
    model.run_command(main, "calibration_search")
