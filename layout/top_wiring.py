"""Wire capacitance of the drawn channel top."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TOP = "ifc_channel"
SUPPLIES = {"vdd", "vss"}
HEADER = "* wire capacitance of the drawn top"
NOTE = """\
* Written by layout/top_wiring.py (make top-wiring), do not edit by hand. Each value is the
* capacitance of the net in Magic's flat extraction (capacitance only) of the drawn channel, less
* what the same extraction gives on the blocks' pins with each block alone, so it holds the top's
* straps and their coupling to every other net. The blocks' own wiring comes with their netlists."""

EXTRACT = """\
gds readonly true
gds read {gds}
load {cell}
select top cell
extract style ngspice()
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o {cell}_flat.spice
quit -noprompt
"""

UNITS = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


class WiringError(Exception):
    """The extraction or the netlist can't give the top's wiring."""


def say(text):
    print(f"top_wiring: {text}", flush=True)


def farads(text):
    """Value of a SPICE capacitance in fF."""
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", text.strip())
    if not match:
        raise WiringError(f"capacitance {text!r} is not a number")
    unit = match.group(2)
    value = float(match.group(1))
    return value * UNITS[unit] if unit else value * 1e15


def read_capacitors(text):
    """[(node, node, fF)] of every capacitor line of a flat netlist."""
    capacitors = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"capacitor line {line!r} is short")
        capacitors.append((fields[1], fields[2], farads(fields[3])))
    if not capacitors:
        raise WiringError("the netlist holds no capacitor")
    return capacitors


def node_names(text):
    """Every node that an element line of a flat netlist names."""
    names = set()
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "xXcCrRmM":
            continue
        names.update(field for field in fields[1:] if "=" not in field and not re.fullmatch(r"[-+0-9.eE]+[afpnum]?", field))
    return names


def net_total(capacitors, members):
    """Capacitance from the nodes in members to every node outside them."""
    total = 0.0
    for first, second, value in capacitors:
        if (first in members) != (second in members):
            total += value
    return total


def read_subcircuits(text):
    """{name: [ports]} of every .subckt line, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            found[fields[1]] = [port for port in fields[2:] if "=" not in port]
    return found


def read_top(text, ports_of):
    """Nets of the top's subcircuit: {net: [(instance, port)]} over the block instances."""
    text = re.sub(r"\n\+", " ", text)
    inside = False
    pins = defaultdict(list)
    top_ports = None
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == TOP:
            inside = True
            top_ports = fields[2:]
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or fields[0][0] not in "xX":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        cell = nodes.pop()
        if cell not in ports_of:
            continue
        ports = ports_of[cell]
        if len(ports) != len(nodes):
            raise WiringError(f"{fields[0]} gives {len(nodes)} nets to {cell}, which has {len(ports)} ports")
        for net, port in zip(nodes, ports):
            pins[net].append((fields[0].lower(), cell, port))
    if top_ports is None:
        raise WiringError(f"no subcircuit {TOP}")
    return top_ports, pins


def top_wiring(top_flat, block_flats, top_ports, pins):
    """{net: (top's own fF, flat total fF)} of every net that joins a block or leaves the top."""
    capacitors = read_capacitors(top_flat)
    flat_nodes = node_names(top_flat)
    block_capacitors = {cell: read_capacitors(text) for cell, text in block_flats.items()}
    block_nodes = {cell: node_names(text) for cell, text in block_flats.items()}
    wiring = {}
    for net in sorted(set(pins) | set(top_ports)):
        if net.lower() in SUPPLIES:
            continue

        # Find the net's one name in the flat extraction
        aliases = {net} | {f"{instance}/{port}" for instance, _, port in pins.get(net, [])}
        found = aliases & flat_nodes
        if len(found) != 1:
            raise WiringError(f"net {net} has {len(found)} names in the flat extraction: {sorted(found)}")

        # Take off each block's own share on the pins that the top joins to this net
        total = net_total(capacitors, found)
        own = total
        ports_by_cell = defaultdict(set)
        for _, cell, port in pins.get(net, []):
            ports_by_cell[cell].add(port)
        for instance_cell, ports in ports_by_cell.items():
            missing = ports - block_nodes[instance_cell]
            if missing:
                raise WiringError(f"{instance_cell} alone has no net {sorted(missing)}")
            own -= net_total(block_capacitors[instance_cell], ports)
        if own < -0.5:
            raise WiringError(f"net {net} has {own:.2f} fF of its own, less than nothing")
        wiring[net] = (max(own, 0.0), total)
    return wiring


