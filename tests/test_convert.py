# test_convert.py --------------------------------------------------------
# Conversion records into error_lsb
# ------------------------------------------------------------------------

import pytest

from nyala_sar import convert

LSB = 1.6 / 1024


def record_lines(codes, residues_lsb, inputs):
    lines = []
    for index, (code, residue, vin) in enumerate(zip(codes, residues_lsb, inputs), start=1):
        after = residue * LSB
        before = after - LSB
        lines.append(f"record {index} {vin:.9f} {code} {after:.12g} {before:.12g}")
    return lines


def ideal(inputs):
    """Codes and residues of an ideal converter with 1 LSB = LSB."""
    codes, residues = [], []
    for vin in inputs:
        position = vin / LSB + 512
        code = int(position + 0.5)
        codes.append(code)
        residues.append(position - ((code & ~1) + 0.5))
    return codes, residues


def run(tmp_path, monkeypatch, capsys, lines, argv):
    (tmp_path / "run.log").write_text("\n".join(["noise before the records"] + lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    convert.main(argv)
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_four_records_of_an_ideal_converter(tmp_path, monkeypatch, capsys):
    inputs = [-0.719, -0.515, 0.513, 0.719]
    codes, residues = ideal(inputs)
    figures = run(tmp_path, monkeypatch, capsys, record_lines(codes, residues, inputs), ["convert", "4"])
    assert float(figures["error_lsb"]) <= 0.5


def test_a_wrong_interior_code_shows(tmp_path, monkeypatch, capsys):
    inputs = [-0.719, -0.515, 0.513, 0.719]
    codes, residues = ideal(inputs)
    codes[1] += 2
    figures = run(tmp_path, monkeypatch, capsys, record_lines(codes, residues, inputs), ["convert", "4"])
    assert float(figures["error_lsb"]) > 1.5


def test_count_must_match_the_records(tmp_path, monkeypatch, capsys):
    inputs = [-0.719, -0.515, 0.513, 0.719]
    codes, residues = ideal(inputs)
    with pytest.raises(ValueError, match="expected records 1..8"):
        run(tmp_path, monkeypatch, capsys, record_lines(codes, residues, inputs), ["convert"])


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    inputs = [-0.719, 0.0, 0.719]
    codes, residues = ideal(inputs)
    lines = record_lines(codes, residues, inputs)
    lines[1] = "record 2 0.0 512 not-a-number"
    with pytest.raises(ValueError):
        run(tmp_path, monkeypatch, capsys, lines, ["convert", "3"])


def test_failed_last_step_fails(tmp_path, monkeypatch, capsys):
    inputs = [-0.719, 0.0, 0.719]
    codes, residues = ideal(inputs)
    lines = record_lines(codes, residues, inputs)
    lines[2] = f"record 3 0.719 {codes[2]} 0.0001 0.0001"
    with pytest.raises(ValueError, match="last DAC step"):
        run(tmp_path, monkeypatch, capsys, lines, ["convert", "3"])
