"""Wire resistance shared by the signal and sense paths at R_in's and R_fb's terminals, run by
signoff as the command bench `wires`."""

import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 300
RESISTOR = "sky130_fd_pr__res_high_po_2p85"


class WiresError(RuntimeError):
    pass


@dataclass(frozen=True)
class Devices:
    """MOS devices picked by type, gate net and the net of the channel's other end."""
    kind: str
    gate: str
    other: str


@dataclass(frozen=True)
class Side:
    name: str
    net: str
    force: Devices
    sense: Devices


# gm_in: the signal current leaves S through M2, and M1 senses S at its source.
# gm_fb in the 20 dB range: the signal reaches the tap through the force switch XFP20 (from sp),
# and M1 senses it through the sense switch XKP20 (from ssp), which carries only M1's current.
BLOCKS = {
    "gm_in": [
        Side("rin_p", "sp", Devices("nfet", "gp", "IOP"), Devices("pfet", "INP", "cp")),
        Side("rin_n", "sn", Devices("nfet", "gn", "ION"), Devices("pfet", "INN", "cn")),
    ],
    "gm_fb": [
        Side("rfb_p", "tp", Devices("pfet", "G40", "sp"), Devices("pfet", "G40", "ssp")),
        Side("rfb_n", "tn", Devices("pfet", "G40", "sn"), Devices("pfet", "G40", "ssn")),
    ],
}
FIGURES = {"gm_in": "rin", "gm_fb": "rfb"}

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
cellname delete {cell}
select top cell
extract do local
extract all
ext2sim labels on
ext2sim
extresist simplify off
{includes}
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o {cell}_rx.spice
quit -noprompt
"""


def net_of(node):
    return node.split(".", 1)[0]


def read_netlist(text):
    """Resistors as (a, b, ohm) and devices as (model, nodes) from Magic's flat netlist."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    resistors, devices = [], []
    for line in lines:
        tokens = line.split()
        head = tokens[0][0].upper()
        if head == "R":
            if len(tokens) < 4:
                raise WiresError(f"cannot read resistor '{line}'")
            try:
                ohm = float(tokens[3])
            except ValueError:
                raise WiresError(f"cannot read the value of '{line}'") from None
            if not ohm >= 0:
                raise WiresError(f"bad value in '{line}'")
            resistors.append((tokens[1], tokens[2], ohm))
        elif head == "X":
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 3:
                raise WiresError(f"cannot read device '{line}'")
            devices.append((positional[-1], positional[:-1]))
        elif head == ".":
            continue
        else:
            raise WiresError(f"unexpected line '{line}'")
    return resistors, devices


def mos_terminals(devices, net, pick):
    """Nodes of the channel ends on net, one entry a finger."""
    nodes = []
    for model, pins in devices:
        if pick.kind not in model or len(pins) != 4:
            continue
        drain, gate, source, _ = pins
        if gate != pick.gate:
            continue
        ends = {net_of(drain): drain, net_of(source): source}
        if set(ends) == {net, pick.other}:
            nodes.append(ends[net])
    return nodes


def resistor_terminals(devices, net):
    nodes = []
    for model, pins in devices:
        if model != RESISTOR:
            continue
        ends = [pin for pin in pins[:2] if net_of(pin) == net]
        if len(ends) == 1:
            nodes.append(ends[0])
    return nodes


def transfer(resistors, force, sense, sink):
    """Mean voltage at sense minus mean voltage at sink for 1 A from force into sink, each split equally."""
    index = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    for node in force + sense + sink:
        if node not in index:
            raise WiresError(f"node {node} has no wire in the extraction")

    # keep the part of the network that holds the sink terminals
    neighbours = {node: [] for node in index}
    for a, b, _ in resistors:
        neighbours[a].append(b)
        neighbours[b].append(a)
    reached = {sink[0]}
    frontier = [sink[0]]
    while frontier:
        node = frontier.pop()
        for other in neighbours[node]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for node in force + sense + sink:
        if node not in reached:
            raise WiresError(f"no wire path from {node} to the resistor's terminals")

    order = {node: k for k, node in enumerate(sorted(reached, key=index.get))}
    size = len(order)
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        if a not in order or a == b:
            continue
        # a zero-ohm link would make the matrix singular, so it counts as one micro-ohm
        g = 1.0 / max(ohm, 1e-6)
        i, j = order[a], order[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g

    current = np.zeros(size)
    for node in force:
        current[order[node]] += 1.0 / len(force)
    for node in sink:
        current[order[node]] -= 1.0 / len(sink)

    # the first sink terminal is the reference
    reference = order[sink[0]]
    keep = [k for k in range(size) if k != reference]
    voltage = np.zeros(size)
    voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return (np.mean([voltage[order[node]] for node in sense])
            - np.mean([voltage[order[node]] for node in sink]))


def side_resistance(resistors, devices, side):
    force = mos_terminals(devices, side.net, side.force)
    sense = mos_terminals(devices, side.net, side.sense)
    sink = resistor_terminals(devices, side.net)
    for role, nodes, pick in (("force", force, side.force), ("sense", sense, side.sense)):
        if not nodes:
            raise WiresError(f"{side.name}: no {pick.kind} with gate {pick.gate} between "
                             f"{side.net} and {pick.other} ({role} path)")
    if not sink:
        raise WiresError(f"{side.name}: no {RESISTOR} unit on {side.net}")
    if not any(net_of(a) == side.net for a, _, _ in resistors):
        raise WiresError(f"{side.name}: net {side.net} has no extracted wire resistance")
    return transfer(resistors, force, sense, sink)


def extract(cell, folder):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.exists():
        raise WiresError(f"{gds} is missing, run make layout")
    includes = "\n".join(f"extresist include {side.net}" for side in BLOCKS[cell])
    script = folder / f"{cell}_rx.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, includes=includes))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                            stdin=subprocess.DEVNULL)
    (folder / f"{cell}_rx.log").write_text(result.stdout + result.stderr)
    netlist = folder / f"{cell}_rx.spice"
    if result.returncode != 0 or not netlist.exists():
        raise WiresError(f"magic's resistance extraction of {cell} failed, see {folder}/{cell}_rx.log")
    return netlist.read_text()


def block_figures(cell, text):
    resistors, devices = read_netlist(text)
    figures = {side.name: side_resistance(resistors, devices, side) for side in BLOCKS[cell]}
    figures[FIGURES[cell]] = max(figures.values())
    return figures


def run(cells, folder):
    figures = {}
    for cell in cells:
        for name, value in block_figures(cell, extract(cell, folder)).items():
            figures[f"{name}_ohm"] = value
    return figures


def main(argv):
    cells = argv or list(BLOCKS)
    unknown = [cell for cell in cells if cell not in BLOCKS]
    if unknown:
        print(f"wires: no side defined for {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            figures = run(cells, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="wires_") as scratch:
                figures = run(cells, Path(scratch))
    except (WiresError, OSError, subprocess.SubprocessError, np.linalg.LinAlgError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