def rewrite(text, wiring):
    """The top's netlist with its Cw_ lines written anew under the wiring header."""
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith("Cw_")]
    if HEADER not in kept:
        raise WiringError(f"no line {HEADER!r} in the top's netlist")
    start = kept.index(HEADER) + 1
    while start < len(kept) and kept[start].startswith("*"):
        del kept[start]
    block = NOTE.splitlines()
    for net, (own, total) in wiring.items():
        block.append(f"Cw_{net} {net} vss {own:.2f}f  $ {total:.2f} fF in the flat channel")
    kept[start:start] = block
    return "\n".join(kept) + "\n"


def extract(gds, cell, folder):
    """Flat netlist of one cell by Magic, capacitance only."""
    work = folder / cell
    work.mkdir(parents=True, exist_ok=True)
    script = work / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds.resolve(), cell=cell))
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    log = work / "magic.log"
    with log.open("w") as output:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=work, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    netlist = work / f"{cell}_flat.spice"
    if status.returncode != 0 or not netlist.exists():
        raise WiringError(f"Magic failed to extract {cell}, see {log}")
    say(f"extracted {cell}")
    return netlist.read_text()


def main():
    arguments = sys.argv[1:]
    check = arguments[:1] == ["--check"]
    if check:
        arguments = arguments[1:]
    if len(arguments) != 3:
        raise WiringError("usage: top_wiring.py [--check] LAYOUT_FOLDER WORK_FOLDER TOP_NETLIST")
    layouts, folder, netlist = (Path(argument) for argument in arguments)
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()

    # Read the blocks that the top instantiates
    ports_of = {}
    for cell_file in sorted(netlist.parent.glob("ifc_*.spice")):
        for name, ports in read_subcircuits(cell_file.read_text()).items():
            if (layouts / f"{name}.gds").exists() and name != TOP:
                ports_of[name] = ports
    top_ports, pins = read_top(text, ports_of)
    cells = sorted({cell for entries in pins.values() for _, cell, _ in entries})
    if not cells:
        raise WiringError("the top instantiates no drawn block")
    say(f"blocks {', '.join(cells)}")

    # Extract the top and each block alone, side by side
    with ThreadPoolExecutor(max_workers=len(cells) + 1) as pool:
        jobs = {cell: pool.submit(extract, layouts / f"{cell}.gds", cell, folder) for cell in cells + [TOP]}
        flats = {cell: job.result() for cell, job in jobs.items()}

    wiring = top_wiring(flats.pop(TOP), flats, top_ports, pins)
    for net, (own, total) in wiring.items():
        say(f"{net:10s} {own:7.2f} fF of {total:7.2f} fF")
    written = rewrite(text, wiring)

    # Compare with the committed lines, or write them
    if check:
        if written != text:
            stale = sorted(set(written.splitlines()) ^ set(text.splitlines()))
            raise WiringError(f"{netlist} differs from the drawn top in {len(stale)} lines, run make top-wiring: {stale[:4]}")
        say(f"{netlist} matches the drawn top")
    else:
        netlist.write_text(written)
        say(f"wrote {netlist}")


if __name__ == "__main__":
    try:
        main()
    except (WiringError, OSError, KeyError) as error:
        print(f"top_wiring: {error}", file=sys.stderr)
        sys.exit(1)
