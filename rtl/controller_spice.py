#!/usr/bin/env python3
"""Routed controller netlist to kit-cell SPICE"""

import json
import math
import re
import sys

# Name the ports as the level above does
SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VIN", "VPWR": "VIN"}
PORT_NAMES = {"clk": "CLK_CTL", "rst_n": "RST_N", "up": "UP"}
THERM_BITS = 32
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PINS = ("HI", "LO")
CAPACITANCE_UNITS = {"PF": 1e3, "FF": 1.0}


def fail(message):
    print(f"controller_spice: {message}", file=sys.stderr)
    sys.exit(1)


def read_kit(spice_path):
    """Read each kit cell's pin order and device count from the kit SPICE file."""
    orders = {}
    devices = {}
    current = None
    continued = False
    try:
        lines = open(spice_path).read().splitlines()
    except OSError as error:
        fail(f"cannot read {spice_path}: {error}")
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            orders[current] = [w for w in words[2:] if "=" not in w]
            devices[current] = 0
            continued = True
        elif head == "+" and current is not None and continued:
            orders[current] += [w for w in words[1:] if "=" not in w]
        elif head == ".ends":
            current = None
        else:
            continued = False
            if current is not None and head[0] in "xmrcdq":
                devices[current] += 1
    if not orders:
        fail(f"no .subckt found in {spice_path}")
    return orders, devices


def kit_pin_orders(spice_path):
    return read_kit(spice_path)[0]


def port_name(name, index, width):
    """Map an RTL port bit to its SPICE port name."""
    base = re.sub(r"\[\d+\]$", "", name)
    match = re.search(r"\[(\d+)\]$", name)
    if match:
        index = int(match.group(1))
    elif width == 1 and base == "therm":
        fail(f"therm bit without index: {name}")
    if base == "therm":
        return f"THERM{index}"
    if base in PORT_NAMES and width == 1:
        return PORT_NAMES[base]
    fail(f"unexpected port {name}")


def load_design(json_path, top="ldo_controller"):
    """Read the yosys JSON netlist: ports, cells and net names."""
    try:
        design = json.load(open(json_path))
        module = design["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read module {top} from {json_path}: {error}")
    names = {}
    directions = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                fail(f"port {name} is tied to constant {bit}")
            names[bit] = port_name(name, index, width)
            directions[names[bit]] = port["direction"]
    expected = {"CLK_CTL", "RST_N", "UP"} | {f"THERM{i}" for i in range(THERM_BITS)}
    if set(names.values()) != expected:
        fail(f"ports differ from {sorted(expected)}: {sorted(names.values())}")
    return module, names, directions


def net_of(bit, names):
    if not isinstance(bit, int):
        fail(f"constant {bit} on a cell pin; tie cells should have removed it")
    return names.get(bit, f"n{bit}")


def unescape(name):
    return name.replace("\\", "")


def bit_names(module):
    """Name every net bit as the routed netlist and its parasitics do."""
    named = {}
    for name, net in module["netnames"].items():
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                named.setdefault(bit, set()).add(name if len(bits) == 1 else f"{name}[{index}]")
    return named


def read_spef(spef_path):
    """Total capacitance of each net in the parasitics file, in fF."""
    try:
        text = open(spef_path).read()
    except OSError as error:
        fail(f"cannot read {spef_path}: {error}")
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in CAPACITANCE_UNITS:
        fail(f"{spef_path}: no capacitance unit in PF or FF")
    scale = float(unit.group(1)) * CAPACITANCE_UNITS[unit.group(2).upper()]
    aliases = {f"*{m.group(1)}": m.group(2)
               for m in re.finditer(r"^\*(\d+)\s+(\S+)\s*$", text[:text.find("*D_NET")], re.M)}
    caps = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M):
        name = unescape(aliases.get(match.group(1), match.group(1)))
        try:
            value = float(match.group(2)) * scale
        except ValueError:
            fail(f"{spef_path}: net {name} has capacitance {match.group(2)!r}")
        if not math.isfinite(value) or value < 0:
            fail(f"{spef_path}: net {name} has capacitance {value}")
        caps[name] = value
    if not caps:
        fail(f"{spef_path}: no net parasitics")
    return caps


def net_capacitances(module, spef_caps):
    """Routed capacitance of each net bit that a cell pin touches, in fF."""
    named = bit_names(module)
    drivers = {}
    used = set()
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            for bit in bits:
                used.add(bit)
                if cell["port_directions"][pin] == "output":
                    drivers[bit] = cell["type"]
    caps = {}
    missing = []
    for bit in sorted(b for b in used if isinstance(b, int)):
        found = [spef_caps[n] for n in named.get(bit, ()) if n in spef_caps]
        if found:
            caps[bit] = found[0]
        elif drivers.get(bit) != TIE_CELL:
            missing.append(sorted(named.get(bit, {f"bit {bit}"}))[0])
    if missing:
        fail(f"nets without parasitics: {' '.join(missing)}")
    return caps


