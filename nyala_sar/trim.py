# trim.py ----------------------------------------------------------------
# Comparator trim weights from trip-point bisections
# ------------------------------------------------------------------------
"""Command bench comparator_trim.

The comparator's trip point is found by bisection (comparator_offset.sp,
16 halvings) at the trim codes below, in each mode at this corner. Each
magnitude bit is run alone with either sign, and the two extremes give
the compression of the summed weights:

    trip(sign 1, m) = trip(8'h80) + x / (1 + beta x),  x = sum of raise_k
    trip(sign 0, m) = trip(8'h80) - zero - y / (1 + beta' y)

The rows judge the trip of all 256 codes in the order -127 .. -0, +0 ..
+127 (8'h7F .. 8'h00, 8'h80 .. 8'hFF) as those weights give it.
"""

import concurrent.futures
import os

from nyala_sar import blocks
from nyala_sar.spice_run import run_deck

BITS       = 7
SIGN       = 0x80
HALVINGS   = 16
WORKERS    = 4

# Zero, each bit alone with either sign, and both extremes
CODES = ([SIGN, 0x00] + [SIGN | 1 << bit for bit in range(BITS)]
         + [1 << bit for bit in range(BITS)] + [0xFF, 0x7F])


class TrimError(ValueError):
    pass


# ------------------------------------------------------------------------
# Trip points and weights
# ------------------------------------------------------------------------

def _trip(folder, mode, code):
    params = dict(blocks.OFFSET_MODES[mode], trim_code=code, halvings=HALVINGS)
    text = run_deck(blocks.BENCHES / "comparator_offset.sp",
                    os.path.join(folder, f"trim_{mode}_{code:02x}"), params)
    return blocks.read_offset(text)


def measure(folder, mode):
    """{code: trip point in V} of one mode over CODES."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        trips = pool.map(lambda code: _trip(folder, mode, code), CODES)
        return dict(zip(CODES, trips))


def _compression(weights, full):
    """beta of x / (1 + beta x) that maps the summed weights onto full."""
    total = sum(weights)
    if total <= 0 or full <= 0:
        raise TrimError(f"summed weights {total * 1e3:.4f} mV and full range {full * 1e3:.4f} mV")
    return 1.0 / full - 1.0 / total


def mode_weights(trips):
    """Trim weights of one mode in model.write_params' form."""
    zero = trips[SIGN]
    raise_ = [trips[SIGN | 1 << bit] - zero for bit in range(BITS)]
    lower = [trips[0x00] - trips[1 << bit] for bit in range(BITS)]
    return {
        "raise":          raise_,
        "lower":          lower,
        "zero":           zero - trips[0x00],
        "compress_raise": _compression(raise_, trips[0xFF] - zero),
        "compress_lower": _compression(lower, trips[0x00] - trips[0x7F]),
    }


def shift(weight_set, code):
    """Trip shift in V of a code, as the model computes it."""
    sign, magnitude = code & SIGN, code & (SIGN - 1)
    kind = "raise" if sign else "lower"
    total = sum(w for bit, w in enumerate(weight_set[kind]) if magnitude >> bit & 1)
    beta = weight_set["compress_" + kind]
    squeezed = total / (1.0 + beta * total)
    return squeezed if sign else -weight_set["zero"] - squeezed


def ordered_codes():
    """Codes from the lowest trip point to the highest."""
    return list(range(SIGN - 1, -1, -1)) + list(range(SIGN, 2 * SIGN))


def weights(folder):
    """{mode: weights} at this corner, as the model takes them."""
    return {mode: mode_weights(measure(folder, mode)) for mode in ("fast", "low_noise")}


# ------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for mode in ("fast", "low_noise"):
        trips = measure(folder, mode)
        mode_weight = mode_weights(trips)
        levels = [shift(mode_weight, code) for code in ordered_codes()]
        steps = [high - low for low, high in zip(levels, levels[1:])]

        print(f"{mode}: trip at 8'h80 {trips[SIGN] * 1e3:+.4f} mV")
        for code in CODES:
            print(f"{mode}: trim {code:02x} trip {trips[code] * 1e3:+.4f} mV")
        print(f"{mode}: raise weights (mV) " + " ".join(f"{w * 1e3:.4f}" for w in mode_weight["raise"]))
        print(f"{mode}: lower weights (mV) " + " ".join(f"{w * 1e3:.4f}" for w in mode_weight["lower"]))
        print(f"{mode}_range_raise_mv = {(trips[0xFF] - trips[SIGN]) * 1e3:.4f}")
        print(f"{mode}_range_lower_mv = {(trips[SIGN] - trips[0x7F]) * 1e3:.4f}")
        print(f"{mode}_step_max_mv = {max(steps) * 1e3:.4f}")
        print(f"{mode}_step_min_mv = {min(steps) * 1e3:.4f}")
        print(f"{mode}_unit_mv = {mode_weight['raise'][0] * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        raise SystemExit(f"comparator_trim: {error}")
