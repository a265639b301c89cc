"""The routed self-test logic as a SPICE subcircuit of kit cells.

    python3 -m flow.to_spice [VERILOG SPEF OUT [LVS_OUT]]

reads the flow's routed netlist (6_final.v, written with the antenna diodes and without the fill, which
holds no devices) and its extraction (6_final.spef), and writes the subcircuit twice. OUT (default
build/flow/selftest.sp), for simulation: `.subckt selftest` with the logic's pins, one X line a cell with
the pin order of the kit's own subcircuit (read from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice),
the supplies VDD and VSS on every cell, and each net's routed capacitance from the SPEF as a kit
`cparasitic` to VSS. Coupling capacitance is counted to VSS; wire resistance is left out. LVS_OUT
(default OUT's name with _lvs, build/flow/selftest_lvs.sp), for the top's LVS: the same cells only, since
signoff's LVS refuses a schematic that holds a cparasitic. Any line that it can't read, a cell that the
kit has no subcircuit for, an input pin left open or a net of the SPEF that the netlist lacks stops it
with neither file written.
"""

import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "flow" / "orfs" / "results" / "ihp-sg13g2" / "selftest" / "base"
DEFAULT_VERILOG = RESULTS / "6_final.v"
DEFAULT_SPEF = RESULTS / "6_final.spef"
DEFAULT_OUT = ROOT / "build" / "flow" / "selftest.sp"
DEFAULT_LVS_OUT = ROOT / "build" / "flow" / "selftest_lvs.sp"
CONFIG = ROOT / "signoff" / "capravo.toml"
NAME = "selftest"
SUPPLIES = ("VDD", "VSS")
# The subcircuit's pins, in the order fixed for the macro's top: bus bits as plain names, MSB first.
PINS = (["VDD", "VSS", "EN", "REF", "DIV8", "RST_N", "TEST", "SHIFT"]
        + [f"LIM_LO{bit}" for bit in range(11, -1, -1)] + [f"LIM_HI{bit}" for bit in range(11, -1, -1)]
        + ["DONE", "PASS", "SDO"])
CAP_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(Exception):
    """The input can't be read, or it doesn't make a netlist of kit cells."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}") from None


# -- The kit's views -----------------------------------------------------------------------------------

def kit_subcircuits(text):
    """{cell: [pins in order]} from a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"kit SPICE: a .subckt line with no name: {line!r}")
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError("kit SPICE: no .subckt")
    return cells


def kit_directions(text):
    """{cell: {pin: 'input' or 'output'}} from the kit's Verilog models."""
    cells = {}
    for name, body in re.findall(r"^\s*module\s+(\w+)\s*\([^)]*\)\s*;(.*?)^\s*endmodule", text, re.M | re.S):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", body, re.M):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        cells[name] = pins
    return cells


# -- Structural Verilog --------------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+)|(\d+)|([()\[\]{},;.:=]))")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"^\s*`[^\n]*", " ", text, flags=re.M)
    out, position = [], 0
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise NetlistError(f"Verilog: can't read {text[position:position + 40]!r}")
            return out
        escaped, name, constant, number, punct = match.groups()
        if escaped:
            out.append(("name", escaped[1:]))
        elif name:
            out.append(("name", name))
        elif constant:
            out.append(("const", constant))
        elif number:
            out.append(("num", int(number)))
        else:
            out.append(("punct", punct))
        position = match.end()


