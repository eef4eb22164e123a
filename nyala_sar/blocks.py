# blocks.py --------------------------------------------------------------
# Block figures for the converter model from transistor decks
# ------------------------------------------------------------------------

import math
import re
from pathlib import Path

from nyala_sar import noise
from nyala_sar.spice_run import ROOT, run_deck

BENCHES = ROOT / "benches"

# Low-noise outputs came vdd/2 apart within 5.7 ns at 1 mV and 6.3 ns at
# 10 uV (typical and slow corners), so that mode is read 20 ns after its
# evaluation edge, long before clk rises 62.5 ns after it.
OFFSET_MODES = {
    "fast":      {},
    "low_noise": {"lownoise_level": 1, "clock_period": "125n", "read_delay": "20n"},
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S*)\s*$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$")
SIDE   = re.compile(r"^side\s+(\S+)" + r"\s+(\S+)" * 5 + r"\s*$")


class BlockError(ValueError):
    pass


# ------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------

def _number(word, what):
    if not re.fullmatch(NUMBER, word):
        raise BlockError(f"{what} is not a number: {word!r}")
    value = float(word)
    if not math.isfinite(value):
        raise BlockError(f"{what} is not finite: {word!r}")
    return value


def read_offset(text):
    """Trip point in volts from the offset deck's log."""
    found = []
    for line in text.split("\n"):
        if line.startswith("offset_mv"):
            match = OFFSET.match(line.strip())
            if not match:
                raise BlockError(f"unreadable offset line: {line.strip()!r}")
            found.append(_number(match[1], "offset_mv") * 1e-3)
    if len(found) != 1:
        raise BlockError(f"expected one offset_mv line, found {len(found)}")
    return found[0]


def read_figures(text, names, log="the log"):
    """{name: value} for each name, which must be printed exactly once."""
    found = {}
    for line in text.split("\n"):
        word = line.split("=")[0].strip()
        if word not in names:
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise BlockError(f"unreadable line: {line.strip()!r}")
        if word in found:
            raise BlockError(f"{word} is printed twice")
        found[word] = _number(match[2], word)

    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no line for {', '.join(missing)} in {log}")
    return found


def read_sides(text):
    """{side: (pedestal, top-plate step, bottom-plate swing, pedestal at the
    second input, that input's distance from vcm)} in V from frontend_gain."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("side"):
            continue
        match = SIDE.match(line.strip())
        if not match:
            raise BlockError(f"unreadable side line: {line.strip()!r}")
        side = match[1]
        if side not in ("p", "n"):
            raise BlockError(f"unknown side {side!r}")
        if side in found:
            raise BlockError(f"side {side} has two lines")
        pedestal, step, swing, end_pedestal, end_input = (
            _number(word, f"side {side}") for word in match.groups()[1:])
        # A move that never reached the plates leaves no gain to read.
        if swing == 0 or step * swing <= 0:
            raise BlockError(f"side {side}: step {step} V against bottom-plate swing {swing} V")
        if abs(end_input) < 0.1:
            raise BlockError(f"side {side}: second input only {end_input} V from vcm")
        found[side] = (pedestal, step, swing, end_pedestal, end_input)

    missing = [side for side in ("p", "n") if side not in found]
    if missing:
        raise BlockError(f"no side line for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------

def comparator_noise(folder):
    """{mode: rms input-referred noise in V, total from 1 kHz up}."""
    folder = Path(folder) / "comparator_noise"
    folder.mkdir(parents=True, exist_ok=True)
    for name, _ in noise.MODES.values():
        (folder / name).unlink(missing_ok=True)

    run_deck(BENCHES / "comparator_noise.sp", folder)
    figures = noise.mode_figures(folder / "comparator_noise.log", folder)
    return {mode: values[5] for mode, values in figures.items()}


def comparator_offset(folder, lownoise):
    """Trip point in V of the comparator as the header gives it, one mode."""
    mode = "low_noise" if lownoise else "fast"
    text = run_deck(BENCHES / "comparator_offset.sp", Path(folder) / f"comparator_offset_{mode}",
                    OFFSET_MODES[mode])
    return read_offset(text)


def frontend(folder):
    """Pedestal (V) and its slope with the input, top-plate step of the whole array
    and bottom-plate swing (V), each side."""
    text = run_deck(BENCHES / "frontend_gain.sp", Path(folder) / "frontend_gain")
    figures = {}
    for side, (pedestal, step, swing, end_pedestal, end_input) in read_sides(text).items():
        figures[f"pedestal_{side}"] = pedestal
        figures[f"pedestal_slope_{side}"] = (end_pedestal - pedestal) / end_input
        figures[f"top_step_{side}"] = step
        figures[f"swing_{side}"] = swing
    return figures
