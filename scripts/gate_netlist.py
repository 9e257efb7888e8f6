#!/usr/bin/env python3
"""Controller gate netlist to SPICE"""

import argparse
import re
import sys

# Keep the port order of the behavioural controller's subcircuit. OpenROAD's write_cdl
# lists the ports in its own order and keeps escaped bus names such as mode\[0\].
PORTS = ("TCK", "TDI", "TMODE", "EN", "READY",
         "CTL_INJ", "CTL_CHOP", "CTL_TOUT", "CTL_TLOOP", "VDD", "VSS")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "SUM", "COUT", "HI", "LO", "GCLK"}


class NetlistError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    pattern = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bBhHdD][0-9a-fA-F_xXzZ]+|[(),;.]|\S")
    for match in pattern.finditer(text):
        token = match.group(0)
        yield token[1:] if token.startswith("\\") else token


def read_verilog(text):
    statements = []
    current = []
    for token in tokens(strip_comments(text)):
        if token == ";":
            statements.append(current)
            current = []
        elif token == "endmodule":
            statements.append(["endmodule"])
        else:
            current.append(token)
    modules = [statement for statement in statements if statement and statement[0] == "module"]
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name = modules[0][1]
    ports = [token for token in modules[0][2:] if token not in "(),"]

    instances = []
    for statement in statements:
        if not statement or statement[0] in ("module", "endmodule", "input", "output", "inout", "wire"):
            continue
        if statement[0] == "assign":
            raise NetlistError("the netlist holds an assign, which has no cell")
        if len(statement) < 3 or statement[2] != "(":
            raise NetlistError(f"cannot read the statement {' '.join(statement[:6])}")
        cell, instance = statement[0], statement[1]
        pins = {}
        body = statement[3:-1]
        index = 0
        while index < len(body):
            if body[index] == ",":
                index += 1
                continue
            if body[index] != "." or body[index + 2] != "(":
                raise NetlistError(f"cannot read the pins of {instance}")
            pin = body[index + 1]
            if body[index + 3] == ")":
                index += 4
                continue
            net = body[index + 3]
            if body[index + 4] != ")":
                raise NetlistError(f"pin {pin} of {instance} is not one net")
            if "'" in net:
                raise NetlistError(f"pin {pin} of {instance} is tied to a constant")
            pins[pin] = net
            index += 5
        instances.append((cell, instance, pins))
    return name, ports, instances


def read_cells(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = {"pins": [field for field in fields[2:] if "=" not in field], "body": []}
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current]["body"].append(fields)
    return cells


def spice_name(net, names):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    if names.setdefault(name, net) != net:
        raise NetlistError(f"nets {names[name]} and {net} both map to {name}")
    return name


def convert(verilog_text, cells_text, source):
    module, ports, instances = read_verilog(verilog_text)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"{module} has the ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    cells = read_cells(cells_text)

    # Map each instance onto its cell's pin order
    names = {}
    instance_names = {}
    lines = []
    used = []
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"no SPICE cell {cell} for {instance}")
        unknown = set(pins) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"{instance} connects {', '.join(sorted(unknown))}, which {cell} lacks")
        nets = []
        for pin in cells[cell]["pins"]:
            if pin in pins:
                nets.append(spice_name(pins[pin], names))
            elif pin in OUTPUT_PINS:
                nets.append(spice_name(f"open_{instance}_{pin}", names))
            else:
                raise NetlistError(f"input {pin} of {instance} is not connected")
        lines.append(" ".join([spice_name("x" + instance, instance_names)] + nets + [cell]))
        if cell not in used:
            used.append(cell)

    # Write the controller, then each cell it uses
    output = [f"* Test controller gates, generated by scripts/gate_netlist.py from {source}",
              "* Do not edit: make flow writes it again. The cells are the kit's, copied as they stand,",
              "* and signoff puts its own copy of each kit cell in their place.", "",
              f".subckt test_controller {' '.join(PORTS)}"]
    output += lines
    output += [".ends test_controller", ""]
    for cell in used:
        output.append(f".subckt {cell} {' '.join(cells[cell]['pins'])}")
        output += [" ".join(fields) for fields in cells[cell]["body"]]
        output += [f".ends {cell}", ""]
    return "\n".join(output), len(instances), len(used)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("cells")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.verilog) as handle:
            verilog_text = handle.read()
        with open(arguments.cells) as handle:
            cells_text = handle.read()
        text, count, kinds = convert(verilog_text, cells_text, arguments.verilog)
    except (OSError, NetlistError) as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"gate_netlist: {count} instances of {kinds} cells into {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
