"""Capacitance balance of a drawn block's p and n nets, from Magic's extraction (make balance)."""

import os
import re
import sys

from abocfia.netlist import joined_lines

BLOCKS = ("gm_in", "gm_fb")
FOLDER = os.path.join("build", "extracted")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}

# gm_fb's inputs are named by function, and the n of vn stands for the nmos bias, not a half
NAMED_PAIRS = {"SENSE": "REF"}
NOT_PAIRED = {"vn"}

# nets of neither half that still have a mirror image: r_fb's inner nodes, numbered from ep,
# lie mirrored as r1 and r97
MIRRORED = {"gm_fb": {f"r{k}": f"r{98 - k}" for k in range(1, 98)}}
SWAP = {"p": "n", "P": "N", "n": "p", "N": "P"}


class BalanceError(ValueError):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise BalanceError(f"unreadable value '{text}'")
    number, suffix = match.groups()
    suffix = suffix.lower()
    for name in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(name):
            return float(number) * SUFFIXES[name]
    if suffix:
        raise BalanceError(f"unreadable value '{text}'")
    return float(number)


def read(text):
    """The nets of the one subcircuit in an extraction and its capacitance between each two nets."""
    nets, couplings = set(), {}
    state = "before"
    for number, line in enumerate(joined_lines(text), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if state != "before" or len(fields) < 2:
                raise BalanceError(f"line {number}: a second or empty .subckt")
            nets.update(fields[2:])
            state = "inside"
        elif head == ".ends":
            if state != "inside":
                raise BalanceError(f"line {number}: .ends without .subckt")
            state = "after"
        elif state != "inside":
            raise BalanceError(f"line {number}: '{line}' outside the subcircuit")
        elif head[0] == "c":
            if len(fields) != 4:
                raise BalanceError(f"line {number}: a capacitor needs two nets and a value: '{line}'")
            first, second, value = fields[1], fields[2], farads(fields[3])
            nets.update((first, second))
            if first != second:
                key = frozenset((first, second))
                couplings[key] = couplings.get(key, 0.0) + value
        elif head[0] == "x":
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
            if not terminals:
                raise BalanceError(f"line {number}: a device without nets: '{line}'")
            nets.update(terminals)
        elif head[0] in "rdmlvi" and len(fields) >= 3:
            nets.update(fields[1:3])
        else:
            raise BalanceError(f"line {number}: unknown line '{line}'")
    if state != "after":
        raise BalanceError("no complete .subckt ... .ends")
    if not couplings:
        raise BalanceError("the extraction holds no capacitance")
    return nets, couplings


def half(net):
    """('P' or 'N', partner) by the naming rule, or None for a net of neither half.

    A name of two or more characters whose last letter before any trailing digits is p or P pairs
    with the same name with n or N there (sp and sn, lp1 and ln1, IOP and ION), and the reverse;
    NAMED_PAIRS adds pairs named otherwise and NOT_PAIRED takes names out.
    """
    if net in NOT_PAIRED:
        return None
    for p_net, n_net in NAMED_PAIRS.items():
        if net == p_net:
            return "P", n_net
        if net == n_net:
            return "N", p_net
    stem = net.rstrip("0123456789")
    if len(stem) < 2 or stem[-1] not in SWAP:
        return None
    side = "P" if stem[-1] in "pP" else "N"
    return side, stem[:-1] + SWAP[stem[-1]] + net[len(stem):]


def pairs(nets):
    """(p, n) pairs, sorted, and the nets of neither half; a pair with one side missing fails."""
    found, unpaired = [], []
    for net in sorted(nets):
        paired = half(net)
        if paired is None:
            unpaired.append(net)
            continue
        side, partner = paired
        if partner not in nets:
            raise BalanceError(f"{net} has no {partner}")
        if side == "P":
            found.append((net, partner))
    return found, unpaired


def balance(nets, couplings, mirrored=None):
    """One row a pair: totals, and the other net whose coupling differs most between the halves.

    The p net's coupling to a net is compared with the n net's coupling to that net's mirror,
    which is its partner if it has one, its entry in mirrored if it has one, and the net itself
    otherwise (dp to bn against dn to bp, dp to vnc against dn to vnc).
    """
    def coupling(first, second):
        return couplings.get(frozenset((first, second)), 0.0)

    def total(net):
        return sum(value for key, value in couplings.items() if net in key)

    found, unpaired = pairs(nets)
    mirror = {net: (half(net) or (None, (mirrored or {}).get(net, net)))[1] for net in nets}
    rows = []
    for p_net, n_net in found:
        worst = None
        for other in sorted(nets - {p_net, n_net}):
            p_value = coupling(p_net, other)
            n_value = coupling(n_net, mirror[other])
            if worst is None or abs(p_value - n_value) > abs(worst[1] - worst[2]):
                worst = (other, p_value, n_value)
        rows.append({"p": p_net, "n": n_net, "p_total": total(p_net), "n_total": total(n_net),
                     "other": worst[0], "other_n": mirror[worst[0]], "p_coupling": worst[1],
                     "n_coupling": worst[2]})
    return rows, unpaired


def listed(names):
    """Names joined, with runs such as r1 r2 ... r97 written r1 to r97."""
    runs, result = {}, []
    for name in names:
        match = re.fullmatch(r"(.*?)(\d+)", name)
        if match:
            runs.setdefault(match.group(1), []).append(int(match.group(2)))
        else:
            result.append(name)
    for prefix, numbers in runs.items():
        numbers.sort()
        start = previous = numbers[0]
        for number in numbers[1:] + [None]:
            if number is not None and number == previous + 1:
                previous = number
                continue
            result.append(f"{prefix}{start}" if start == previous else f"{prefix}{start} to {prefix}{previous}")
            start = previous = number
    return ", ".join(sorted(result, key=str.lower))


def table(block, rows, unpaired):
    femto = 1e15
    lines = [f"### {block}", "",
             "| P net | N net | P total (fF) | N total (fF) | difference (%) | other net (P / N) "
             "| P coupling (fF) | N coupling (fF) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        mean = (row["p_total"] + row["n_total"]) / 2
        share = 100 * (row["p_total"] - row["n_total"]) / mean if mean else 0.0
        other = row["other"] if row["other"] == row["other_n"] else f"{row['other']} / {row['other_n']}"
        lines.append(f"| {row['p']} | {row['n']} | {row['p_total'] * femto:.2f} | {row['n_total'] * femto:.2f} "
                     f"| {share:+.1f} | {other} | {row['p_coupling'] * femto:.2f} | {row['n_coupling'] * femto:.2f} |")
    lines += ["", f"Not paired: {listed(unpaired)}.", ""]
    return "\n".join(lines)


def main(argv):
    status = 0
    for block in argv or BLOCKS:
        path = os.path.join(FOLDER, f"{block}.spice")
        try:
            with open(path) as handle:
                text = handle.read()
            print(table(block, *balance(*read(text), MIRRORED.get(block))))
        except (OSError, BalanceError) as error:
            print(f"balance: {path}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