class Parser:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else ("end", None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end" or (kind and token[0] != kind) or (value is not None and token[1] != value):
            want = value if value is not None else kind
            raise NetlistError(f"Verilog: expected {want!r}, found {token[1]!r}")
        self.at += 1
        return token[1]

    def range(self):
        if self.peek() == ("punct", "["):
            self.take()
            msb = self.take("num")
            self.take("punct", ":")
            lsb = self.take("num")
            self.take("punct", "]")
            return msb, lsb
        return None

    def net(self):
        """A net: a name, or a bit of a bus; constants and concatenations are not read."""
        token = self.peek()
        if token[0] == "const":
            raise NetlistError(f"Verilog: a constant {token[1]} where a net is expected")
        name = self.take("name")
        if self.peek() == ("punct", "["):
            self.take()
            bit = self.take("num")
            self.take("punct", "]")
            return f"{name}[{bit}]"
        return name


def parse_verilog(text):
    """One flat module: (name, ports {bit name: direction}, instances [(cell, name, {pin: net})],
    aliases [(a, b)] from assign statements)."""
    parser = Parser(text)
    parser.take("name", "module")
    module = parser.take("name")
    parser.take("punct", "(")
    order = []
    while parser.peek() != ("punct", ")"):
        order.append(parser.take("name"))
        if parser.peek() == ("punct", ","):
            parser.take()
    parser.take("punct", ")")
    parser.take("punct", ";")
    ports, wires, instances, aliases = {}, set(), [], []
    while True:
        keyword = parser.take("name")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            width = parser.range()
            while True:
                name = parser.take("name")
                bits = ([f"{name}[{bit}]" for bit in range(min(width), max(width) + 1)] if width else [name])
                for bit in bits:
                    if keyword == "wire":
                        wires.add(bit)
                    else:
                        ports[bit] = keyword
                if keyword != "wire" and name not in order:
                    raise NetlistError(f"Verilog: {keyword} {name} is not in the port list")
                if parser.peek() == ("punct", ","):
                    parser.take()
                    continue
                parser.take("punct", ";")
                break
        elif keyword == "assign":
            left = parser.net()
            parser.take("punct", "=")
            right = parser.net()
            parser.take("punct", ";")
            aliases.append((left, right))
        else:
            name = parser.take("name")
            parser.take("punct", "(")
            pins = {}
            while parser.peek() != ("punct", ")"):
                parser.take("punct", ".")
                pin = parser.take("name")
                parser.take("punct", "(")
                if parser.peek() == ("punct", ")"):
                    net = None
                else:
                    net = parser.net()
                parser.take("punct", ")")
                if pin in pins:
                    raise NetlistError(f"Verilog: pin {pin} of {name} connected twice")
                pins[pin] = net
                if parser.peek() == ("punct", ","):
                    parser.take()
            parser.take("punct", ")")
            parser.take("punct", ";")
            instances.append((keyword, name, pins))
    if parser.peek()[0] != "end":
        raise NetlistError("Verilog: more than one module, or text after endmodule")
    for name in order:
        if name not in ports and not any(bit.startswith(name + "[") for bit in ports):
            raise NetlistError(f"Verilog: port {name} has no direction")
    known = set(ports) | wires
    for cell, name, pins in instances:
        for net in pins.values():
            if net is not None and net not in known:
                raise NetlistError(f"Verilog: {name} connects to {net}, which is not declared")
    return module, ports, instances, aliases


# -- SPEF ----------------------------------------------------------------------------------------------

def parse_spef(text):
    """{net: total capacitance in farads} from the *D_NET lines of a SPEF file."""
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(\w+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in CAP_UNITS:
        raise NetlistError("SPEF: no *C_UNIT that can be read")
    scale = float(unit.group(1)) * CAP_UNITS[unit.group(2).upper()]
    names = {}
    name_map = re.search(r"^\*NAME_MAP\s*$(.*?)^\s*$", text, re.M | re.S)
    if name_map:
        for line in name_map.group(1).strip().splitlines():
            fields = line.split()
            if len(fields) != 2 or not fields[0].startswith("*"):
                raise NetlistError(f"SPEF: unread name-map line {line!r}")
            names[fields[0]] = fields[1]
    caps = {}
    nets = re.findall(r"^\*D_NET\s+(.*)$", text, re.M)
    if not nets:
        raise NetlistError("SPEF: no *D_NET")
    for line in nets:
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1]) * scale
        except ValueError:
            raise NetlistError(f"SPEF: unread *D_NET line {line!r}") from None
        name = fields[0]
        if name.startswith("*"):
            if name not in names:
                raise NetlistError(f"SPEF: {name} is not in the name map")
            name = names[name]
        name = name.replace("\\", "")
        if value < 0:
            raise NetlistError(f"SPEF: negative capacitance on {name}")
        if name in caps:
            raise NetlistError(f"SPEF: {name} twice")
        caps[name] = value
    if text.count("*END") != len(nets):
        raise NetlistError("SPEF: a *D_NET section without its *END (truncated?)")
    return caps