def physical_cells(def_path, orders, devices):
    """Count the layout's cells without signal pins, split by whether they hold devices."""
    try:
        text = open(def_path).read()
    except OSError as error:
        fail(f"cannot read {def_path}: {error}")
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        fail(f"{def_path}: no COMPONENTS section")
    components = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.M)
    if len(components) != int(section.group(1)):
        fail(f"{def_path}: {len(components)} components listed, {section.group(1)} declared")
    with_devices = []
    without = {}
    signal_cells = 0
    for name, master in components:
        if master not in orders:
            fail(f"{def_path}: {master} has no SPICE model in the kit")
        if set(orders[master]) - set(SUPPLY_PINS):
            signal_cells += 1
        elif devices[master]:
            with_devices.append((unescape(name), master))
        else:
            without[master] = without.get(master, 0) + 1
    return signal_cells, with_devices, without


def connections(module, names, orders):
    """List each instance with its nets in kit pin order."""
    instances = []
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if not kind.startswith("sky130_fd_sc_hd__"):
            fail(f"cell {cell_name} is {kind}, not a sky130_fd_sc_hd cell")
        if kind not in orders:
            fail(f"cell {kind} has no SPICE model in the kit")
        nets = []
        for pin in orders[kind]:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"pin {pin} of {cell_name} has {len(bits)} bits")
                nets.append(net_of(bits[0], names))
            elif kind == TIE_CELL and pin in TIE_PINS:
                nets.append(f"open_X{index}_{pin}")
            else:
                fail(f"pin {pin} of {kind} is not connected in {cell_name}")
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            fail(f"pins {sorted(extra)} of {cell_name} are not in the kit model of {kind}")
        instances.append((f"X{index}", kind, nets, cell))
    return instances


def sinks_by_net(module, names):
    """List the input pins on each net, with their cell type and pin."""
    sinks = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                sinks.setdefault(net_of(bits[0], names), []).append((cell["type"], pin))
    return sinks


def write_cells(module, names, orders, devices, caps, physical, out_path):
    instances = connections(module, names, orders)
    signal_cells, decaps, without = physical
    if signal_cells != len(instances):
        fail(f"the layout holds {signal_cells} cells with signal pins, the netlist {len(instances)}")
    nets = {net_of(bit, names): cap for bit, cap in caps.items()}
    ports = ["CLK_CTL", "RST_N", "UP"] + [f"THERM{i}" for i in range(THERM_BITS)] + ["VIN", "VSS"]
    skipped = ", ".join(f"{count} {master}" for master, count in sorted(without.items())) or "none"
    lines = [
        "* Loop controller as kit cells",
        "* Generated by rtl/controller_spice.py from the routed controller",
        "* (build/controller/ldo_controller_routed.v, .spef and .def, `make controller`);",
        "* do not edit. The kit's cell subcircuits are supplied by the deck.",
        "",
        ".subckt ldo_controller_cells " + " ".join(ports),
        "",
        "* Place the routed cells",
    ]
    for instance, kind, pins, _ in instances:
        lines.append(f"{instance} {' '.join(pins)} {kind}")
    lines += ["", f"* Place the layout's decoupling cells (cells without devices left out: {skipped})"]
    for index, (_, master) in enumerate(decaps):
        pins = " ".join(SUPPLY_PINS[p] for p in orders[master])
        lines.append(f"Xdecap{index} {pins} {master}")
    lines += ["", "* Load each net with its routed capacitance (SPEF total, to VSS)"]
    for net in sorted(nets):
        lines.append(f"Cwire_{net} {net} VSS {nets[net]:.3f}f")
    lines += ["", ".ends ldo_controller_cells", ""]
    open(out_path, "w").write("\n".join(lines))
    print(f"controller_spice: {len(instances)} cells, {len(decaps)} decoupling cells, "
          f"{len(nets)} routed nets -> {out_path}")


def main(argv):
    if len(argv) != 6:
        fail("usage: controller_spice.py ROUTED.json ROUTED.spef ROUTED.def KIT.spice OUT.sp")
    module, names, _ = load_design(argv[1])
    orders, devices = read_kit(argv[4])
    caps = net_capacitances(module, read_spef(argv[2]))
    physical = physical_cells(argv[3], orders, devices)
    write_cells(module, names, orders, devices, caps, physical, argv[5])


if __name__ == "__main__":
    main(sys.argv)
