# context_trim.py --------------------------------------------------------
# Comparator trip shifts on the arrays with a trimmed comparator
# ------------------------------------------------------------------------
"""Command bench comparator_context_trimmed.

A comparator whose calibration stores a trim code at an extreme has an
untrimmed offset of about the same size and the other sign, and its trip
sits near zero. The trip of the comparator alone at the code given by
the run (SIGNOFF_TRIM_CODE) is found by bisection and planted in series
with inp, so that the trim cancels it, and comparator_context then
measures the trip shifts on the arrays as it does untrimmed. Without
the planted offset the trip would sit tens of millivolts from the two
residues from which the deck interpolates it.

The source is added to a copy of the deck in the run folder, so the
deck that the untrimmed rows run keeps its comparator on the top plates
(design notes, section 7.8).
"""

import os
import re
from pathlib import Path

from nyala_sar import blocks, model, trim
from nyala_sar.spice_run import run_deck

FIGURES = ("residue_lsb", "extreme_lsb")

COMPARATOR = "xcomparator top_p top_n "
PLANTED    = (".param planted_offset = 0\n"
              "vplanted    inp_planted top_p {planted_offset}\n"
              "xcomparator inp_planted top_n ")


def read_shifts(text):
    """{figure: LSB} from the context deck's log, each printed once."""
    return blocks.read_figures(text, FIGURES, "the context log")


def planted_deck(text):
    """The context deck with planted_offset in series with the comparator's inp."""
    if text.count(COMPARATOR) != 1:
        raise blocks.BlockError(f"the context deck has {text.count(COMPARATOR)} lines {COMPARATOR!r}, expected one")
    return text.replace(COMPARATOR, PLANTED, 1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    word = os.environ.get("SIGNOFF_TRIM_CODE", "")
    if not re.fullmatch(r"\d+", word) or not 0 <= int(word) <= 255:
        raise ValueError(f"SIGNOFF_TRIM_CODE is {word!r}, expected a code from 0 to 255")
    code = int(word)

    planted = trim.trip(folder, "fast", code)
    deck = folder / "comparator_context_planted.sp"
    deck.write_text(planted_deck((blocks.BENCHES / "comparator_context.sp").read_text()))
    text = run_deck(deck, folder / "comparator_context",
                    {"trim_code": code, "planted_offset": f"{planted:.9g}"})
    shifts = read_shifts(text)

    print(f"context_trim: trim 8'h{code:02x}, trip {planted * 1e3:+.4f} mV planted against it")
    print(f"planted_offset_mv = {planted * 1e3:.4f}")
    for name in FIGURES:
        print(f"{name} = {shifts[name]:.6g}")


if __name__ == "__main__":
    model.run_command(main, "comparator_context_trimmed")
