# spectrum.py ------------------------------------------------------------
# SNDR, SFDR and ENOB of a coherent sine record
# ------------------------------------------------------------------------
"""Dynamic figures of a record of codes from a coherently sampled sine.

The record holds an integer number of input periods, so the tone falls in
one bin and no window is applied. DC is bin 0 and is left out. SNDR takes
every other bin up to Nyquist as noise and distortion, and SFDR is the tone
over the largest other bin.
"""

import math

import numpy as np


def coherent_bin(samples, wanted_cycles):
    """Return the odd cycle count nearest wanted_cycles, prime to samples."""
    if samples < 16:
        raise ValueError("a record needs 16 samples or more")
    cycles = max(1, int(round(wanted_cycles)))
    if cycles % 2 == 0:
        cycles += 1
    while math.gcd(cycles, samples) != 1:
        cycles += 2
    if cycles >= samples // 2:
        raise ValueError("the tone lies above Nyquist")
    return cycles


def _power(record):
    """Power of each bin from DC to Nyquist, the mean removed."""
    return np.abs(np.fft.rfft(record - record.mean())) ** 2


def analyse(codes, cycles):
    """Return dict of sndr_db, sfdr_db and enob for a record of codes."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 16:
        raise ValueError("a record needs 16 samples or more")
    if not np.isfinite(record).all():
        raise ValueError("the record holds a value that is not a number")
    samples = record.size
    if not 0 < cycles < samples // 2:
        raise ValueError(f"tone bin {cycles} outside 1 to {samples // 2 - 1}")

    power = _power(record)[1:samples // 2]
    tone_index = cycles - 1
    tone = power[tone_index]
    others = np.delete(power, tone_index)
    if tone <= 0 or tone < others.max():
        raise ValueError(f"bin {cycles} is not the largest: the record holds no coherent tone there")

    noise = others.sum()
    sndr_db = 10.0 * math.log10(tone / noise) if noise > 0 else math.inf
    sfdr_db = 10.0 * math.log10(tone / others.max()) if others.max() > 0 else math.inf
    return {
        "sndr_db": sndr_db,
        "sfdr_db": sfdr_db,
        "enob": (sndr_db - 1.76) / 6.02,
    }


def power_db(codes):
    """Return the spectrum in dB relative to its largest bin, DC removed."""
    record = np.asarray(codes, dtype=float)
    spectrum = _power(record)[:record.size // 2 + 1]
    return 10.0 * np.log10(np.maximum(spectrum / spectrum[1:].max(), 1e-20))
