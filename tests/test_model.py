# test_model.py ----------------------------------------------------------
# Tests of the model's parameters, runs and linearity
# ------------------------------------------------------------------------

import os

import numpy as np
import pytest

from nyala_sar import model

CASES = os.path.join(os.path.dirname(__file__), "cases")
ARRAY = os.path.join(model.ROOT, "spice", "sar_cdac.spice")
REFERENCES = (1.0, 0.2, 0.6)


# ------------------------------------------------------------------------
# Array netlist and kit
# ------------------------------------------------------------------------

def test_array_has_binary_groups_and_a_dummy():
    array = model.read_array(ARRAY)
    assert {group: len(units) for group, units in array.units.items()} == {
        **{k: 2 ** k for k in range(9)}, -1: 1}
    assert array.group_wiring == {} and array.top_wiring == {}


def test_small_array_sizes_and_continuations():
    array = model.read_array(os.path.join(CASES, "model_array_small.spice"))
    assert array.units == {1: [(2.0, 2.0), (3.0, 2.0)], 0: [(2.0, 2.0)], -1: [(2.0, 2.0)]}


def test_extracted_array_units_and_wiring():
    # Shorted dummies on vss and vdd are left out; top-b1 is 2 fF + 0.5 fF
    array = model.read_array(os.path.join(CASES, "model_array_extracted.spice"))
    assert array.units == {1: [(2.0, 2.0), (3.0, 2.0)], 0: [(2.0, 2.0)], -1: [(2.0, 2.0)]}
    assert array.group_wiring.keys() == {0, 1}
    assert array.group_wiring[1] == pytest.approx(2.5e-15, rel=1e-9)
    assert array.group_wiring[0] == pytest.approx(1.25e-15, rel=1e-9)
    assert array.top_wiring.keys() == {"vss", "vcm", "net_3_1"}
    assert array.top_wiring["vss"] == pytest.approx(40e-15, rel=1e-9)
    assert array.top_wiring["vcm"] == pytest.approx(0.3e-15, rel=1e-9)


def test_group_wiring_joins_the_weight_undrawn():
    array = model.read_array(os.path.join(CASES, "model_array_extracted.spice"))
    unit = model.unit_capacitance(2.0, 2.0)
    wide = model.unit_capacitance(3.0, 2.0)
    units = model.draw_units(array, 0.0, np.random.default_rng(0))
    weight = {group: sum(value for g, value in units if g == group) for group in (-1, 0, 1)}
    assert weight[1] == pytest.approx(unit + wide + 2.5e-15, rel=1e-12)
    assert weight[0] == pytest.approx(unit + 1.25e-15, rel=1e-12)
    assert weight[-1] == pytest.approx(unit, rel=1e-12)
    assert model.array_capacitance(array) == pytest.approx(3 * unit + wide + 3.75e-15, rel=1e-12)

    # The wiring draws no number, so each seed gives the same units with or without it
    drawn = model.draw_units(array, 0.01, np.random.default_rng(4))
    bare = model.draw_units(model.Array(array.units), 0.01, np.random.default_rng(4))
    assert drawn[:len(bare)] == bare
    assert [group for group, _ in drawn[len(bare):]] == [0, 1]
    assert [value for _, value in drawn[len(bare):]] == pytest.approx([1.25e-15, 2.5e-15], rel=1e-12)


def test_top_plate_wiring_share_is_printed():
    array = model.read_array(os.path.join(CASES, "model_array_extracted.spice"))
    text = "\n".join(model.describe_array(array))
    share = 40.4e-15 / model.array_capacitance(array) * 100
    assert f"top-plate wiring to other nets 40.40 fF, {share:.2f}%" in text
    assert "b1 2.500, b0 1.250" in text


@pytest.mark.parametrize("name", ["model_array_multiplier.spice", "model_array_unknown_plate.spice",
                                  "model_array_extracted_unknown_net.spice",
                                  "model_array_extracted_garbled.spice",
                                  "model_array_extracted_no_value.spice",
                                  "model_array_extracted_ring_only.spice",
                                  "missing.spice"])
def test_bad_array_fails(name):
    with pytest.raises(model.ModelError):
        model.read_array(os.path.join(CASES, name))


