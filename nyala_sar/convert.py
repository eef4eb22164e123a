# convert.py -------------------------------------------------------------
# Conversion records of the conversion benches into error_lsb
# ------------------------------------------------------------------------
"""Post script of the conversion benches.

Reads the "record" lines that the deck echoes into run.log, one for each
conversion (eight unless the count is given as the argument): index,
differential input (V), output code, and the differential top-plate
voltage 1.6 ns before the last evaluation, after the last DAC step, and one
cycle before that (V). The last DAC step moves the unit group, so the
difference of the two top-plate readings is one LSB at the top plate.
"""

import os
import re
import sys

from nyala_sar.endpoint import errors

LSB_V = 1.6 / 1024
CONVERSIONS = 8

RECORD = re.compile(r"^record\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_records(path, count=CONVERSIONS):
    """Return (inputs_v, codes, residues_lsb) from a run log."""
    rows = {}
    with open(path) as log:
        for line in log:
            if not line.startswith("record"):
                continue
            match = RECORD.match(line.strip())
            if not match:
                raise ValueError(f"unreadable record line: {line.strip()!r}")
            index, vin, code, after, before = match.groups()
            index = int(float(index))
            if index in rows:
                raise ValueError(f"record {index} appears twice")
            rows[index] = (float(vin), float(code), float(after), float(before))

    if sorted(rows) != list(range(1, count + 1)):
        raise ValueError(f"expected records 1..{count}, found {sorted(rows)}")

    inputs, codes, residues = [], [], []
    for index in range(1, count + 1):
        vin, code, after, before = rows[index]
        if code != int(code):
            raise ValueError(f"record {index}: code {code} is not an integer")
        step = abs(after - before)
        # A unit step far from one LSB means the last DAC move failed.
        if not 0.5 * LSB_V < step < 1.5 * LSB_V:
            raise ValueError(f"record {index}: last DAC step {step * 1e3:.3f} mV, "
                             f"expected near {LSB_V * 1e3:.4f} mV")
        inputs.append(vin)
        codes.append(int(code))
        residues.append(after / step)
    return inputs, codes, residues


def main(argv):
    if len(argv) > 2:
        raise ValueError("usage: python3 -m nyala_sar.convert [CONVERSIONS]")
    count = int(argv[1]) if len(argv) > 1 else CONVERSIONS
    folder = os.environ.get("SIGNOFF_DIR", ".")
    inputs, codes, residues = read_records(os.path.join(folder, "run.log"), count)
    scores = errors(inputs, codes, residues)
    for vin, code, residue, score in zip(inputs, codes, residues, scores):
        print(f"input {vin * 1e3:+9.3f} mV: code {code:4d}, "
              f"residue {residue:+.3f} LSB, error {score:+.3f} LSB")
    print(f"error_lsb = {max(abs(score) for score in scores):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
