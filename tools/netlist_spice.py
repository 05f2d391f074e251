#!/usr/bin/env python3
# =============================================================================
# netlist_spice.py   gate-level Verilog to a SPICE subcircuit of kit cells
# =============================================================================
"""Type out a Yosys gate-level netlist as a SPICE subcircuit.

Each cell's port order comes from the kit's SPICE library, and the supply
pins are tied to the subcircuit's vdd (VPWR, VPB) and vss (VGND, VNB).
"""
import argparse
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
TOKEN = re.compile(r"\\\S+\s|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-F_xXzZ]+|\d+|[()\[\]{}:;,.=]")


class NetlistError(RuntimeError):
    pass


def kit_ports(library):
    """Port order of every subcircuit in the kit's SPICE library."""
    ports = {}
    lines = Path(library).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    if not ports:
        raise NetlistError(f"no subcircuits in {library}")
    return ports


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [t.strip() for t in TOKEN.findall(text)]


def bit_name(name, index=None):
    name = name.lstrip("\\")
    name = re.sub(r"[^\w]", "_", name)
    return name if index is None else f"{name}_{index}"


class Module:
    def __init__(self, text):
        self.ports = []
        self.widths = {}
        self.cells = []
        self.aliases = []
        self.parse(tokens(text))

    def parse(self, toks):
        position = 0

        def take(expected=None):
            nonlocal position
            if position >= len(toks):
                raise NetlistError("netlist ends early")
            tok = toks[position]
            position += 1
            if expected is not None and tok != expected:
                raise NetlistError(f"expected {expected!r}, found {tok!r}")
            return tok

        def signal():
            name = take()
            if position < len(toks) and toks[position] == "[":
                take("[")
                index = int(take())
                take("]")
                return [bit_name(name, index)]
            if re.match(r"\d+'[bB]", name):
                digits = name.split("'")[1][1:]
                return ["vdd" if digit == "1" else "vss" for digit in digits]
            if name == "{":
                raise NetlistError("concatenations are not supported")
            return self.bits(name)

        take("module")
        self.name = take()
        take("(")
        while toks[position] != ")":
            tok = take()
            if tok != ",":
                self.ports.append(tok)
        take(")")
        take(";")
        while True:
            tok = take()
            if tok == "endmodule":
                break
            if tok in ("input", "output", "inout", "wire"):
                width = None
                if toks[position] == "[":
                    take("[")
                    msb = int(take())
                    take(":")
                    lsb = int(take())
                    take("]")
                    width = (msb, lsb)
                while True:
                    name = take()
                    self.widths[name] = width
                    if take() == ";":
                        break
            elif tok == "assign":
                left = signal()
                take("=")
                right = signal()
                take(";")
                if len(left) != len(right):
                    raise NetlistError("assign of unequal widths")
                self.aliases.extend(zip(left, right))
            elif tok.startswith("sky130_fd_sc_hd__"):
                instance = take()
                take("(")
                pins = {}
                while toks[position] != ")":
                    take(".")
                    pin = take()
                    take("(")
                    nets = signal() if toks[position] != ")" else []
                    take(")")
                    if len(nets) > 1:
                        raise NetlistError(f"{instance}.{pin} has {len(nets)} bits")
                    pins[pin] = nets[0] if nets else None
                    if toks[position] == ",":
                        take(",")
                take(")")
                take(";")
                self.cells.append((tok, bit_name(instance), pins))
            else:
                raise NetlistError(f"unexpected {tok!r}")

    def bits(self, name):
        width = self.widths.get(name)
        if width is None:
            return [bit_name(name)]
        msb, lsb = width
        step = -1 if msb >= lsb else 1
        return [bit_name(name, i) for i in range(msb, lsb + step, step)]


def resolve(module, port_bits):
    """Merge assigned nets, keeping port names as the surviving names."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    keep = set(port_bits) | {"vdd", "vss"}
    buffers = []
    for left, right in module.aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in keep and b in keep:
            # an output that copies another port gets a buffer, not a short
            buffers.append((b, a))
        elif a in keep:
            parent[b] = a
        else:
            parent[a] = b
    return find, buffers


def write(module, library_ports, order, source):
    port_bits = []
    for port in module.ports:
        port_bits.extend(module.bits(port))
    if order:
        if sorted(order) != sorted(port_bits):
            raise NetlistError(f"port order {order} does not match {port_bits}")
        port_bits = order
    find, buffers = resolve(module, port_bits)
    lines = [
        "* " + "=" * 77,
        f"* {module.name}.spice   kit-cell netlist of {module.name}",
        "* " + "=" * 77,
        f"* Generated by tools/netlist_spice.py from {source}; do not edit.",
        f".subckt {module.name} {' '.join(port_bits)} vdd vss",
    ]
    for cell, instance, pins in module.cells:
        if cell not in library_ports:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        nets = []
        for pin in library_ports[cell]:
            if pin in SUPPLY:
                nets.append(SUPPLY[pin])
            elif pins.get(pin):
                nets.append(find(pins[pin]))
            else:
                # only outputs are left off by Yosys (Q_N, the unused side of conb)
                nets.append(f"{instance}_{pin}_open")
        extra = set(pins) - set(library_ports[cell])
        if extra:
            raise NetlistError(f"{instance} ({cell}) has unknown pins {sorted(extra)}")
        lines.append(f"x{instance} {' '.join(nets)} {cell}")
    for number, (source_net, target) in enumerate(buffers):
        nets = {"A": find(source_net), "X": target}
        nets.update(SUPPLY)
        order = library_ports["sky130_fd_sc_hd__buf_1"]
        lines.append(f"xalias{number} {' '.join(nets[p] for p in order)} sky130_fd_sc_hd__buf_1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--library", required=True, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--ports", default="", help="port bits in the wanted order")
    args = parser.parse_args(argv)
    try:
        module = Module(Path(args.verilog).read_text())
        text = write(module, kit_ports(args.library), args.ports.split(), args.verilog)
    except (NetlistError, OSError, ValueError, IndexError) as exc:
        print(f"netlist_spice: {exc}", file=sys.stderr)
        return 1
    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