def test_kit_area_mismatch_is_one_percent():
    assert model.kit_area_mismatch() == pytest.approx(0.01)


def test_library_without_mismatch_fails(tmp_path):
    folder = tmp_path / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    with open(os.path.join(CASES, "model_cap_no_mismatch.lib")) as source:
        (folder / "capacitors_mod_mismatch.lib").write_text(source.read())
    with pytest.raises(model.ModelError):
        model.kit_area_mismatch(str(tmp_path))
    with pytest.raises(model.ModelError):
        model.kit_area_mismatch(str(tmp_path / "nokit"))


def test_unit_sigma_follows_area():
    # 2 um x 2 um units: 1% / sqrt(4) = 0.5%; 4 um x 4 um: 0.25%
    rng = np.random.default_rng(3)
    for side, expected in ((2.0, 0.005), (4.0, 0.0025)):
        units = model.draw_units(model.Array({0: [(side, side)] * 20000}), 0.01, rng)
        values = np.array([value for _, value in units]) / model.unit_capacitance(side, side)
        assert values.std() == pytest.approx(expected, rel=0.03)
        assert values.mean() == pytest.approx(1.0, abs=1e-3)


# ------------------------------------------------------------------------
# Linearity from transition levels
# ------------------------------------------------------------------------

def test_ideal_levels_give_zero_dnl_and_inl():
    dnl, inl = model.linearity(np.arange(1, 1024) * 1.5625e-3)
    assert np.abs(dnl).max() < 1e-9 and np.abs(inl).max() < 1e-9


def test_one_wide_code():
    levels = np.arange(1, 1024, dtype=float)
    levels[500:] += 0.5          # code 500 half an LSB wide
    dnl, inl = model.linearity(levels)
    lsb = (levels[-1] - levels[0]) / 1022
    assert dnl[499] == pytest.approx(1.5 / lsb - 1)
    assert dnl[498] == pytest.approx(1 / lsb - 1)
    assert np.argmax(np.abs(inl)) in (499, 500)


@pytest.mark.parametrize("levels", [np.arange(1022.0), np.arange(1023.0)[::-1],
                                    np.r_[np.arange(1022.0), np.nan]])
def test_bad_levels_fail(levels):
    with pytest.raises(model.ModelError):
        model.linearity(levels)


def test_top_plate_parasitic_known_answer():
    units = [(8, 1.0)] * 256 + [(0, 1.0)] * 255 + [(-1, 1.0)]
    # 0.4 V on 511 of 512 units with 100 units of parasitic: 0.4 * 511 / 612
    assert model.top_plate_parasitic(units, 0.4 * 511 / 612, 0.4) == pytest.approx(100.0)
    assert model.top_plate_parasitic(units, -0.4 * 511 / 612, -0.4) == pytest.approx(100.0)
    with pytest.raises(model.ModelError):
        model.top_plate_parasitic(units, 0.1, -0.4)


# ------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------

def _params(path, sigma=0.0, seed=5, **values):
    array = model.read_array(ARRAY)
    rng = np.random.default_rng(seed)
    units_p = model.draw_units(array, sigma, rng)
    units_n = model.draw_units(array, sigma, rng)
    model.write_params(str(path), units_p, units_n, REFERENCES, **values)


def test_ideal_model_codes_at_code_centres(tmp_path):
    _params(tmp_path / "ideal.txt")
    codes = np.array([0, 1, 51, 182, 314, 446, 511, 512, 577, 709, 841, 972, 1022, 1023])
    inputs = (codes - 512 + 0.5) * model.LSB_V
    modes = [False, True] * 7
    assert list(model.convert(str(tmp_path), str(tmp_path / "ideal.txt"), inputs, modes)) == list(codes)


def test_levels_match_brute_force_conversions(tmp_path):
    _params(tmp_path / "instance_0.txt", sigma=0.01, c_par_p=180e-15, c_par_n=220e-15,
            pedestal_p=1.2e-3, pedestal_n=0.4e-3, pedestal_slope_p=-1.1e-3, pedestal_slope_n=-0.4e-3,
            offset_fast=0.3e-3)
    levels = model.transition_levels(str(tmp_path), str(tmp_path / "instance"), 1)[0]
    codes = [1, 2, 255, 256, 511, 512, 513, 768, 1023]
    inputs, expected = [], []
    for code in codes:
        inputs += [levels[code - 1] - 2e-6, levels[code - 1] + 2e-6]
        expected += [code - 1, code]
    got = model.convert(str(tmp_path), str(tmp_path / "instance_0.txt"), np.array(inputs),
                        [False] * len(inputs))
    assert list(got) == expected


