"""Merges the parallel fingers of a flat Magic extraction into one device each.

Usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice

Magic writes every finger of a multi-finger transistor as a device of its own, which makes a
whole-circuit run five times slower. Fingers that share gate, body, model, width, length and the
pair of source and drain nets become one device with w and nf scaled. Each finger's diffusion
area and perimeter are added to the net that they sit on, since Magic writes some fingers with
drain and source the other way round. Every other line, the capacitances included, is copied as
it stands, and a transistor parameter that the merge does not know is refused.
"""

import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
AREAS = ("ad", "as", "pd", "ps")
KNOWN = {"w", "l", "nf", *AREAS}


class MergeError(ValueError):
    pass


def number(text):
    lowered = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SUFFIXES[suffix]
    return float(lowered)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(fields):
    """The nets, model and parameters of an X line of a kit MOS, or None for any other line."""
    if len(fields) < 6 or fields[0][0] not in "Xx" or "fet_" not in fields[5]:
        return None
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise MergeError(f"unparsed field '{field}' in: {' '.join(fields)}")
        if name.lower() not in KNOWN:
            raise MergeError(f"unknown parameter '{name}' in: {' '.join(fields)}")
        parameters[name.lower()] = number(value)
    if parameters.get("nf", 1) != 1:
        raise MergeError(f"a finger of more than one finger: {' '.join(fields)}")
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"transistor without w or l: {' '.join(fields)}")
    return fields[1:5], fields[5], parameters


def merge(text):
    lines = joined_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no subcircuit in the extraction")
    merged, groups = [], {}
    for line in lines:
        fields = line.split()
        device = transistor(fields)
        if device is None:
            if fields and fields[0].lower() == ".ends":
                merged += [render(group) for group in groups.values()]
                groups = {}
            merged.append(line)
            continue
        (drain, gate, source, body), model, parameters = device
        key = (gate, body, model, parameters["w"], parameters["l"], frozenset((drain, source)))
        group = groups.setdefault(key, {"name": fields[0], "nets": (drain, gate, source, body),
                                        "model": model, "w": parameters["w"], "l": parameters["l"],
                                        "fingers": 0, **dict.fromkeys(AREAS, 0.0)})
        group["fingers"] += 1
        # drain area and perimeter follow the drain net, whichever way round the finger is written
        flipped = drain != group["nets"][0]
        for name in AREAS:
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
            group[target] += parameters.get(name, 0.0)
    if groups:
        raise MergeError("transistors after the last .ends")
    return "\n".join(merged) + "\n"


def render(group):
    fingers = group["fingers"]
    areas = " ".join(f"{name}={group[name]:.6g}" for name in AREAS)
    return (f"{group['name']} {' '.join(group['nets'])} {group['model']} w={group['w'] * fingers:.6g} "
            f"l={group['l']:.6g} nf={fingers} {areas}")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = merge(handle.read())
    except (OSError, MergeError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with its parallel fingers merged by layout/merge_fingers.py\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
