# trim.py ----------------------------------------------------------------
# Comparator trim weights from trip-point bisections
# ------------------------------------------------------------------------
"""Trim weights of the comparator at the run's corner.

The comparator's trip point is found by bisection (comparator_offset.sp,
to about 3 uV) at the trim codes below, in each mode at this corner. Each
magnitude bit is run alone with either sign, and the two extremes give
the compression of the summed weights:

    trip(sign 1, m) = trip(8'h80) + x / (1 + beta x),  x = sum of raise_k
    trip(sign 0, m) = trip(8'h80) - zero - y / (1 + beta' y)

The weights are linear ones: each is chosen so that the bit alone gives
its own measured trip, and beta so that all bits give the extreme's.

The rows judge the trip of the codes in the order -127 .. -1, 0 .. +127
(8'h7F .. 8'h01, 8'h80 .. 8'hFF) as those weights give it.
"""

import concurrent.futures
import math
import os

from nyala_sar import blocks
from nyala_sar.spice_run import SpiceError, run_deck

BITS       = 7
SIGN       = 0x80
WORKERS    = 4

# Bisection: the window is narrowed about the expected trip and halved to
# RESOLUTION or finer. A window that misses the trip is run again at the
# deck's full +/-102.4 mV.
RESOLUTION   = 3.2e-6
FULL_WINDOW  = 0.1024
FIRST_WINDOW = 3.2e-3
SPREAD       = 0.35
MARGIN       = 0.4e-3

# Zero and bit 0 with either sign first, which give the unit; then every
# other bit alone with either sign, and both extremes
FIRST = [SIGN, 0x00, SIGN | 1, 0x01]
CODES = FIRST + [SIGN | 1 << bit for bit in range(1, BITS)] + [1 << bit for bit in range(1, BITS)] + [0xFF, 0x7F]


class TrimError(ValueError):
    pass


# ------------------------------------------------------------------------
# Trip points and weights
# ------------------------------------------------------------------------

def _halvings(window):
    return max(1, math.ceil(math.log2(2 * window / RESOLUTION)))


def trip(folder, mode, code, center=0.0, window=FULL_WINDOW):
    """Trip point in V of the comparator alone at one trim code and mode,
    bisected in center +/- window."""
    params = dict(blocks.OFFSET_MODES[mode], trim_code=code, halvings=_halvings(window),
                  center=f"{center:.9g}", window=f"{window:.9g}")
    path = os.path.join(folder, f"trim_{mode}_{code:02x}")
    try:
        text = run_deck(blocks.BENCHES / "comparator_offset.sp", path, params)
    except SpiceError as error:
        if "does not bracket" not in str(error) or window >= FULL_WINDOW:
            raise
        return trip(folder, mode, code)
    return blocks.read_offset(text)


def _expected(code, zero, unit):
    """Trip expected from the unit count of the magnitude, and its window."""
    count = code & (SIGN - 1)
    shift = count * unit if code & SIGN else -count * unit
    return zero + shift, SPREAD * count * unit + MARGIN


def measure(folder, mode):
    """{code: trip point in V} of one mode over CODES."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        first = pool.map(lambda code: trip(folder, mode, code, window=FIRST_WINDOW), FIRST)
        trips = dict(zip(FIRST, first))
        zero = trips[SIGN]
        unit = (trips[SIGN | 1] - trips[0x00 | 1]) / 2
        if unit <= 0:
            raise TrimError(f"{mode}: bit 0 moves the trip by {unit * 1e3:.4f} mV, expected a rise")
        rest = [code for code in CODES if code not in trips]
        later = pool.map(lambda code: trip(folder, mode, code, *_expected(code, zero, unit)), rest)
        trips.update(zip(rest, later))
    return trips


def _linear(weights, full):
    """Linear bit weights and beta such that x / (1 + beta x) gives back
    each bit's lone weight and, summed over all bits, the full range."""
    def summed(beta):
        linear = [w / (1.0 - beta * w) for w in weights]
        total = sum(linear)
        return linear, total / (1.0 + beta * total)

    if min(weights) <= 0 or full <= 0:
        raise TrimError(f"bit weights {', '.join(f'{w * 1e3:.4f}' for w in weights)} mV "
                        f"and full range {full * 1e3:.4f} mV")
    # The summed trip falls as beta grows, from the plain sum at zero.
    low, high = 0.0, 1.0 / max(weights)
    if summed(low)[1] < full:
        raise TrimError(f"full range {full * 1e3:.4f} mV exceeds the summed bit weights "
                        f"{sum(weights) * 1e3:.4f} mV; the bits do not compress")
    for _ in range(100):
        middle = (low + high) / 2
        if summed(middle)[1] > full:
            low = middle
        else:
            high = middle
    return summed(low)[0], low


def mode_weights(trips):
    """Trim weights of one mode in model.write_params' form."""
    zero = trips[SIGN]
    raise_, beta_raise = _linear([trips[SIGN | 1 << bit] - zero for bit in range(BITS)],
                                 trips[0xFF] - zero)
    lower, beta_lower = _linear([trips[0x00] - trips[1 << bit] for bit in range(BITS)],
                                trips[0x00] - trips[0x7F])
    return {
        "raise":          raise_,
        "lower":          lower,
        "zero":           zero - trips[0x00],
        "compress_raise": beta_raise,
        "compress_lower": beta_lower,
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
    """Codes from the lowest trip point to the highest.

    8'h00 is left out: it selects no unit, as 8'h80 does, so the two give
    one trip and differ only by the bisection's resolution.
    """
    return list(range(SIGN - 1, 0, -1)) + list(range(SIGN, 2 * SIGN))


# ------------------------------------------------------------------------
# Trim figures
# ------------------------------------------------------------------------

def report(mode, trips, mode_weight):
    """Print one mode's trips, weights and the trim rows' figures."""
    levels = [shift(mode_weight, code) for code in ordered_codes()]
    steps = [high - low for low, high in zip(levels, levels[1:])]

    for code in CODES:
        print(f"trim: {mode} code {code:02x} trip {trips[code] * 1e3:+.4f} mV")
    for kind in ("raise", "lower"):
        print(f"trim: {mode} {kind} weights (mV) " + " ".join(f"{w * 1e3:.4f}" for w in mode_weight[kind]))
    print(f"{mode}_range_raise_mv = {(trips[0xFF] - trips[SIGN]) * 1e3:.4f}")
    print(f"{mode}_range_lower_mv = {(trips[SIGN] - trips[0x7F]) * 1e3:.4f}")
    print(f"{mode}_step_max_mv = {max(steps) * 1e3:.4f}")
    print(f"{mode}_step_min_mv = {min(steps) * 1e3:.4f}")
    print(f"{mode}_unit_mv = {mode_weight['raise'][0] * 1e3:.4f}")
    print(f"{mode}_zero_mv = {mode_weight['zero'] * 1e3:.4f}")