def test_offset_moves_the_trip_point_its_own_way(tmp_path):
    # trip point +1 LSB: an input half an LSB above zero now reads 511
    _params(tmp_path / "offset.txt", offset_fast=model.LSB_V)
    inputs = np.array([0.5, 1.5]) * model.LSB_V
    assert list(model.convert(str(tmp_path), str(tmp_path / "offset.txt"), inputs, [False, False])) == [511, 512]


def _trim(step_v):
    weights = [step_v * 2 ** k for k in range(model.TRIM_BITS)]
    return {"raise": weights, "lower": weights, "zero": step_v}


def test_trim_at_its_zero_code_moves_no_level(tmp_path):
    _params(tmp_path / "plain_0.txt", offset_fast=0.3e-3)
    _params(tmp_path / "trimmed_0.txt", offset_fast=0.3e-3,
            trim={"fast": _trim(0.2e-3), "low_noise": _trim(0.1e-3)})
    plain = model.transition_levels(str(tmp_path), str(tmp_path / "plain"), 1)
    trimmed = model.transition_levels(str(tmp_path), str(tmp_path / "trimmed"), 1)
    assert np.array_equal(plain, trimmed)


def test_trim_weights_of_one_mode_only_fail(tmp_path):
    with pytest.raises(model.ModelError):
        _params(tmp_path / "fast_only.txt", trim={"fast": _trim(0.2e-3)})


def test_trim_bit_out_of_range_fails(tmp_path):
    _params(tmp_path / "bad_0.txt")
    with open(tmp_path / "bad_0.txt", "a") as out:
        out.write("trim_raise_fast 7 1e-3\n")
    with pytest.raises(model.ModelError):
        model.transition_levels(str(tmp_path), str(tmp_path / "bad"), 1)


def test_short_parameter_file_fails(tmp_path):
    _params(tmp_path / "full.txt")
    lines = (tmp_path / "full.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(model.ModelError):
        model.convert(str(tmp_path), str(tmp_path / "short.txt"), np.array([0.0]), [False])


def test_nominal_dnl_of_group_8_wiring(tmp_path):
    # Two units of wiring on group 8 widen codes 511 and 512 by 2 units,
    # in an end-point LSB of (1022 + 2 * 2) / 1022 units: DNL there is
    # 3 * 511 / 513 - 1 = 1020 / 513, elsewhere 511 / 513 - 1 = -2 / 513.
    # INL is -1020 / 513 at the step to 511 and +1020 / 513 at 513.
    units = {k: [(2.0, 2.0)] * 2 ** k for k in range(9)}
    units[-1] = [(2.0, 2.0)]
    array = model.Array(units, {8: 2 * model.unit_capacitance(2.0, 2.0)})
    dnl, inl = model.nominal_linearity(str(tmp_path), array, REFERENCES)
    assert dnl[510] == pytest.approx(1020 / 513, abs=1e-5)
    assert dnl[511] == pytest.approx(1020 / 513, abs=1e-5)
    others = np.delete(dnl, [510, 511])
    assert np.allclose(others, -2 / 513, atol=1e-5)
    assert inl[510] == pytest.approx(-1020 / 513, abs=1e-5)
    assert inl[512] == pytest.approx(1020 / 513, abs=1e-5)
    assert np.abs(inl).max() == pytest.approx(1020 / 513, abs=1e-5)


def test_nominal_dnl_of_plain_array_is_zero(tmp_path):
    units = {k: [(2.0, 2.0)] * 2 ** k for k in range(9)}
    units[-1] = [(2.0, 2.0)]
    dnl, inl = model.nominal_linearity(str(tmp_path), model.Array(units), REFERENCES)
    assert np.abs(dnl).max() < 1e-6 and np.abs(inl).max() < 1e-6
