#!/usr/bin/env python3
"""Turn the sequencer's gate netlist (Yosys or OpenROAD) into a SPICE subcircuit of kit cells.

Usage: ctrl_spice.py NETLIST.v KIT_CELLS.spice OUT.spice [--top ashmod_ctrl] [--ports "vdd vss clk ..."]
                     [--liberty KIT_CELLS.lib] [--origin "words for the header"]

Reads the structural Verilog that Yosys writes (write_verilog -noattr -noexpr) or OpenROAD writes (write_verilog of a
layout): one module, its port and wire declarations, kit-cell instances with named connections, and plain
`assign a = b;` aliases. Writes one `.subckt TOP PORTS` whose instances are the kit cells, pins in the order of the
kit's own SPICE subcircuits, VDD and VSS tied to the subcircuit's vdd and vss. A physical cell with power pins only
(fill, decap) is written on vdd and vss. OpenROAD leaves an open output out of the instance (a clock tree's dummy
load): with --liberty, an output pin that the Liberty names and the netlist leaves out gets a node of its own. The kit
cells' subcircuits are not copied in (the simulator adds them).
Escaped names become SPICE names with every other character than a letter, a digit or _ as _.

Fails (non-zero exit, message on stderr) on anything it does not understand: an unknown statement, a cell the kit's
SPICE lacks, a pin the cell lacks or a missing pin, a constant on a pin (tie cells must serve), two ports joined by an
assign, an undriven port, a port list that differs from the module's, or two nets or two instances whose SPICE names
would be equal (ngspice does not tell case apart).
"""

import argparse
import re
import sys

DEFAULT_PORTS = "vdd vss clk en y bias_en rst rsh valid bs"
POWER = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Map each kit cell name to its SPICE pin order, from the .subckt lines of the kit's SPICE file."""
    pins = {}
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) >= 2 and parts[0].lower() == ".subckt":
                pins[parts[1]] = parts[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


def read_output_pins(path):
    """Map each cell of a Liberty file to the set of its output pins."""
    with open(path) as f:
        text = f.read()
    outputs, cell, pin = {}, None, None
    token = re.compile(r'\b(cell|pin)\s*\(\s*"?([\w$]+)"?\s*\)|\bdirection\s*:\s*"?(\w+)"?')
    for m in token.finditer(text):
        if m.group(1) == "cell":
            cell, pin = m.group(2), None
            outputs.setdefault(cell, set())
        elif m.group(1) == "pin":
            pin = m.group(2)
        elif cell and pin and m.group(3) == "output":
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"{path}: no cell found")
    return outputs


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def net_name(ref):
    """A Verilog net reference (`a`, `cnt[2]`, `\\odd$name `, `\\cnt[0]$x `) as a SPICE node name."""
    ref = ref.strip()
    escaped = ref.startswith("\\")
    if escaped:
        ref = ref[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$.]*)\s*(?:\[\s*(\d+)\s*\])?", ref)
    if not m:
        if escaped and ref and not re.search(r"\s", ref):
            return spice_name(ref)
        raise NetlistError(f"cannot read net reference '{ref}'")
    base, bit = m.group(1), m.group(2)
    base = spice_name(base)
    return f"{base}_{bit}" if bit is not None else base


