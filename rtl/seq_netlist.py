"""SPICE netlist of the sequencer on the kit's sky130_fd_sc_hd subcircuits.

Yosys's own write_spice orders pins as the Verilog module and knows no supplies, so this
takes each cell's pin order from the kit's SPICE and ties VPWR and VPB to vdd and VGND
and VNB to vss. The gates that drive the array, the detector and the encoder are placed in
the RTL at their final drive, and the flow leaves them as they are.

The routed netlist is read from the flow's write_verilog, and each net's wire capacitance
from the SPEF of the routed design, lumped to ground on the net. Tap and fill cells hold
no device in the kit's SPICE and are left out. Decap cells are kept, because they leak in
power-down and the sleep rows must see that current (the flow's fill list has none).

python3 rtl/seq_netlist.py build/logic/tcam_seq.json build/logic/tcam_seq.spice
python3 rtl/seq_netlist.py ROUTED.v ROUTED.spef build/flow/tcam_seq.spice
"""
import json
import os
import pathlib
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
RTL = pathlib.Path(__file__).resolve().parent / "tcam_seq.sv"
FARADS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise RuntimeError(f"kit standard-cell SPICE not found: {path}")
    return path


def kit_cells(text):
    """Pin order and device count of every subcircuit."""
    pins, devices = {}, {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text.replace("\n+", " "),
                             re.M | re.I | re.S):
        pins[match.group(1)] = match.group(2).split()
        devices[match.group(1)] = len(re.findall(r"^\s*[XMRCD]", match.group(3), re.M | re.I))
    return pins, devices


def unescape(name):
    name = name.strip()
    return name[1:] if name.startswith("\\") else name.replace("\\", "")


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"\1", name))


def bits(name, width):
    return [f"{name}[{i}]" for i in range(width)] if width > 1 else [name]


# readers: (ports, instances as (name, cell, {pin: net}))

def read_json(module):
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                # ports win over other public aliases of the same bit
                if bit not in names or name in module["ports"]:
                    names[bit] = bits(name.lstrip("\\"), len(net["bits"]))[i]

    def net(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit!r} on a cell pin; run hilomap before writing")
        return names.get(bit, f"n{bit}")

    ports = [b for name, port in module["ports"].items() for b in bits(name.lstrip("\\"), len(port["bits"]))]
    instances = [(name, cell["type"], {pin: net(c[0]) for pin, c in cell["connections"].items()})
                 for name, cell in module["cells"].items()]
    return ports, instances


def rtl_ports(text):
    header = re.search(r"\bmodule\s+tcam_seq\s*\((.*?)\);", text, re.S)
    if not header:
        raise ValueError("no module tcam_seq in the RTL")
    ports = []
    for msb, lsb, name in re.findall(r"\b(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)",
                                     header.group(1)):
        ports += [f"{name}[{i}]" for i in range(int(lsb), int(msb) + 1)] if msb else [name]
    return ports


