"""Write the synthesised encoder as a SPICE subcircuit of sky130_fd_sc_hd cells.

Yosys's own write_spice takes each cell's port order from the view it read, which is not the
order of the kit's .subckt lines, so we connect by name from the JSON netlist instead.
"""
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(spice_library):
    ports = {}
    for line in Path(spice_library).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def bit_names(module):
    names = {0: "VSS", 1: "VDD", "0": "VSS", "1": "VDD"}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = f"{name.upper()}{index + port.get('offset', 0)}" if len(bits) > 1 else name.upper()
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if bit not in names:
                clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
                names[bit] = f"n{bit}" if net.get("hide_name") else f"{clean}_{index}"
    return names


def write(json_path, spice_library, top, out_path):
    design = json.loads(Path(json_path).read_text())
    module = design["modules"].get(top)
    if module is None:
        raise SystemExit(f"error: {json_path} has no module {top}")
    library = kit_ports(spice_library)
    names = bit_names(module)

    ports = []
    for name, port in module["ports"].items():
        ports += [names[bit] for bit in port["bits"]]
    lines = [f"* {top}, written by flow/write_spice.py from {Path(json_path).name}; do not edit",
             f".subckt {top} {' '.join(ports)} VDD VSS"]

    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            raise SystemExit(f"error: cell {name} is a {kind}, which the kit's SPICE library lacks")
        nodes = []
        for pin in library[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"error: pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(names[bits[0]])
            else:
                raise SystemExit(f"error: pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"X{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    Path(out_path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: write_spice.py NETLIST.json KIT_LIBRARY.spice TOP OUT.spice")
    write(*sys.argv[1:])
