"""Netlist text helpers and device finders shared by the command benches."""

PFET, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"


class NetlistError(RuntimeError):
    pass


def joined_lines(text):
    """Lines of a SPICE netlist with every continuation line joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, name):
    """First and last line index of a subcircuit (its .subckt and its .ends line)."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            start = index
        elif start is not None and words[0].lower() == ".ends":
            return start, index
    raise NetlistError(f"subcircuit {name} not found in the netlist")


def cells(lines):
    """Line indices of each subcircuit's body, by lower-case cell name."""
    found, current = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current].append(index)
    return found


def split_device(line):
    """Name, nets, model and parameters of a kit device instance; None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    for position, word in enumerate(words[1:], 1):
        if word.lower().startswith("sky130_fd_pr__"):
            parameters = {}
            for item in words[position + 1:]:
                key, _, value = item.partition("=")
                parameters[key.lower()] = value
            return words[0], words[1:position], word, parameters
    return None


def join_device(name, nets, model, parameters):
    return " ".join([name, *nets, model] + [f"{key}={value}" for key, value in parameters.items()])


def find_mos(lines, indices, model, gate, channel, body=None):
    """Index of the one MOS of this model with this gate and these two channel nets, in either
    order (extraction may swap drain and source), and this body where one is given."""
    wanted = {net.lower() for net in channel}
    found = []
    for index in indices:
        device = split_device(lines[index])
        if device is None or len(device[1]) != 4 or device[2].lower() != model:
            continue
        drain, gate_net, source, bulk = (net.lower() for net in device[1])
        if gate_net == gate.lower() and {drain, source} == wanted and (body is None or bulk == body.lower()):
            found.append(index)
    if len(found) != 1:
        where = f", body {body}" if body is not None else ""
        raise NetlistError(f"{len(found)} {model} devices with gate {gate}, channel "
                           f"{'/'.join(sorted(wanted))}{where} (need exactly one)")
    return found[0]


def scale_length(text, cell, model, gate, channel, factor):
    """The netlist with one MOS of a cell made longer or shorter by a factor.

    The kit's mismatch never draws length or output conductance, so a sensitivity to them is
    probed on such a copy.
    """
    lines = joined_lines(text)
    body = cells(lines).get(cell)
    if body is None:
        raise NetlistError(f"the netlist holds no cell {cell}")
    index = find_mos(lines, body, model, gate, channel)
    name, nets, device_model, parameters = split_device(lines[index])
    if "l" not in parameters:
        raise NetlistError(f"{name} has no length")
    parameters["l"] = f"{float(parameters['l']) * factor:.6g}"
    lines[index] = join_device(name, nets, device_model, parameters)
    return "\n".join(lines) + "\n"