def read_verilog(text, order):
    """The flow's flat netlist, with its ports in the RTL's order, which the benches use."""
    body = re.search(r"\bmodule\s+tcam_seq\s*\(.*?\);(.*)\bendmodule", re.sub(r"//.*", "", text), re.S)
    if not body:
        raise ValueError("no module tcam_seq in the routed netlist")
    ports, instances = [], []
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        declared = re.fullmatch(r"(input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*(\\\S+|\w+)", statement)
        cell = re.fullmatch(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not statement or declared and declared.group(1) == "wire":
            continue
        if declared:
            width = int(declared.group(2)) - int(declared.group(3)) + 1 if declared.group(2) else 1
            ports += bits(unescape(declared.group(4)), width)
        elif cell:
            pins = re.findall(r"\.(\w+)\(([^()]*)\)", cell.group(3))
            instances.append((unescape(cell.group(2)), cell.group(1),
                              {pin: unescape(net) for pin, net in pins if net.strip()}))
        else:
            raise ValueError(f"unexpected statement in the routed netlist: {statement[:60]!r}")
    if sorted(order) != sorted(ports):
        raise ValueError("the routed netlist's ports differ from the RTL's")
    return order, instances


def read_spef(text):
    """Total capacitance of each net in farads."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not unit or unit.group(2).upper() not in FARADS:
        raise ValueError("SPEF without a capacitance unit")
    scale = float(unit.group(1)) * FARADS[unit.group(2).upper()]
    names = dict(re.findall(r"^\*(\d+)\s+(\S+)\s*$", text, re.M))
    wires = {}
    for ref, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        if ref.startswith("*") and ref[1:] not in names:
            raise ValueError(f"SPEF net {ref} is not in its name map")
        wires[unescape(names.get(ref[1:], ref))] = float(total) * scale
    if not wires:
        raise ValueError("SPEF without nets")
    return wires


def convert(ports, instances, pins, devices, wires=None):
    """Return (instance and capacitor lines, cell types used, cell types left out)."""
    nodes = {}

    def place(net):
        name = node(net)
        if nodes.setdefault(name, net) != net:
            raise ValueError(f"nets {nodes[name]} and {net} both map to node {name}")
        return name

    for port in ports:
        place(port)
    lines, used, left, pins_on = [], set(), set(), {port: 1 for port in ports}
    for name, kind, conn in sorted(instances):
        if kind not in pins:
            raise KeyError(f"cell {kind} has no subcircuit in the kit's SPICE")
        if devices[kind] == 0:
            left.add(kind)
            continue
        terminals = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                terminals.append(SUPPLY[pin])
            elif pin in conn:
                terminals.append(place(conn[pin]))
                pins_on[conn[pin]] = pins_on.get(conn[pin], 0) + 1
            elif kind.startswith("sky130_fd_sc_hd__conb_"):
                # the unused side of a tie cell
                terminals.append(f"open_{len(lines)}_{pin.lower()}")
            else:
                raise KeyError(f"{name}: pin {pin} of {kind} is not connected")
        lines.append(f"X{len(lines) + 1} {' '.join(terminals)} {kind}")
        used.add(kind)

    if wires is not None:
        lines.append("* wire capacitance of each routed net, lumped to ground")
        for index, net in enumerate(sorted(wires), 1):
            if net not in pins_on:
                raise ValueError(f"SPEF net {net} is not in the netlist")
            lines.append(f"Cw{index} {place(net)} vss {wires[net] * 1e15:.4g}f")
        unrouted = [net for net, count in pins_on.items() if count > 1 and net not in wires]
        if unrouted:
            raise ValueError(f"no wiring in the SPEF for {', '.join(sorted(unrouted))}")
    return lines, used, left


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    sources, target = [pathlib.Path(a) for a in argv[1:-1]], pathlib.Path(argv[-1])
    if len(sources) == 1:
        module = json.loads(sources[0].read_text())["modules"].get("tcam_seq")
        if module is None:
            sys.exit(f"{sources[0]}: no module tcam_seq")
        ports, instances = read_json(module)
        wires, title = None, "Sequencer on sky130_fd_sc_hd cells, written by rtl/seq_netlist.py from the Yosys netlist"
    else:
        ports, instances = read_verilog(sources[0].read_text(), rtl_ports(RTL.read_text()))
        wires = read_spef(sources[1].read_text())
        title = ("Routed sequencer on sky130_fd_sc_hd cells with its wire capacitance, written by "
                 "rtl/seq_netlist.py from the flow's netlist and SPEF")
    pins, devices = kit_cells(kit_spice().read_text())
    lines, used, left = convert(ports, instances, pins, devices, wires)
    text = [f"* {title}"]
    if left:
        text.append(f"* left out, no device in the kit's SPICE: {' '.join(sorted(left))}")
    text += [f".subckt tcam_seq {' '.join(node(p) for p in ports)} vdd vss"] + lines + [".ends", ""]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text))
    target.with_suffix(".cells").write_text("\n".join(sorted(used)) + "\n")
    cells = sum(1 for line in lines if line.startswith("X"))
    print(f"{target}: {cells} cells of {len(used)} kinds, {len(lines) - cells - bool(wires)} wire loads")


if __name__ == "__main__":
    main(sys.argv)
