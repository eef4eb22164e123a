#!/usr/bin/env python3
# make_comp_trim.py ------------------------------------------------------
# Types out the comparator's offset-trim schematic
# ------------------------------------------------------------------------
"""Write xschem/sar_comp_trim.sch, the comparator's two trim banks.

Usage: python3 xschem/make_comp_trim.py > xschem/sar_comp_trim.sch

Each bank is seven bits of MOS gate capacitors on one integration node,
bit k holding 2^k unit devices. Each bit line is driven by an inverter
from a NOR of the inverted bit and the inverted sign of the bank. The schematic is regular, so it is typed out
here rather than drawn, and the file it writes says so.
"""

BITS = 7

# Unit gate capacitor: the smallest element of the trim
UNIT_W = "0.15u"
UNIT_L = "0.23u"

# Select gates and line inverters, minimum width: the lines are static
GATE_N_W = "0.3u"
GATE_P_W = "0.3u"
GATE_L = "0.13u"

COLUMN = 420
BANK_ROW = {"p": 0, "n": 360}
INVERTER_ROW = 720


def junction_area(width_um):
    """Source or drain area and perimeter of an unshared 0.34 um strip."""
    return f"{width_um * 0.34:.4g}p", f"{2 * (width_um + 0.34):.4g}u"


def device(symbol, name, x, y, w, l, m=1):
    area, perimeter = junction_area(float(w.rstrip("u")))
    return (f"C {{{symbol}}} {x} {y} 0 0 {{name={name} w={w} l={l} ng=1 m={m} "
            f"as={area} ad={area} ps={perimeter} pd={perimeter}}}")


def wire(x0, y0, x1, y1, net):
    return f"N {x0} {y0} {x1} {y1} {{lab={net}}}"


labels = 0


def label(x, y, net, flip=0):
    global labels
    labels += 1
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels} lab={net}}}"


def bit(bank, k, x, y):
    """Select NOR, line inverter and the units of bit k in one bank."""
    sign_b = "trim7_b" if bank == "p" else "trim7"
    select = f"select_{bank}{k}"
    middle = f"nor_{bank}{k}"
    line = f"bank_{bank}{k}"
    node = f"di_{bank}"
    return [
        device("pfet.sym", f"Mnor_{bank}{k}_pa", x, y, GATE_P_W, GATE_L),
        device("pfet.sym", f"Mnor_{bank}{k}_pb", x, y + 90, GATE_P_W, GATE_L),
        device("nfet.sym", f"Mnor_{bank}{k}_na", x, y + 210, GATE_N_W, GATE_L),
        device("nfet.sym", f"Mnor_{bank}{k}_nb", x + 80, y + 210, GATE_N_W, GATE_L),
        device("pfet.sym", f"Mline_{bank}{k}_p", x + 180, y, GATE_P_W, GATE_L, m=2 ** k),
        device("nfet.sym", f"Mline_{bank}{k}_n", x + 180, y + 120, GATE_N_W, GATE_L, m=2 ** k),
        device("nfet.sym", f"Munit_{bank}{k}", x + 280, y + 210, UNIT_W, UNIT_L, m=2 ** k),
        label(x - 20, y, sign_b), label(x - 20, y + 90, f"trim{k}_b"),
        label(x - 20, y + 210, sign_b), label(x + 60, y + 210, f"trim{k}_b"),
        label(x + 20, y - 30, "vdd", 1), label(x + 20, y, "vdd", 1), label(x + 20, y + 90, "vdd", 1),
        label(x + 20, y + 210, "vss", 1), label(x + 20, y + 240, "vss", 1),
        label(x + 100, y + 210, "vss", 1), label(x + 100, y + 240, "vss", 1),
        label(x + 160, y, select), label(x + 160, y + 120, select),
        label(x + 200, y - 30, "vdd", 1), label(x + 200, y, "vdd", 1),
        label(x + 200, y + 120, "vss", 1), label(x + 200, y + 150, "vss", 1),
        label(x + 260, y + 210, node), label(x + 300, y + 210, "vss", 1),
        label(x + 340, y + 60, line, 1), label(x + 60, y + 150, select),
        label(x + 20, y + 60, middle, 1),
        wire(x + 20, y + 30, x + 20, y + 60, middle),
        wire(x + 20, y + 120, x + 20, y + 180, select),
        wire(x + 20, y + 150, x + 100, y + 150, select),
        wire(x + 100, y + 150, x + 100, y + 180, select),
        wire(x + 200, y + 30, x + 200, y + 60, line),
        wire(x + 200, y + 60, x + 200, y + 90, line),
        wire(x + 200, y + 60, x + 300, y + 60, line),
        wire(x + 300, y + 60, x + 300, y + 180, line),
        wire(x + 300, y + 60, x + 340, y + 60, line),
        wire(x + 300, y + 240, x + 340, y + 240, line),
        wire(x + 340, y + 240, x + 340, y + 60, line),
    ]


def inverter(name, x, y, net_in, net_out):
    """Minimum inverter, net_in to net_out."""
    return [
        device("pfet.sym", f"{name}_p", x, y, GATE_P_W, GATE_L),
        device("nfet.sym", f"{name}_n", x, y + 120, GATE_N_W, GATE_L),
        label(x - 20, y, net_in), label(x - 20, y + 120, net_in),
        label(x + 20, y - 30, "vdd", 1), label(x + 20, y, "vdd", 1),
        label(x + 20, y + 120, "vss", 1), label(x + 20, y + 150, "vss", 1),
        wire(x + 20, y + 30, x + 20, y + 60, net_out),
        wire(x + 20, y + 60, x + 20, y + 90, net_out),
        wire(x + 20, y + 60, x + 80, y + 60, net_out),
        label(x + 80, y + 60, net_out, 1),
    ]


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
        "T {Every line is driven by its own inverter, one transistor in either state. With a NAND\n"
        "an idle line had one or two PMOS on, by the sign; the integration swing kicks the lines\n"
        "through the units, and the unequal drive moved the trip 2.9 mV at tt (fast mode)\n"
        "between 8'h80 and 8'h00. The line inverter of bit k is 2^k minimum devices, so every\n"
        "line settles its kick alike: with minimum inverters bit 6 gave 27.0 mV against\n"
        "31.4 mV of bits 5 to 0, a step of the wrong sign. Select gates minimum.} -140 -200 0 0 0.2 0.2 {}",
        "T {sign and bit inverters, minimum} -560 330 0 0 0.2 0.2 {}",
    ]
    pins = [("ipin", f"trim{k}") for k in range(BITS, -1, -1)] + [("iopin", "di_p"), ("iopin", "di_n"),
                                                                   ("iopin", "vdd"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(pins):
        out.append(f"C {{devices/{kind}.sym}} -660 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    out += inverter("Msign", -480, 420, "trim7", "trim7_b")
    for k in range(BITS):
        out += inverter(f"Mbit{k}", k * COLUMN, INVERTER_ROW, f"trim{k}", f"trim{k}_b")
    for bank, row in BANK_ROW.items():
        for k in range(BITS):
            out += bit(bank, k, k * COLUMN, row)
    print("\n".join(out))


if __name__ == "__main__":
    main()
