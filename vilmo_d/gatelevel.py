# ---------------------------------------------------------------------------
# gatelevel.py   synthesised controller to a SPICE subcircuit
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
LIBERTY   = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

INPUTS  = ["clk", "rst_n", "below", "far_below", "far_above"]
OUTPUTS = [f"C{i}" for i in range(63, -1, -1)] + [f"F{j}" for j in range(14, -1, -1)]
PORTS   = ["VPWR", "VGND"] + INPUTS + OUTPUTS
SUPPLY  = ("VPWR", "VGND")

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN      = re.compile(r"\.(\w+)\(\s*([^)]*?)\s*\)")
ASSIGN   = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)


def net_name(verilog):
    """SPICE node of a Verilog net or constant."""
    verilog = verilog.strip().lstrip("\\")
    if re.fullmatch(r"1'[bh][xXzZ]", verilog):
        raise ValueError(f"undriven constant {verilog} in the netlist")
    if verilog in ("1'h0", "1'b0"):
        return "VGND"
    if verilog in ("1'h1", "1'b1"):
        return "VPWR"
    match = re.fullmatch(r"(coarse|fine)\[(\d+)\]", verilog)
    if match:
        return ("C" if match.group(1) == "coarse" else "F") + match.group(2)
    return re.sub(r"[\[\]]", "_", verilog).strip("_")


def cell_pins(kit_text):
    pins = {}
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", kit_text, re.S | re.M | re.I):
        name = match.group(1)
        pins[name] = match.group(2).split()
        bodies[name] = match.group(0)
    return pins, bodies


def cell_outputs(liberty_text):
    """Output pins of every cell in a Liberty file."""
    outputs = {}
    cell = None
    pin = None
    for line in liberty_text.splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
        if match:
            cell = match.group(1)
            outputs[cell] = set()
            continue
        match = re.match(r'\s*pin\s*\(\s*"?([\w]+)"?\s*\)', line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell and pin and match.group(1) == "output":
            outputs[cell].add(pin)
    return outputs


def check_connectivity(instances, outputs):
    """Every net read is driven once, and every output port is driven.

    A net with only gates on it floats in the transistor netlist, where ngspice
    settles it through leakage alone and reports nothing.
    """
    drivers = {net: ["port"] for net in INPUTS + list(SUPPLY)}
    readers = {}
    for instance, cell, connections in instances:
        if cell not in outputs or not outputs[cell]:
            raise ValueError(f"cell {cell} has no output pin in the Liberty")
        for pin, net in connections.items():
            if pin in outputs[cell]:
                drivers.setdefault(net, []).append(instance)
            else:
                readers.setdefault(net, []).append(instance)

    problems = []
    for net, names in sorted(drivers.items()):
        if len(names) > 1 and net not in SUPPLY:
            problems.append(f"net {net} has {len(names)} drivers: {' '.join(names)}")
    for net, names in sorted(readers.items()):
        if net not in drivers:
            problems.append(f"net {net} is read by {' '.join(names[:4])} and driven by no cell")
    for port in OUTPUTS:
        if port not in drivers:
            problems.append(f"output {port} is driven by no cell")
    if problems:
        raise ValueError("floating or contended nets:\n  " + "\n  ".join(problems))


def convert(netlist_text, kit_text, liberty_text=None):
    pins, bodies = cell_pins(kit_text)
    outputs = cell_outputs(liberty_text if liberty_text is not None else LIBERTY.read_text())

    # assigns become aliases of their driver
    alias = {}
    for target, source in ASSIGN.findall(netlist_text):
        alias[net_name(target)] = net_name(source)

    def resolve(node):
        seen = set()
        while node in alias and node not in seen:
            seen.add(node)
            node = alias[node]
        return node

    lines = []
    used = []
    instances = []
    for cell, instance, body in INSTANCE.findall(netlist_text):
        if cell not in pins:
            raise ValueError(f"cell {cell} is not in the kit's SPICE")
        connections = {pin: resolve(net_name(net)) for pin, net in PIN.findall(body)}
        instances.append((instance, cell, connections))
        nodes = []
        for pin in pins[cell]:
            if pin in ("VPWR", "VPB"):
                nodes.append("VPWR")
            elif pin in ("VGND", "VNB"):
                nodes.append("VGND")
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                raise ValueError(f"pin {pin} of {instance} is not connected")
        lines.append(f"x{net_name(instance)} {' '.join(nodes)} {cell}")
        if cell not in used:
            used.append(cell)

    # output ports driven through an assign get a zero-length tie by alias
    ties = []
    for port in PORTS:
        if port in alias:
            ties.append((port, resolve(port)))
    if ties:
        raise ValueError(f"ports driven by assigns: {ties}")
    check_connectivity(instances, outputs)

    header = ["* Generated by vilmo_d/gatelevel.py from build/vilmo_d/vilmo_d_ctrl.gl.v:",
              "* subcircuit vilmo_d_ctrl, the synthesised controller on the cells' transistors,",
              "* with the cells' subcircuits of the kit's sky130_fd_sc_hd.spice"]
    cells = [bodies[cell] for cell in used]
    top = [f".subckt vilmo_d_ctrl {' '.join(PORTS)}", *lines, ".ends vilmo_d_ctrl"]
    return "\n".join(header + [""] + cells + [""] + top) + "\n", len(lines), used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vilmo_d.gatelevel")
    parser.add_argument("netlist", nargs="?", default=ROOT / "build/vilmo_d/vilmo_d_ctrl.gl.v", type=Path)
    parser.add_argument("output", nargs="?", default=ROOT / "build/vilmo_d/vilmo_d_ctrl_gl.spice", type=Path)
    args = parser.parse_args(argv)

    text, count, used = convert(args.netlist.read_text(), KIT_SPICE.read_text())
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    registers = sum(1 for line in text.splitlines()
                    if line.startswith("x") and re.search(r"__df\w+$", line))
    print(f"cells = {count}")
    print(f"registers = {registers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
