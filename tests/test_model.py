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
    groups = model.read_array(ARRAY)
    assert {group: len(units) for group, units in groups.items()} == {
        **{k: 2 ** k for k in range(9)}, -1: 1}


def test_small_array_sizes_and_continuations():
    groups = model.read_array(os.path.join(CASES, "model_array_small.spice"))
    assert groups == {1: [(2.0, 2.0), (3.0, 2.0)], 0: [(2.0, 2.0)], -1: [(2.0, 2.0)]}


@pytest.mark.parametrize("name", ["model_array_multiplier.spice", "model_array_unknown_plate.spice",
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
        units = model.draw_units({0: [(side, side)] * 20000}, 0.01, rng)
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
    groups = model.read_array(ARRAY)
    rng = np.random.default_rng(seed)
    units_p = model.draw_units(groups, sigma, rng)
    units_n = model.draw_units(groups, sigma, rng)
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


def test_short_parameter_file_fails(tmp_path):
    _params(tmp_path / "full.txt")
    lines = (tmp_path / "full.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(model.ModelError):
        model.convert(str(tmp_path), str(tmp_path / "short.txt"), np.array([0.0]), [False])
