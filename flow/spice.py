# ============================================================================
# spice.py: the flow's final netlist as a SPICE subcircuit
# ============================================================================
"""Writes sar_ctrl's routed gate netlist as the subcircuit sar_ctrl_gates.

The ports and their order are those of sar_ctrl_cosim. Each gate is the kit's sky130_fd_sc_hd
cell at transistor level, its subcircuit copied from the kit, with VPWR and VPB on VCCD and VGND
and VNB on VSSD. Each net carries its extracted wire capacitance to VSSD from the flow's SPEF.
"""

import argparse
import hashlib
import os
import re
import sys

# ---- ports of sar_ctrl_cosim, in order ----
PORTS = (["VCCD", "VSSD", "CLK", "RST_N", "START", "CMP", "SAMPLE", "CMP_CLK"]
         + ["B%d" % bit for bit in range(7, -1, -1)]
         + ["D%d" % bit for bit in range(7, -1, -1)]
         + ["EOC"])

# Verilog port bits to subcircuit ports
PORT_NODES = {name: name for name in ["CLK", "RST_N", "START", "CMP", "SAMPLE", "CMP_CLK", "EOC"]}
PORT_NODES.update({"B[%d]" % bit: "B%d" % bit for bit in range(8)})
PORT_NODES.update({"DOUT[%d]" % bit: "D%d" % bit for bit in range(8)})

SUPPLY_PINS = {"VPWR": "VCCD", "VPB": "VCCD", "VGND": "VSSD", "VNB": "VSSD"}

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# ---- Verilog ----
def read_verilog(path):
    """Instances of the module sar_ctrl: a list of (cell, name, {pin: net})."""
    with open(path) as f:
        text = f.read()
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)

    body = re.search(r"\bmodule\s+sar_ctrl\b(.*?)\bendmodule\b", text, flags=re.S)
    if body is None:
        raise NetlistError("%s: no module sar_ctrl" % path)
    body = body.group(1)
    if re.search(r"\bassign\b", body):
        raise NetlistError("%s: assign statements are not handled" % path)

    identifier = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
    instance = re.compile(r"(sky130_\w+)\s+(" + identifier + r")\s*\((.*?)\)\s*;", flags=re.S)
    connection = re.compile(r"\.(\w+)\s*\(\s*(" + identifier + r"(?:\s*\[\d+\])?)?\s*\)")
    instances = []
    for match in instance.finditer(body):
        cell, name, pins = match.group(1), match.group(2).strip(), match.group(3)
        nets = {}
        for pin, net in connection.findall(pins):
            nets[pin] = net.strip().replace(" ", "") if net else None
        instances.append((cell, name, nets))
    if not instances:
        raise NetlistError("%s: no cell instances" % path)
    return instances


def plain_name(name):
    """A Verilog identifier as written in the SPEF and without escapes."""
    return name[1:] if name.startswith("\\") else name


# ---- SPEF ----
def read_spef(path):
    """Total capacitance of each net in fF, by plain net name."""
    with open(path) as f:
        lines = f.read().splitlines()
    scale = None
    names = {}
    caps = {}
    in_map = False
    for line in lines:
        if line.startswith("*C_UNIT"):
            value, unit = line.split()[1:3]
            scale = float(value) * {"PF": 1e3, "FF": 1.0, "NF": 1e6}[unit.upper()]
        elif line.startswith("*NAME_MAP"):
            in_map = True
        elif in_map and line.startswith("*") and not line.startswith("*D_NET"):
            key, _, name = line.partition(" ")
            if key[1:].isdigit():
                names[key] = name.strip().replace("\\", "")
            else:
                in_map = False
        elif line.startswith("*D_NET"):
            in_map = False
            _, key, total = line.split()[:3]
            caps[names.get(key, key.replace("\\", ""))] = float(total)
    if scale is None or not caps:
        raise NetlistError("%s: no *C_UNIT or no *D_NET" % path)
    return {net: cap * scale for net, cap in caps.items()}