# -- Writing -------------------------------------------------------------------------------------------

def port_pin(bit):
    """A port bit's pin name: LIM_LO[3] -> LIM_LO3."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return f"{match.group(1)}{match.group(2)}" if match else bit


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def unique(names, taken):
    """Plain SPICE names for the given names, none equal to another or to one in taken."""
    out = {}
    used = {name.upper() for name in taken}
    for name in names:
        base = spice_name(name)
        candidate, index = base, 1
        while candidate.upper() in used:
            index += 1
            candidate = f"{base}_{index}"
        used.add(candidate.upper())
        out[name] = candidate
    return out


def build(verilog_text, spef_text, kit_spice_text, kit_verilog_text, sources=("6_final.v", "6_final.spef"),
          loads=True):
    """(text, {cell: count}) of the subcircuit: with each net's routed capacitance (loads), or cells only."""
    module, ports, instances, aliases = parse_verilog(verilog_text)
    if module != NAME:
        raise NetlistError(f"Verilog: module {module}, not {NAME}")
    pins = {port_pin(bit): bit for bit in ports}
    expected = set(PINS) - set(SUPPLIES)
    if set(pins) != expected:
        raise NetlistError(f"Verilog: ports differ from selftest's: missing {sorted(expected - set(pins))}, "
                           f"extra {sorted(set(pins) - expected)}")
    kit = kit_subcircuits(kit_spice_text)
    directions = kit_directions(kit_verilog_text)

    # Nets joined by assign statements take one name, a port's where there is one.
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"Verilog: assign joins two ports, {left} and {right}")
        if b in ports:
            a, b = b, a
        parent[b] = a
    used = sorted({find(net) for _, _, connections in instances for net in connections.values() if net}
                  | set(ports))
    internal = [net for net in used if net not in ports]
    node = {bit: port_pin(bit) for bit in ports}
    node.update(unique(internal, set(PINS)))
    names = unique([name for _, name, _ in instances], set())

    lines, counts = [], {}
    for cell, name, connections in instances:
        if cell not in kit:
            raise NetlistError(f"{name}: cell {cell} has no subcircuit in the kit")
        if cell not in directions:
            raise NetlistError(f"{name}: cell {cell} has no Verilog model in the kit")
        order = kit[cell]
        for pin in connections:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"{name}: {cell} has no signal pin {pin}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            net = connections.get(pin)
            if net is None:
                if directions[cell].get(pin) != "output":
                    raise NetlistError(f"{name}: input {pin} of {cell} is open")
                nodes.append(spice_name(f"nc_{names[name]}_{pin}"))
            else:
                nodes.append(node[find(net)])
        lines.append(f"X{names[name]} {' '.join(nodes)} {cell}")
        counts[cell] = counts.get(cell, 0) + 1

    caps = parse_spef(spef_text)
    cap_lines, total = [], 0.0
    if not loads:
        prose = (f"{NAME}: the routed self-test logic as a subcircuit of kit cells (sg13g2_stdcell), cells only, "
                 f"for the top's LVS. Generated by flow/to_spice.py from the flow's routed netlist {sources[0]}; "
                 f"do not edit. Pin orders are the kit's own subcircuits'. {len(lines)} cells: "
                 + ", ".join(f"{n} {cell}" for cell, n in sorted(counts.items()))
                 + ". No wire loads: the netlist for simulation, with each net's routed capacitance from "
                 f"{sources[1]}, is written beside it.")
        head = ["* " + line for line in textwrap.wrap(prose, 100, break_on_hyphens=False)]
        head.append(f".subckt {NAME} {' '.join(PINS)}")
        return "\n".join(head + lines + [f".ends {NAME}", ""]), counts
    for net, value in caps.items():
        target = find(net)
        if target not in node:
            raise NetlistError(f"SPEF: net {net} is not in the netlist")
        if value <= 0:
            continue
        total += value
        cap_lines.append(f"XCw_{node[target]} {node[target]} VSS cparasitic c={value * 1e15:.4g}f")
    connected = {find(net) for _, _, connections in instances for net in connections.values() if net}
    bare = sorted(connected - {find(name) for name in caps})

    prose = (f"{NAME}: the routed self-test logic as a subcircuit of kit cells (sg13g2_stdcell). Generated by "
             f"flow/to_spice.py from the flow's routed netlist {sources[0]} and its extraction {sources[1]}; "
             f"do not edit. Pin orders are the kit's own subcircuits'. {len(lines)} cells: "
             + ", ".join(f"{n} {cell}" for cell, n in sorted(counts.items()))
             + f". Wire loads: each net's routed capacitance from the SPEF (coupling counted to VSS) as a kit "
             f"cparasitic, {len(cap_lines)} nets, {total * 1e15:.1f} fF in all; wire resistance is left out; "
             f"{len(bare)} connected nets have none.")
    head = ["* " + line for line in textwrap.wrap(prose, 100, break_on_hyphens=False)]
    head.append(f".subckt {NAME} {' '.join(PINS)}")
    return "\n".join(head + lines + cap_lines + [f".ends {NAME}", ""]), counts


