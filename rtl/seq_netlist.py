"""SPICE netlist of the synthesised sequencer, on the kit's sky130_fd_sc_hd subcircuits.

Yosys's own write_spice orders pins as the Verilog module and knows no supplies, so this
takes each cell's pin order from the kit's SPICE and ties VPWR and VPB to vdd and VGND
and VNB to vss. The gates that drive the array, the detector and the encoder are placed in
the RTL at their final drive, so every cell is written as Yosys left it.

python3 rtl/seq_netlist.py build/logic/tcam_seq.json build/logic/tcam_seq.spice
"""
import json
import os
import pathlib
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise RuntimeError(f"kit standard-cell SPICE not found: {path}")
    return path


def kit_pins(path):
    pins = {}
    text = path.read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I):
        pins[match.group(1)] = match.group(2).split()
    return pins


def node_name(name, index, width):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return f"{base}{index}" if width > 1 else base


def convert(module, pins):
    """Return (port names, instance lines, cell types used) for one Yosys JSON module."""
    names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                # ports win over other public aliases of the same bit
                if bit not in names or name in module["ports"]:
                    names[bit] = node_name(name, i, width)

    def net(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit!r} on a cell pin; run hilomap before writing")
        return names.get(bit, f"n{bit}")

    ports = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        ports += [node_name(name, i, width) for i in range(width)]

    lines, used = [], set()
    for cname, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        conn = cell["connections"]
        if kind not in pins:
            raise KeyError(f"cell {kind} has no subcircuit in the kit's SPICE")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in conn:
                nodes.append(net(conn[pin][0]))
            elif kind.startswith("sky130_fd_sc_hd__conb_"):
                # the unused side of a tie cell
                nodes.append(f"open_{len(lines)}_{pin.lower()}")
            else:
                raise KeyError(f"{cname}: pin {pin} of {kind} is not connected")
        lines.append(f"X{len(lines) + 1} {' '.join(nodes)} {kind}")
        used.add(kind)
    return ports, lines, used


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    source, target = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    design = json.loads(source.read_text())
    module = design["modules"].get("tcam_seq")
    if module is None:
        sys.exit(f"{source}: no module tcam_seq")
    ports, lines, used = convert(module, kit_pins(kit_spice()))
    text = ["* Sequencer on sky130_fd_sc_hd cells, written by rtl/seq_netlist.py from the Yosys netlist",
            f".subckt tcam_seq {' '.join(ports)} vdd vss"]
    text += lines
    text += [".ends", ""]
    target.write_text("\n".join(text))
    (target.with_suffix(".cells")).write_text("\n".join(sorted(used)) + "\n")
    print(f"{target}: {len(lines)} cells of {len(used)} kinds")


if __name__ == "__main__":
    main(sys.argv)