# ---- kit cells ----
def read_kit_cells(path, wanted):
    """The kit's subcircuit text and pin order of each wanted cell."""
    cells = {}
    with open(path) as f:
        lines = f.read().splitlines()
    current = None
    for line in lines:
        if line.lower().startswith(".subckt"):
            fields = line.split()
            current = fields[1] if fields[1] in wanted else None
            if current:
                cells[current] = {"pins": fields[2:], "lines": [line]}
        elif current:
            cells[current]["lines"].append(line)
            if line.lower().startswith(".ends"):
                current = None
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise NetlistError("%s: no subcircuit for %s" % (path, " ".join(missing)))
    return cells


# ---- nodes ----
class Nodes:
    """SPICE node names for Verilog nets: ports keep their own, the rest are made safe."""

    def __init__(self):
        self.names = dict(PORT_NODES)
        self.taken = set(PORTS)

    def node(self, net):
        net = plain_name(net)
        if net not in self.names:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
            candidate, count = base, 1
            while candidate in self.taken:
                count += 1
                candidate = "%s_%d" % (base, count)
            self.names[net] = candidate
            self.taken.add(candidate)
        return self.names[net]


# ---- writer ----
def write_subcircuit(verilog, spef, kit, command):
    instances = read_verilog(verilog)
    caps = read_spef(spef)
    cells = read_kit_cells(kit, {cell for cell, _, _ in instances})
    with open(verilog, "rb") as f:
        digest = hashlib.sha1(f.read()).hexdigest()

    nodes = Nodes()
    out = [
        "* " + "=" * 76,
        "* sar_ctrl_gates: sar_ctrl's routed netlist in the kit's cells",
        "* " + "=" * 76,
        "* Generated by `%s` (flow/spice.py): do not edit, regenerate." % command,
        "* From a run of flow/run.sh: its final netlist 6_final.v, sha1",
        "* %s, and the extracted wiring 6_final.spef." % digest,
        "* Gates are the kit's sky130_fd_sc_hd cells, copied below; VPWR and VPB on VCCD, VGND",
        "* and VNB on VSSD. Each net's wire capacitance, coupling included, goes to VSSD.",
        "* Tap, decap and fill cells are not in the netlist.",
        "",
        ".subckt sar_ctrl_gates " + " ".join(PORTS),
        "",
        "* ---- gates ----",
    ]

    used = set()
    for cell, name, nets in instances:
        terminals = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif nets.get(pin):
                terminals.append(nodes.node(nets[pin]))
            else:
                terminals.append(nodes.node("%s.%s.open" % (plain_name(name), pin)))
        unknown = set(nets) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError("%s %s: pins %s not in the kit's subcircuit"
                               % (cell, name, " ".join(sorted(unknown))))
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", plain_name(name))
        if instance in used:
            raise NetlistError("two instances named %s" % instance)
        used.add(instance)
        out.append(" ".join([instance] + terminals + [cell]))

    connected = {plain_name(net) for _, _, nets in instances for net in nets.values() if net}
    missing = sorted(set(PORT_NODES) - connected)
    if missing:
        raise NetlistError("%s: ports with no gate: %s" % (verilog, " ".join(missing)))

    out += ["", "* ---- wire capacitance, fF ----"]
    for net in sorted(caps, key=lambda net: nodes.node(net)):
        if caps[net] > 0.0:
            node = nodes.node(net)
            out.append("CW_%s %s VSSD %.3ff" % (node, node, caps[net]))

    out += ["", ".ends sar_ctrl_gates", "", "* ---- the kit's cells ----"]
    for cell in sorted(cells):
        out += [""] + cells[cell]["lines"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="the flow's 6_final.v")
    parser.add_argument("spef", help="the flow's 6_final.spef")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--command", default="make flow-netlist",
                        help="the command named in the header")
    args = parser.parse_args()

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)
    try:
        text = write_subcircuit(args.verilog, args.spef, kit, args.command)
    except (NetlistError, OSError) as error:
        print("spice.py: ERROR: %s" % error, file=sys.stderr)
        return 1
    with open(args.output, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
