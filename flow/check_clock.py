#!/usr/bin/env python3
# ============================================================================
# check_clock.py  Clock input gate and clock gate in a routed netlist
# ============================================================================
import re
import sys

TOP = "sequencer"
CLOCK = "clk"
INPUT_GATE = re.compile(r"sky130_fd_sc_hd__or2_\d+$")
CLOCK_GATE = re.compile(r"sky130_fd_sc_hd__dlclkp_\d+$")


class NetlistError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE or CDL file with '+' continuations joined."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subckt_ports(lines):
    return {fields[1]: fields[2:] for fields in (line.split() for line in lines)
            if fields[0].lower() == ".subckt"}


def instances(lines, top):
    """Instances of the top cell as (name, master, {pin: net})."""
    inside = False
    found = []
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1] == top
        elif keyword == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx":
            found.append((fields[0][1:], fields[-1], fields[1:-1]))
    if not found:
        raise NetlistError(f"no instances of subcircuit {top}")
    return found


def check(netlist, library):
    lines = logical_lines(netlist)
    ports = subckt_ports(logical_lines(library))
    if CLOCK not in subckt_ports(lines).get(TOP, []):
        raise NetlistError(f"{TOP} has no port {CLOCK}")

    cells = []
    for name, master, nets in instances(lines, TOP):
        if master not in ports:
            raise NetlistError(f"{name}: master {master} not in {library}")
        if len(nets) != len(ports[master]):
            raise NetlistError(f"{name}: {len(nets)} nets for {len(ports[master])} pins of {master}")
        cells.append((name, master, dict(zip(ports[master], nets))))

    # clk reaches one pin, the first input of the or2
    loads = [(name, master, pin) for name, master, pins in cells
             for pin, net in pins.items() if net == CLOCK]
    if len(loads) != 1:
        raise NetlistError(f"{CLOCK} reaches {len(loads)} pins: {loads}")
    name, master, pin = loads[0]
    if not INPUT_GATE.match(master) or pin != "A":
        raise NetlistError(f"{CLOCK} reaches {master} {name} pin {pin}, not an or2's A")
    gated = next(pins for n, m, pins in cells if n == name)["X"]

    # the or2 output clocks a clock gate
    gates = [(n, m) for n, m, p in cells if CLOCK_GATE.match(m) and p["CLK"] == gated]
    if len(gates) != 1:
        raise NetlistError(f"{len(gates)} dlclkp cells clocked by {gated}")
    return name, master, gates[0]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: check_clock.py NETLIST CELL_LIBRARY")
    try:
        name, master, (gate, gate_master) = check(sys.argv[1], sys.argv[2])
    except (OSError, NetlistError, IndexError) as error:
        sys.exit(f"clock input check failed: {error}")
    print(f"clk -> {name} ({master}) -> {gate} ({gate_master})")


if __name__ == "__main__":
    main()
