# flow_loads.py ----------------------------------------------------------
# Output loads of sar_ctrl from the analog netlists
# ------------------------------------------------------------------------
"""Gate capacitance that each output of sar_ctrl drives in the analog macro.

The macro's subcircuits are read from SPICE netlists, and every net that
sar_ctrl drives is followed down the hierarchy, with instance parameters
such as the drivers' scale, to the gates of the MOS devices on it. The
load is their gate area times the oxide capacitance, plus a wire allowance.

    python3 -m nyala_sar.flow_loads TOP NETLIST... > loads.sdc
"""

import re
import sys

from nyala_sar.netlist import NetlistError, evaluate, read_subcircuits

# Oxide capacitance epsroxo * eps0 / toxo of sg13_lv, from SG13G2_dev, PSP
# 103.6 model parameters (sg13g2_moslv_parm.lib): toxo = 2.2404e-09 m for
# sg13g2_lv_nmos_psp, 1.9704e-09 m for sg13g2_lv_pmos_psp, epsroxo = 3.9.
EPSILON_0 = 8.8541878128e-12
EPSROXO = 3.9
TOXO_M = {"sg13_lv_nmos": 2.2404e-9, "sg13_lv_pmos": 1.9704e-9}
COX_FF_PER_UM2 = {model: EPSROXO * EPSILON_0 / tox * 1e3 for model, tox in TOXO_M.items()}

# About 100 um of Metal2 at 0.08 fF/um from the logic to each input
WIRE_FF = 8.0


# ------------------------------------------------------------------------
# Gate loads
# ------------------------------------------------------------------------

def gate_load_ff(cells, cell, port, values=None, depth=0):
    """Return the gate capacitance (fF) on a port of a subcircuit."""
    if depth > 20:
        raise NetlistError(f"hierarchy too deep at {cell}")
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell}")
    ports, defaults, instances = cells[cell]
    if port not in ports:
        raise NetlistError(f"{cell} has no port {port}")

    scope = {}
    for name, text in defaults.items():
        scope[name] = evaluate(text, scope)
    scope.update(values or {})

    total = 0.0
    for name, nodes, model, parameters in instances:
        if port not in nodes:
            continue
        if model in COX_FF_PER_UM2:
            if len(nodes) != 4:
                raise NetlistError(f"{cell}: {name} has {len(nodes)} terminals, expected 4")
            if nodes[1] != port:
                continue
            try:
                width = evaluate(parameters["w"], scope) * 1e6
                length = evaluate(parameters["l"], scope) * 1e6
            except KeyError:
                raise NetlistError(f"{cell}: {name} has no w or l") from None
            count = evaluate(parameters.get("m", "1"), scope)
            total += width * length * count * COX_FF_PER_UM2[model]
        elif model in cells:
            inner_ports = cells[model][0]
            if len(nodes) != len(inner_ports):
                raise NetlistError(f"{cell}: {name} has {len(nodes)} nodes, {model} has {len(inner_ports)} ports")
            inner = {key: evaluate(text, scope) for key, text in parameters.items()}
            count = inner.pop("m", 1.0)
            for node, inner_port in zip(nodes, inner_ports):
                if node == port:
                    total += count * gate_load_ff(cells, model, inner_port, inner, depth + 1)
        else:
            raise NetlistError(f"{cell}: {name} on {port} is a {model}, which no netlist defines")
    return total


def logic_port(macro_port):
    """Return the sar_ctrl port that drives a port of the analog macro."""
    match = re.fullmatch(r"(up|dn)_([pn])(\d)", macro_port)
    if match:
        return f"{match.group(1)}_{match.group(2)}[{match.group(3)}]"
    match = re.fullmatch(r"trim(\d)", macro_port)
    if match:
        return f"trim[{match.group(1)}]"
    if macro_port == "lownoise":
        return "lownoise_reg"
    return macro_port


def macro_loads(cells, top):
    """Return {sar_ctrl port: load fF} for every macro input that the logic drives."""
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports = cells[top][0]
    driven = [port for port in ports
              if port in ("sample", "park", "comp_en", "lownoise")
              or re.fullmatch(r"(up|dn)_[pn]\d|trim\d", port)]
    if len(driven) != 48:
        raise NetlistError(f"{top} has {len(driven)} of the 48 inputs that sar_ctrl drives")
    loads = {}
    for port in driven:
        gate = gate_load_ff(cells, top, port)
        if gate <= 0.0:
            raise NetlistError(f"{top}: no gate on {port}")
        loads[logic_port(port)] = gate + WIRE_FF
    return loads


def sdc_lines(loads):
    """Return set_load lines in pF, the Liberty unit of the platform."""
    return [f"set_load {loads[port] / 1000.0:.5f} [get_ports {{{port}}}]" for port in sorted(loads)]


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m nyala_sar.flow_loads TOP NETLIST...", file=sys.stderr)
        return 2
    try:
        loads = macro_loads(read_subcircuits(argv[2:]), argv[1].lower())
    except (OSError, NetlistError) as error:
        print(f"flow_loads: {error}", file=sys.stderr)
        return 1
    print("\n# Output loads: gate capacitance in the analog macro plus wire")
    for line in sdc_lines(loads):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
