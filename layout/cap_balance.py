"""Total extracted capacitance of each P and N net pair of a drawn block, as a Markdown table:
python3 layout/cap_balance.py NETLIST."""

import collections
import sys

# gm_in's and gm_fb's pairs; a block lists those it has
PAIRS = [("INP", "INN"), ("SENSE", "REF"), ("sp", "sn"), ("ssp", "ssn"), ("tp", "tn"), ("ep", "en"),
         ("cp", "cn"), ("dp", "dn"), ("bp", "bn"), ("gp", "gn"), ("slp", "sln"), ("xp", "xn"),
         ("kp", "kn"), ("ap", "an"), ("IOP", "ION")]
SCALE = {"f": 1.0, "p": 1e3, "a": 1e-3}


def farads_to_ff(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text) * 1e15


def totals(path):
    total = collections.Counter()
    for line in open(path):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        value = farads_to_ff(fields[3])
        total[fields[1]] += value
        total[fields[2]] += value
    return total


def main(path):
    total = totals(path)
    pairs = [pair for pair in PAIRS if pair[0] in total or pair[1] in total]
    missing = [net for pair in pairs for net in pair if net not in total]
    if not pairs or missing:
        print(f"cap_balance: no capacitance on {' '.join(missing) or 'any pair'} in {path}", file=sys.stderr)
        return 1
    print("| P net | fF | N net | fF | P against N |")
    print("|---|---|---|---|---|")
    for p, n in pairs:
        print(f"| {p} | {total[p]:.1f} | {n} | {total[n]:.1f} | {100 * (total[p] / total[n] - 1):+.1f} % |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
