import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from rubtsense import spef

TOP = "rubtsense_ctrl"
SUPPLY, GROUND = "VDD", "VSS"
DOMAINS = ("clk", "ptat", "comp", "ripple")
CLOCK_PORTS = {"CLK": "clk", "PTAT_CLK": "ptat", "COMP_CLK": "comp"}
CLOCK_PINS = {"CLK", "GATE", "GATE_N"}
# The RTL's port order, which the benches instantiate by. The flow writes its ports sorted.
PORT_ORDER = ("CLK", "RST_N", "START", "NSEL", "PTAT_CLK", "COMP_CLK", "REG_EN", "PTAT_RUN", "COMP_RUN", "DONE", "ERR", "CODE")


class NetlistError(RuntimeError):
    pass


# KIT FILES
def cell_pins(spice_text):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    lines = spice_text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def cell_areas(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{\s*area\s*:\s*([\d.eE+-]+)", text)}


# NETS
def spice_name(name, index, width):
    name = re.sub(r"\[(\d+)\]$", r"_\1", name.lstrip("\\"))
    if width > 1:
        name = f"{name}{index}" if name.isupper() else f"{name}_{index}"
    return re.sub(r"[^\w]", "_", name)


def net_names(module):
    """One SPICE name for every bit: the port's, else the shortest visible name, else n<bit>."""
    names = {}
    for port, body in module["ports"].items():
        for index, bit in enumerate(body["bits"]):
            names[bit] = spice_name(port, index, len(body["bits"]))
    candidates = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), len(item[0]), item[0]))
    taken = {name.upper() for name in names.values()}
    for name, body in candidates:
        if body.get("hide_name", 0):
            continue
        for index, bit in enumerate(body["bits"]):
            if isinstance(bit, int) and bit not in names:
                candidate = spice_name(name, index, len(body["bits"]))
                if candidate.upper() in taken:
                    continue
                names[bit] = candidate
                taken.add(candidate.upper())
    return names


def routed_capacitances(module, capacitances):
    """Wire capacitance of every bit from the routed SPEF, found under any of the bit's names."""
    found = {}
    for name, body in [*module["ports"].items(), *module["netnames"].items()]:
        bits = body["bits"]
        offset = body.get("offset", 0)
        base = name.lstrip("\\")
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in found:
                continue
            if len(bits) == 1:
                key = base
            else:
                position = offset + (len(bits) - 1 - index if body.get("upto") else index)
                key = f"{base}[{position}]"
            if key in capacitances:
                found[bit] = capacitances[key]
    return found


def physical_only(cell):
    """Fill, tap and decap cells connect no signal, so they carry no state and no load."""
    return not any(bits for bits in cell["connections"].values())


# DOMAINS
def domains(module):
    """Clock domain of every cell: sequential cells by the source of their clock, logic by
    the sequential cells it feeds, and what feeds only outputs by its first input's driver."""
    cells = module["cells"]
    drivers = {}
    for name, cell in cells.items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output":
                for bit in bits:
                    drivers[bit] = (name, pin)
    port_of = {bit: port for port, body in module["ports"].items() for bit in body["bits"]}

    def sequential(cell):
        return any(pin in CLOCK_PINS for pin in cell["connections"])

    def clock_pin(cell):
        return next(pin for pin in ("CLK", "GATE", "GATE_N") if pin in cell["connections"])

    def clock_source(bit, path, depth=0):
        """Domain reached by tracing a clock net back, and the cells on the way. A stage
        clocked by another flip-flop joins the domain its chain starts in, except that the
        stages above COMP_CLK form the ripple domain."""
        for _ in range(len(cells) + 1):
            if bit in port_of:
                port = port_of[bit]
                if port not in CLOCK_PORTS:
                    raise NetlistError(f"a clock pin is driven from the input {port}")
                return CLOCK_PORTS[port]
            if bit not in drivers:
                raise NetlistError(f"clock net bit {bit} has no driver")
            name, _ = drivers[bit]
            cell = cells[name]
            if cell["type"].startswith(("sg13g2_inv", "sg13g2_buf")):
                path.append(name)
                bit = cell["connections"]["A"][0]
            elif cell["type"].startswith("sg13g2_and2"):
                # the flow's clock AND takes the clock on A
                path.append(name)
                bit = cell["connections"]["A"][0]
            elif cell["type"].startswith(("sg13g2_lgcp", "sg13g2_slgcp")):
                path.append(name)
                bit = cell["connections"]["CLK"][0]
            elif sequential(cell):
                if depth > len(cells):
                    raise NetlistError("a ripple chain loops")
                root = clock_source(cell["connections"][clock_pin(cell)][0], [], depth + 1)
                return "ripple" if root in ("comp", "ripple") else root
            else:
                raise NetlistError(f"clock net bit {bit} is driven by {cell['type']}")
        raise NetlistError("a clock net loops")

    domain = {}
    for name, cell in cells.items():
        if sequential(cell):
            path = []
            found = clock_source(cell["connections"][clock_pin(cell)][0], path)
            domain[name] = found
            for step in path:
                domain.setdefault(step, found)

    # logic by the sequential cells it feeds
    for order in DOMAINS:
        for name, cell in cells.items():
            if domain.get(name) != order or not sequential(cell):
                continue
            queue = [bit for pin, bits in cell["connections"].items() if cell["port_directions"][pin] == "input" and pin not in CLOCK_PINS for bit in bits]
            while queue:
                bit = queue.pop()
                if bit not in drivers:
                    continue
                driver, _ = drivers[bit]
                if driver in domain:
                    continue
                domain[driver] = order
                body = cells[driver]
                queue += [bit for pin, bits in body["connections"].items() if body["port_directions"][pin] == "input" for bit in bits]

    # the rest by the driver of their first input
    for _ in range(len(cells)):
        rest = [name for name in cells if name not in domain]
        if not rest:
            break
        for name in rest:
            cell = cells[name]
            inputs = [bit for pin, bits in sorted(cell["connections"].items()) if cell["port_directions"][pin] == "input" for bit in bits]
            sources = [domain.get(drivers[bit][0]) for bit in inputs if bit in drivers]
            sources = [source for source in sources if source]
            if sources:
                domain[name] = sources[0]
            elif not any(bit in drivers for bit in inputs):
                domain[name] = "clk"
    for name in cells:
        domain.setdefault(name, "clk")
    return domain


