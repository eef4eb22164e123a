# test_trim.py -----------------------------------------------------------
# Tests of the trim weights and the trimmed context reader
# ------------------------------------------------------------------------

import pytest

from nyala_sar import context_trim, trim
from nyala_sar.blocks import BlockError

UNIT = 0.3e-3
ALPHA = 0.004


def circuit(count):
    """Trip of a magnitude that compresses as count / (1 + alpha count)."""
    return count * UNIT / (1.0 + ALPHA * count)


def trips_of(circuit_trip, zero=0.0):
    trips = {}
    for code in trim.CODES:
        count = code & 0x7F
        trips[code] = circuit_trip(count) if code & 0x80 else -zero - circuit_trip(count)
    return trips


# ------------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------------

def test_linear_weights_give_back_every_code():
    weights = trim.mode_weights(trips_of(circuit))
    for code in range(256):
        count = code & 0x7F
        expected = circuit(count) if code & 0x80 else -circuit(count)
        assert trim.shift(weights, code) == pytest.approx(expected, abs=1e-9)


def test_steps_keep_their_sign_at_the_carries():
    weights = trim.mode_weights(trips_of(circuit))
    levels = [trim.shift(weights, code) for code in trim.ordered_codes()]
    steps = [high - low for low, high in zip(levels, levels[1:])]
    assert min(steps) > 0
    assert len(levels) == 255


def test_weak_top_bit_shows_a_step_of_the_wrong_sign():
    def weak(count):
        return circuit(count) - (0.2 * circuit(64) if count >= 64 else 0.0)
    weights = trim.mode_weights(trips_of(weak))
    step = trim.shift(weights, 0xC0) - trim.shift(weights, 0xBF)
    assert step < 0


def test_zero_of_the_sign():
    weights = trim.mode_weights(trips_of(circuit, zero=20e-6))
    assert weights["zero"] == pytest.approx(20e-6)
    assert trim.shift(weights, 0x00) == pytest.approx(-20e-6)


def test_range_beyond_the_summed_bits_raises():
    trips = trips_of(circuit)
    trips[0xFF] = 2 * sum(circuit(1 << bit) for bit in range(7))
    with pytest.raises(trim.TrimError, match="do not compress"):
        trim.mode_weights(trips)


def test_bit_without_weight_raises():
    trips = trips_of(circuit)
    trips[0x84] = trips[0x80]
    with pytest.raises(trim.TrimError):
        trim.mode_weights(trips)


# ------------------------------------------------------------------------
# Bisection windows
# ------------------------------------------------------------------------

def test_window_holds_the_compressed_trip():
    for code in trim.CODES:
        center, window = trim._expected(code, 0.0, UNIT)
        count = code & 0x7F
        actual = circuit(count) if code & 0x80 else -circuit(count)
        assert abs(actual - center) < window


def test_halvings_reach_the_resolution():
    for window in (0.4e-3, 8e-3, trim.FULL_WINDOW):
        assert 2 * window / 2 ** trim._halvings(window) <= trim.RESOLUTION


# ------------------------------------------------------------------------
# Trimmed context log
# ------------------------------------------------------------------------

def test_context_shifts_read():
    text = "trip_reference_mv = 0.0123\nresidue_lsb = 0.0214\nextreme_lsb = 1.5e-02\n"
    assert context_trim.read_shifts(text) == {"residue_lsb": 0.0214, "extreme_lsb": 0.015}


@pytest.mark.parametrize("text", [
    "",
    "residue_lsb = 0.02\n",
    "residue_lsb = 0.02\nextreme_lsb = nan\n",
    "residue_lsb = 0.02\nextreme_lsb = 0.01\nextreme_lsb = 0.01\n",
    "residue_lsb = 0.02 LSB\nextreme_lsb = 0.01\n",
])
def test_garbled_context_log_raises(text):
    with pytest.raises(BlockError):
        context_trim.read_shifts(text)


def test_planted_deck_puts_the_source_before_inp():
    text = "* deck\nxcomparator top_p top_n eval evalb\n+ more\n.end\n"
    deck = context_trim.planted_deck(text)
    assert "vplanted    inp_planted top_p {planted_offset}\nxcomparator inp_planted top_n eval evalb" in deck
    assert ".param planted_offset = 0" in deck


def test_planted_deck_needs_one_comparator():
    with pytest.raises(BlockError):
        context_trim.planted_deck("* deck\n.end\n")