class NameTable:
    """SPICE names handed out so far, each with the Verilog name it came from; a second Verilog name fails, and with
    unique (instances) so does a second use of one name."""

    def __init__(self, kind, unique=False):
        self.kind = kind
        self.unique = unique
        self.seen = {}

    def add(self, spice, verilog):
        verilog = re.sub(r"\s+", "", verilog).lstrip("\\")
        key = spice.lower()
        if key in self.seen:
            if self.seen[key] != verilog:
                raise NetlistError(f"{self.kind}s '{self.seen[key]}' and '{verilog}' would both be '{spice}' in SPICE")
            if self.unique:
                raise NetlistError(f"two {self.kind}s named '{verilog}'")
        self.seen[key] = verilog
        return spice


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse(text, top, nets=None):
    """Return (ports, instances, aliases) of module TOP.

    ports: list of port names in the module header; instances: list of (cell, name, {pin: net});
    aliases: list of (lhs, rhs) net pairs from assign statements. Net names are SPICE names, entered in NETS.
    """
    nets = nets if nets is not None else NameTable("net")

    def node(ref):
        return nets.add(net_name(ref), ref)

    text = strip_comments(text)
    m = re.search(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise NetlistError("no module ... endmodule found")
    if m.group(1) != top:
        raise NetlistError(f"module is '{m.group(1)}', expected '{top}'")
    ports = [p.strip() for p in m.group(2).split(",") if p.strip()]
    body = m.group(3)
    instances, aliases = [], []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        if re.match(r"^(input|output|inout|wire)\b", stmt):
            continue
        am = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", stmt)
        if am:
            lhs, rhs = am.group(1), am.group(2)
            if re.match(r"^\d*'[bhdo]", rhs) or re.match(r"^\d+$", rhs):
                raise NetlistError(f"constant assigned to {lhs}: tie cells must drive constants")
            aliases.append((node(lhs), node(rhs)))
            continue
        im = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", stmt)
        if not im:
            raise NetlistError(f"cannot read statement '{stmt[:60]}'")
        cell, name, conns_text = im.group(1), im.group(2), im.group(3)
        conns = {}
        for cm in re.finditer(r"\.(\w+)\s*\(([^()]*)\)", conns_text):
            pin, ref = cm.group(1), cm.group(2).strip()
            if pin in conns:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            if ref and (re.match(r"^\d*'[bhdo]", ref) or re.match(r"^\d+$", ref)):
                raise NetlistError(f"{name}.{pin}: constant '{ref}' on a pin; tie cells must drive constants")
            conns[pin] = node(ref) if ref else None
        leftover = re.sub(r"\.(\w+)\s*\(([^()]*)\)", "", conns_text).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{name}: cannot read connections '{leftover[:40]}' (named connections only)")
        instances.append((cell, name.lstrip("\\"), conns))
    if not instances:
        raise NetlistError("no cell instances")
    return ports, instances, aliases


def resolve_aliases(aliases, ports):
    """Union the nets joined by assign; each group keeps a port's name. Two ports in one group is an error."""
    parent = {}

    def find(a):
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    portset = set(ports)
    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in portset and rb in portset:
            raise NetlistError(f"assign joins ports '{a}' and '{b}': a buffer cell must drive one from the other")
        if rb in portset:
            ra, rb = rb, ra
        parent[rb] = ra
    return find


def to_spice(text, kit_pins, top, ports, origin=None, outputs=None):
    nets, names = NameTable("net"), NameTable("instance", unique=True)
    vports, instances, aliases = parse(text, top, nets)
    want = [p for p in ports if p not in POWER.values()]
    if sorted(nets.add(net_name(p), p) for p in vports) != sorted(want):
        raise NetlistError(f"module ports {vports} differ from the ports asked for {want}")
    find = resolve_aliases(aliases, want)
    lines = []
    used = set()
    for cell, name, conns in instances:
        instance = names.add(spice_name(name), name)
        if cell not in kit_pins:
            raise NetlistError(f"{name}: cell '{cell}' is not in the kit's SPICE")
        order = kit_pins[cell]
        for pin in conns:
            if pin not in order:
                raise NetlistError(f"{name}: cell {cell} has no pin {pin}")
        nodes = []
        for pin in order:
            if pin in POWER:
                if pin in conns:
                    raise NetlistError(f"{name}: power pin {pin} connected in the netlist")
                nodes.append(POWER[pin])
            elif pin not in conns and pin not in (outputs or {}).get(cell, ()):
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
            elif conns.get(pin) is None:
                if outputs and cell in outputs and pin not in outputs[cell]:
                    raise NetlistError(f"{name}: input {pin} of {cell} left open")
                nodes.append(nets.add(f"nc_{instance}_{pin}", f"{name}.{pin}"))
            else:
                n = find(conns[pin])
                nodes.append(n)
                used.add(n)
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
    for p in want:
        if find(p) != p or p not in used:
            raise NetlistError(f"port '{p}' reaches no cell pin")
    origin = origin or f"the Yosys netlist of rtl/{top}.sv"
    head = [
        f"* {top}: kit-cell netlist generated by scripts/ctrl_spice.py from {origin}.",
        "* Generated file; the kit's cell subcircuits are not included.",
        f".subckt {top} {' '.join(ports)}",
    ]
    return "\n".join(head + lines + [f".ends {top}"]) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("kit_spice")
    ap.add_argument("out")
    ap.add_argument("--top", default="ashmod_ctrl")
    ap.add_argument("--ports", default=DEFAULT_PORTS)
    ap.add_argument("--liberty", help="the kit cells' Liberty, for their output pins")
    ap.add_argument("--origin", help="what the netlist came from, for the header")
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            text = f.read()
        outputs = read_output_pins(a.liberty) if a.liberty else None
        spice = to_spice(text, read_kit_pins(a.kit_spice), a.top, a.ports.split(), a.origin, outputs)
    except (OSError, NetlistError) as e:
        print(f"ctrl_spice: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