# SPICE
def write_spice(design, pins, liberty_text, capacitances, split_supplies=False):
    """The routed block as a subcircuit of kit cells with the SPEF's capacitance of every net
    (net name to farads) as a cparasitic to VSS."""
    module = design["modules"].get(TOP)
    if module is None:
        raise NetlistError(f"no module {TOP} in the design")
    names = net_names(module)
    areas = cell_areas(liberty_text)
    dropped = defaultdict(int)
    for cell in module["cells"].values():
        if physical_only(cell):
            dropped[cell["type"]] += 1
    module = dict(module, cells={name: cell for name, cell in module["cells"].items() if not physical_only(cell)})
    cells = module["cells"]
    missing = sorted({cell["type"] for cell in cells.values()} - set(pins))
    if missing:
        raise NetlistError(f"no kit subcircuit for {', '.join(missing)}")
    unknown_area = sorted({cell["type"] for cell in cells.values()} - set(areas))
    if unknown_area:
        raise NetlistError(f"no Liberty area for {', '.join(unknown_area)}")
    area = sum(areas[cell["type"]] for cell in cells.values())
    routed = routed_capacitances(module, capacitances)
    domain_of = domains(module) if split_supplies else {}

    order = sorted(module["ports"], key=lambda port: PORT_ORDER.index(port) if port in PORT_ORDER else len(PORT_ORDER))
    ports = [names[bit] for port in order for bit in module["ports"][port]["bits"]]
    supplies = [f"{SUPPLY}_{domain.upper()}" for domain in DOMAINS] if split_supplies else [SUPPLY]
    subckt = f"{TOP}_domains" if split_supplies else TOP
    left_out = ", ".join(f"{kind} {count}" for kind, count in sorted(dropped.items())) or "none"
    lines = [
        f"* {TOP} placed and routed by the stock OpenROAD flow on sg13g2_stdcell, {len(cells)} cells, {area:.0f} um2",
        f"* Wire loads from the routed SPEF; cells without a signal pin left out: {left_out}",
        f".subckt {subckt} " + " ".join(ports + supplies + [GROUND]),
        "",
        "* CELLS",
    ]
    unconnected = 0
    counts = defaultdict(int)
    for index, (name, cell) in enumerate(sorted(cells.items(), key=lambda item: (item[1]["type"], item[0]))):
        nodes = []
        for pin in pins[cell["type"]]:
            if pin == "VDD":
                nodes.append(f"{SUPPLY}_{domain_of[name].upper()}" if split_supplies else SUPPLY)
            elif pin == "VSS":
                nodes.append(GROUND)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    raise NetlistError(f"pin {pin} of {name} is tied to {bits}, not to one net")
                nodes.append(names.get(bits[0], f"n{bits[0]}"))
            elif cell["port_directions"].get(pin, "output") == "output" or pin not in cell["port_directions"]:
                unconnected += 1
                nodes.append(f"open{unconnected}")
            else:
                raise NetlistError(f"input {pin} of {name} is not connected")
        if split_supplies:
            counts[domain_of[name]] += 1
        lines.append(f"x{index} " + " ".join(nodes) + f" {cell['type']}")

    lines += ["", "* WIRE LOADS"]
    connected = {bit for cell in cells.values() for bits in cell["connections"].values() for bit in bits if isinstance(bit, int)}
    connected |= {bit for body in module["ports"].values() for bit in body["bits"]}
    missing = sorted(names.get(bit, f"n{bit}") for bit in connected - set(routed))
    if missing:
        raise NetlistError(f"the SPEF has no net {', '.join(missing[:8])}" + (" and more" if len(missing) > 8 else ""))
    loads = {bit: routed[bit] for bit in connected}
    for bit in sorted(loads, key=lambda bit: names.get(bit, f"n{bit}")):
        net = names.get(bit, f"n{bit}")
        lines.append(f"xw_{net} {net} {GROUND} cparasitic c={loads[bit]:.3e}")
    lines += ["", f".ends {subckt}", ""]
    if split_supplies:
        lines.insert(2, "* Cells on each supply: " + ", ".join(f"{domain} {counts[domain]}" for domain in DOMAINS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE netlists of the routed conversion control")
    parser.add_argument("design", type=Path, help="Yosys JSON netlist")
    parser.add_argument("--liberty", type=Path, required=True)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's cell subcircuits")
    parser.add_argument("--spef", type=Path, required=True, help="routed parasitics")
    parser.add_argument("--out", type=Path, required=True, help="folder for the two netlists")
    args = parser.parse_args(argv)
    try:
        design = json.loads(args.design.read_text())
        pins = cell_pins(args.cells.read_text())
        liberty_text = args.liberty.read_text()
        capacitances = spef.net_capacitances(args.spef.read_text())
        whole = write_spice(design, pins, liberty_text, capacitances)
        split = write_spice(design, pins, liberty_text, capacitances, split_supplies=True)
    except (OSError, ValueError, NetlistError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1
    (args.out / f"{TOP}.spice").write_text(whole)
    (args.out / f"{TOP}_domains.spice").write_text(split)
    print("\n".join(split.splitlines()[:3]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
