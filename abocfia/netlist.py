"""Netlist text helpers shared by the command benches."""


def joined_lines(text):
    """Lines of a SPICE netlist with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
