#!/usr/bin/env python3
# make_comp_trim.py ------------------------------------------------------
# Types out the comparator's offset-trim schematic
# ------------------------------------------------------------------------
"""Write xschem/sar_comp_trim.sch, the comparator's two trim banks.

Usage: python3 xschem/make_comp_trim.py > xschem/sar_comp_trim.sch

Each bank is seven bits of MOS gate capacitors on one integration node,
bit k holding 2^k unit devices, and each bit line is driven by a NAND of
the bit and the bank's sign. The schematic is regular, so it is typed out
here rather than drawn, and the file it writes says so.
"""

BITS = 7

# Unit gate capacitor: the smallest element of the trim
UNIT_W = "0.15u"
UNIT_L = "0.23u"

# Bit-line NAND and sign inverter, minimum width
GATE_N_W = "0.3u"
GATE_P_W = "0.3u"
GATE_L = "0.13u"

COLUMN = 320
BANK_ROW = {"p": 0, "n": 420}


def junction_area(width_um):
    """Source or drain area and perimeter of an unshared 0.34 um strip."""
    return f"{width_um * 0.34:.4g}p", f"{2 * (width_um + 0.34):.4g}u"


def device(symbol, name, x, y, w, l, m=1):
    area, perimeter = junction_area(float(w.rstrip("u")))
    extra = f" m={m}" if symbol == "nfet.sym" else ""
    return (f"C {{{symbol}}} {x} {y} 0 0 {{name={name} w={w} l={l} ng=1{extra} "
            f"as={area} ad={area} ps={perimeter} pd={perimeter}}}")


def wire(x0, y0, x1, y1, net):
    return f"N {x0} {y0} {x1} {y1} {{lab={net}}}"


labels = 0


def label(x, y, net, flip=0):
    global labels
    labels += 1
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}"


def bit(bank, k, x, y):
    """NAND2 of sign and bit k driving the bit line, and the bit's units."""
    sign = "trim7" if bank == "p" else "trim7_b"
    line = f"bank_{bank}{k}"
    middle = f"nand_{bank}{k}"
    node = f"di_{bank}"
    lines = [
        device("pfet.sym", f"Mnand_{bank}{k}_pa", x, y, GATE_P_W, GATE_L),
        device("pfet.sym", f"Mnand_{bank}{k}_pb", x + 80, y, GATE_P_W, GATE_L),
        device("nfet.sym", f"Mnand_{bank}{k}_na", x, y + 120, GATE_N_W, GATE_L),
        device("nfet.sym", f"Mnand_{bank}{k}_nb", x, y + 210, GATE_N_W, GATE_L),
        device("nfet.sym", f"Munit_{bank}{k}", x + 180, y + 120, UNIT_W, UNIT_L, m=2 ** k),
        label(x - 20, y, sign), label(x + 60, y, f"trim{k}"),
        label(x - 20, y + 120, sign), label(x - 20, y + 210, f"trim{k}"),
        label(x + 20, y - 30, "vdd"), label(x + 100, y - 30, "vdd"),
        label(x + 20, y, "vdd", 1), label(x + 100, y, "vdd", 1),
        label(x + 20, y + 120, "vss", 1), label(x + 20, y + 210, "vss", 1),
        label(x + 20, y + 240, "vss", 1), label(x + 200, y + 120, "vss", 1),
        label(x + 160, y + 120, node),
        label(x + 240, y + 60, line, 1), label(x + 20, y + 150, middle),
        wire(x + 20, y + 30, x + 20, y + 60, line),
        wire(x + 100, y + 30, x + 100, y + 60, line),
        wire(x + 20, y + 60, x + 100, y + 60, line),
        wire(x + 100, y + 60, x + 200, y + 60, line),
        wire(x + 20, y + 60, x + 20, y + 90, line),
        wire(x + 200, y + 60, x + 200, y + 90, line),
        wire(x + 200, y + 150, x + 240, y + 150, line),
        wire(x + 240, y + 150, x + 240, y + 60, line),
        wire(x + 200, y + 60, x + 240, y + 60, line),
        wire(x + 20, y + 150, x + 20, y + 180, middle),
    ]
    return lines


def main():
    out = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}", "K {}", "V {}", "S {}", "E {}",
        "T {sar_comp_trim.sch ---------------------------------------------\n"
        "Comparator offset trim, two banks of gate capacitors\n"
        "----------------------------------------------------------------} -700 -300 0 0 0.3 0.3 {}",
        "T {Typed out by xschem/make_comp_trim.py; edit the script, not this file.} -700 -180 0 0 0.2 0.2 {}",
        "T {A unit adds its gate capacitance to the integration node while its bit line is low\n"
        "(bit set, sign selecting the bank) and little more than its overlap while it is high, so\n"
        "every channel and plate is driven in both modes. Bank p on di_p raises the trip.} -700 -140 0 0 0.2 0.2 {}",
        "T {unit 0.15/0.23 um, about 0.3 mV at tt in fast mode;\n"
        "bit k holds 2^k units, so the weights match by count} 180 -80 0 0 0.2 0.2 {}",
        "T {minimum: the line is static during a conversion} -140 -80 0 0 0.2 0.2 {}",
        "T {sign inverter, minimum} -560 330 0 0 0.2 0.2 {}",
    ]
    pins = [("ipin", f"trim{k}") for k in range(BITS, -1, -1)] + [("iopin", "di_p"), ("iopin", "di_n"),
                                                                   ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(pins):
        out.append(f"C {{devices/{kind}.sym}} -660 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    out += [
        device("pfet.sym", "Msign_p", -480, 420, GATE_P_W, GATE_L),
        device("nfet.sym", "Msign_n", -480, 540, GATE_N_W, GATE_L),
        label(-500, 420, "trim7"), label(-500, 540, "trim7"),
        label(-460, 390, "vdd", 1), label(-460, 420, "vdd", 1),
        label(-460, 540, "vss", 1), label(-460, 570, "vss", 1),
        wire(-460, 450, -460, 480, "trim7_b"),
        wire(-460, 480, -460, 510, "trim7_b"),
        wire(-460, 480, -400, 480, "trim7_b"),
        label(-400, 480, "trim7_b", 1),
    ]
    for bank, row in BANK_ROW.items():
        for k in range(BITS):
            out += bit(bank, k, k * COLUMN, row)
    print("\n".join(out))


if __name__ == "__main__":
    main()
