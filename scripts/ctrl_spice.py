#!/usr/bin/env python3
"""Turn the sequencer's Yosys gate netlist into a SPICE subcircuit of kit cells.

Usage: ctrl_spice.py NETLIST.v KIT_CELLS.spice OUT.spice [--top ashmod_ctrl] [--ports "vdd vss clk ..."]

Reads the structural Verilog that Yosys writes (write_verilog -noattr -noexpr): one module, its port and wire
declarations, kit-cell instances with named connections, and plain `assign a = b;` aliases. Writes one
`.subckt TOP PORTS` whose instances are the kit cells, pins in the order of the kit's own SPICE subcircuits, VDD and
VSS tied to the subcircuit's vdd and vss. The kit cells' subcircuits are not copied in (the simulator adds them).

Fails (non-zero exit, message on stderr) on anything it does not understand: an unknown statement, a cell the kit's
SPICE lacks, a pin the cell lacks or a missing pin, a constant on a pin (tie cells must serve), two ports joined by an
assign, an undriven port, or a port list that differs from the module's.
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


def net_name(ref):
    """A Verilog net reference (`a`, `cnt[2]`, `\\odd$name `) as a SPICE node name."""
    ref = ref.strip()
    if ref.startswith("\\"):
        ref = ref[1:].strip()
    m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$.]*)\s*(?:\[\s*(\d+)\s*\])?", ref)
    if not m:
        raise NetlistError(f"cannot read net reference '{ref}'")
    base, bit = m.group(1), m.group(2)
    base = re.sub(r"[^A-Za-z0-9_]", "_", base)
    return f"{base}_{bit}" if bit is not None else base


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def parse(text, top):
    """Return (ports, instances, aliases) of module TOP.

    ports: list of port names in the module header; instances: list of (cell, name, {pin: net});
    aliases: list of (lhs, rhs) net pairs from assign statements.
    """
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
            aliases.append((net_name(lhs), net_name(rhs)))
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
            conns[pin] = net_name(ref) if ref else None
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


def to_spice(text, kit_pins, top, ports):
    vports, instances, aliases = parse(text, top)
    want = [p for p in ports if p not in POWER.values()]
    if sorted(net_name(p) for p in vports) != sorted(want):
        raise NetlistError(f"module ports {vports} differ from the ports asked for {want}")
    find = resolve_aliases(aliases, want)
    lines = []
    used = set()
    for cell, name, conns in instances:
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
            elif pin not in conns:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
            elif conns[pin] is None:
                nodes.append(f"nc_{net_name(name)}_{pin}")
            else:
                n = find(conns[pin])
                nodes.append(n)
                used.add(n)
        lines.append(f"X{net_name(name)} {' '.join(nodes)} {cell}")
    for p in want:
        if find(p) != p or p not in used:
            raise NetlistError(f"port '{p}' reaches no cell pin")
    head = [
        f"* {top}: kit-cell netlist generated by scripts/ctrl_spice.py from the Yosys netlist of rtl/{top}.sv.",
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
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            text = f.read()
        spice = to_spice(text, read_kit_pins(a.kit_spice), a.top, a.ports.split())
    except (OSError, NetlistError) as e:
        print(f"ctrl_spice: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
