# test_blocks.py ---------------------------------------------------------
# Tests of the block figure readers
# ------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from nyala_sar import blocks, noise
from nyala_sar.blocks import BlockError, read_offset, read_sides

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------

def test_offset_from_log():
    text = (CASES / "blocks_offset.txt").read_text()
    assert read_offset(text) == pytest.approx(-0.075e-3)


@pytest.mark.parametrize("text", [
    "",
    "decision_middle     =  1.200000e+00\n",
    "Error: the window of +/-102.4 mV does not bracket the trip point\n",
    "offset_mv = \n",
    "offset_mv = nan\n",
    "offset_mv = -0.075 mV\n",
    "offset_mv = 0.1\noffset_mv = 0.2\n",
])
def test_garbled_offset_raises(text):
    with pytest.raises(BlockError):
        read_offset(text)


# ------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------

def test_sides_from_log():
    sides = read_sides((CASES / "blocks_frontend.txt").read_text())
    assert sides["p"] == pytest.approx((-0.0014884, 0.3899165, 0.4, -0.0010871, -0.36))
    assert sides["n"] == pytest.approx((-0.0014884, -0.3900247, -0.4, -0.0016432, 0.36))


@pytest.mark.parametrize("text", [
    "",
    "side p -0.0022 0.195 0.4 -0.0021 -0.36\n",
    "side p -0.0022 0.195 0.4 -0.0021 -0.36\nside n -0.0022 -0.195\n",
    "side p -0.0022 0.195 0.4 -0.0021 -0.36\nside n -0.0022 oops -0.4 -0.0021 0.36\n",
    "side p -0.0022 0.195 0.4 -0.0021 -0.36\nside n -0.0022 -0.195 -0.4 -0.0021 0.36\nside p -0.0022 0.195 0.4\n",
    "side p -0.0022 0.195 0.4 -0.0021 -0.36\nside q -0.0022 -0.195 -0.4 -0.0021 0.36\n",
    "side p -0.0022 0.195 0 -0.0021 -0.36\nside n -0.0022 -0.195 -0.4 -0.0021 0.36\n",
    "side p -0.0022 -0.195 0.4 -0.0021 -0.36\nside n -0.0022 -0.195 -0.4 -0.0021 0.36\n",
    "side p -0.0022 0.195 inf -0.0021 -0.36\nside n -0.0022 -0.195 -0.4 -0.0021 0.36\n",
])
def test_garbled_sides_raise(text):
    with pytest.raises(BlockError):
        read_sides(text)


# ------------------------------------------------------------------------
# Noise totals against the noise post script
# ------------------------------------------------------------------------

def fake_noise_run(deck_path, folder, params=None):
    folder = Path(folder)
    frequency = np.geomspace(1e3, 100e9, 321)
    for index, (name, _) in enumerate(noise.MODES.values()):
        density = np.sqrt(4 * 1.380649e-23 * 300.15 * 5e3 * (index + 1) * (1 + 1e5 / frequency))
        lines = [" frequency inoise_spectrum"] + [f" {f:.12e} {d:.12e}" for f, d in zip(frequency, density)]
        (folder / name).write_text("\n".join(lines) + "\n")
    text = "window fast 1.18e-09 1.10 1.10\nwindow low_noise 4.70e-09 0.99 0.99\n"
    (folder / f"{Path(deck_path).stem}.log").write_text(text)
    (folder / "run.log").write_text(text)
    return text


def test_noise_totals_match_the_post_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "run_deck", fake_noise_run)
    totals = blocks.comparator_noise(tmp_path)

    noise.main(["noise", str(tmp_path / "comparator_noise")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for mode in noise.MODES:
        assert totals[mode] * 1e6 == pytest.approx(float(printed[f"{mode}_uv"]), abs=0.006)
        assert math.isfinite(totals[mode])


def test_stale_spectra_are_not_read(tmp_path, monkeypatch):
    # a first run leaves its spectra, the second writes only its log
    folder = tmp_path / "comparator_noise"
    folder.mkdir()
    fake_noise_run("comparator_noise.sp", folder)

    def run_without_spectra(deck_path, folder, params=None):
        (Path(folder) / f"{Path(deck_path).stem}.log").write_text(
            "window fast 1.18e-09 1.10 1.10\nwindow low_noise 4.70e-09 0.99 0.99\n")

    monkeypatch.setattr(blocks, "run_deck", run_without_spectra)
    with pytest.raises(OSError):
        blocks.comparator_noise(tmp_path)