def unlisted(config_text, used):
    """Benches whose cell list holds selftest but not every kit cell that its netlist uses.

    signoff gives a bench the kit cells that its cell list names; it does not look inside a listed
    cell's netlist file for them. Returns {bench: [missing cells]}."""
    try:
        config = tomllib.loads(config_text)
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"configuration: not TOML ({error})") from None
    missing = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if NAME in cells:
            lacking = sorted(set(used) - set(cells))
            if lacking:
                missing[bench.get("name", "?")] = lacking
    return missing


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and len(argv) not in (3, 4):
        print("usage: python3 -m flow.to_spice [VERILOG SPEF OUT [LVS_OUT]]", file=sys.stderr)
        return 2
    if argv:
        verilog, spef, out = (Path(arg) for arg in argv[:3])
        lvs_out = Path(argv[3]) if len(argv) == 4 else out.with_name(out.stem + "_lvs" + out.suffix)
    else:
        verilog, spef, out, lvs_out = DEFAULT_VERILOG, DEFAULT_SPEF, DEFAULT_OUT, DEFAULT_LVS_OUT
    try:
        kit = kit_folder()
        inputs = (read(verilog), read(spef), read(kit / "spice" / "sg13g2_stdcell.spice"),
                  read(kit / "verilog" / "sg13g2_stdcell.v"))
        sources = tuple(display(path) for path in (verilog, spef))
        text, counts = build(*inputs, sources=sources)
        lvs_text, _ = build(*inputs, sources=sources, loads=False)
    except NetlistError as error:
        print(f"to_spice: {error}", file=sys.stderr)
        return 1
    for path, body in ((out, text), (lvs_out, lvs_text)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
        print(f"to_spice: {sum(counts.values())} cells written to {display(path)}", file=sys.stderr)
    try:
        missing = unlisted(read(CONFIG), counts)
    except NetlistError as error:
        print(f"to_spice: {error}", file=sys.stderr)
        return 1
    if missing:
        for bench, cells in missing.items():
            print(f"to_spice: bench {bench} lists {NAME} but not the kit cells {', '.join(cells)}, which its "
                  f"netlist uses (signoff supplies only the listed cells)", file=sys.stderr)
        return 1
    return 0


def display(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


if __name__ == "__main__":
    sys.exit(main())
