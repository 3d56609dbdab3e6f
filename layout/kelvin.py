"""Wire resistance at R_fb's terminals, from Magic's resistance extraction of gm_fb (make kelvin).

Usage: python3 layout/kelvin.py EXTRACTED_RC.spice
"""

import sys

import numpy as np

# terminal: the node on the unit's far end, which the signal current enters, and R_fb in that range
TERMINALS = {"tp": ("r45", 50e3), "tn": ("r53", 50e3), "ep": ("r1", 500e3), "en": ("r97", 500e3)}
SHARE = 1e-3
FORCE_SOURCES = {"sp", "sn"}


class KelvinError(ValueError):
    pass


def base(node):
    return node.split("__")[0]


def lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined if line.strip() and not line.startswith("*")]


def terminal(fields_list, net, far):
    """The net's wire resistors, the force and sense switch drains on it and the unit's end."""
    resistors, force, sense, ends = [], set(), set(), set()
    for fields in fields_list:
        name = fields[0][0].upper()
        if name == "R" and len(fields) >= 4 and base(fields[1]) == net and base(fields[2]) == net:
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif name == "X" and len(fields) >= 6 and "fet_" in fields[5]:
            drain, source = fields[1], fields[3]
            for here, there in ((drain, source), (source, drain)):
                if base(here) == net:
                    (force if base(there) in FORCE_SOURCES else sense).add(here)
        elif name == "X" and len(fields) >= 5 and "res_high_po" in fields[4]:
            first, second = fields[1], fields[2]
            if base(first) == net and base(second) == far:
                ends.add(first)
            if base(second) == net and base(first) == far:
                ends.add(second)
    if not resistors or not force or not sense or len(ends) != 1:
        raise KelvinError(f"{net}: {len(resistors)} wire resistors, {len(force)} force and {len(sense)} "
                          f"sense drains, {len(ends)} unit ends; is this a resistance extraction of gm_fb?")
    return resistors, force, sense, ends.pop()


def solve(resistors, force, sense, end):
    """Unit current from the force drains into the unit's end: the sense drains' highest voltage
    is the resistance shared with the sense path, the force drains' mean that of the force lead."""
    nodes = sorted({node for resistor in resistors for node in resistor[:2]} | force | sense | {end})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for first, second, ohms in resistors:
        value = 1.0 / max(ohms, 1e-6)
        a, b = index[first], index[second]
        conductance[a, a] += value
        conductance[b, b] += value
        conductance[a, b] -= value
        conductance[b, a] -= value
    current = np.zeros(len(nodes))
    for node in force:
        current[index[node]] += 1.0 / len(force)
    kept = [number for number in range(len(nodes)) if number != index[end]]
    voltage = np.zeros(len(nodes))
    voltage[kept] = np.linalg.lstsq(conductance[np.ix_(kept, kept)], current[kept], rcond=None)[0]
    shared = max(voltage[index[node]] for node in sense)
    lead = float(np.mean([voltage[index[node]] for node in force]))
    return shared, lead


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            fields_list = lines(handle.read())
        rows = []
        for net, (far, r_fb) in TERMINALS.items():
            shared, lead = solve(*terminal(fields_list, net, far))
            rows.append((net, shared, lead, r_fb))
    except (OSError, ValueError) as error:
        print(f"kelvin: {argv[0]}: {error}", file=sys.stderr)
        return 1
    print("| terminal | shared with sense (ohm) | bound (ohm) | force lead (ohm) |")
    print("|---|---|---|---|")
    status = 0
    for net, shared, lead, r_fb in rows:
        print(f"| {net} | {shared:.2f} | {SHARE * r_fb:.0f} | {lead:.2f} |")
        if shared > SHARE * r_fb:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
