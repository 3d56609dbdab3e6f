"""Offset, gain error and CMRR of abocfia by mismatch source, run by signoff as the command bench
`budget` at tt. Sigmas are those of the kit's library that signoff simulates (libs.tech/combined)."""

import concurrent.futures
import csv
import math
import os
import re
import sys

import numpy as np

from abocfia import trim
from abocfia.netlist import NFET, PFET, NetlistError, cells, find_mos, joined_lines

# kit matching constants, models_global.spice: threshold in V·um, sheet in um
VT_MATCH = {"sky130_fd_pr__pfet_01v8": 5.856e-3,     # sw_mm_vth0_sky130_fd_pr__pfet_01v8
            "sky130_fd_pr__nfet_01v8": 3.356e-3}     # sw_mm_vth0_sky130_fd_pr__nfet_01v8
BODY_MATCH = 2.06e-2                                  # sw_mm_sky130_fd_pr__res_high_po
HEAD_MATCH = 6.3e-2                                   # sw_mm_sky130_fd_pr__res_generic_po_head

# res_high_po at tt, models_resistors.spice and parameters_res_nom.spice
SHEET = 325.0                                         # sw_sky130_fd_pr__res_high_po_rs
HEAD = 345.8312                                       # rhead_ps, one head a unit
POLY_WIDTHS = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_2p85": 2.85}

STEP_VT = 2e-3          # gate offset between the two devices of a pair, +-1 mV
STEP_LENGTH = 0.01      # relative length step of an array, or between the arrays of a pair
COMMON_MODES = (0.2, 0.3, 0.4, 0.5)
# the common-mode span and its 0.1 V windows, as the cmrr bench takes them
WINDOWS = ((0.2, 0.5), (0.2, 0.3), (0.3, 0.4), (0.4, 0.5))
RANGES = (0, 1)
WORKERS = 2


class BudgetError(RuntimeError):
    pass


def poly_unit(width, length):
    """Resistance and relative sigma of one res_high_po unit, as the kit draws it.

    The kit draws the body sheet with 1/sqrt(w·l) and the one head with 1/sqrt(w), each on its own.
    Returns (total ohm, body ohm, relative sigma of the total).
    """
    width_eff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    body = SHEET * (length + 0.247) / width_eff
    head = HEAD / (width_eff + 0.1558)
    sigma = math.hypot(body * BODY_MATCH / math.sqrt(width * length), head * HEAD_MATCH / math.sqrt(width))
    return body + head, body, sigma / (body + head)


def array_weights(units, segments):
    """Share of each unit in the resistance of an array, d ln R / d ln R_unit.

    units is a list of (net, net) of equal resistors, segments the (net, net) pairs whose
    resistances add up to the array's. Every unit must carry current in exactly one segment.
    """
    total = 0.0
    weights = np.zeros(len(units))
    claimed = np.zeros(len(units), dtype=bool)
    for start, stop in segments:
        reached, frontier = {start}, [start]
        while frontier:
            net = frontier.pop()
            for a, b in units:
                for here, there in ((a, b), (b, a)):
                    if here == net and there not in reached:
                        reached.add(there)
                        frontier.append(there)
        if stop not in reached:
            raise BudgetError(f"the array does not join {start} to {stop}")
        nets = sorted(reached - {stop})
        index = {net: k for k, net in enumerate(nets)}
        conductance = np.zeros((len(nets), len(nets)))
        for a, b in units:
            if a not in reached:
                continue
            for here, there in ((a, b), (b, a)):
                if here in index:
                    conductance[index[here], index[here]] += 1
                    if there in index:
                        conductance[index[here], index[there]] -= 1
        # one ampere in at start, stop at ground
        source = np.zeros(len(nets))
        source[index[start]] = 1.0
        solved = np.linalg.solve(conductance, source)
        voltage = {net: solved[index[net]] for net in nets}
        voltage[stop] = 0.0
        total += voltage[start]
        for k, (a, b) in enumerate(units):
            if a not in reached:
                continue
            # a unit's share of the resistance goes as the square of its current
            drop = voltage[a] - voltage[b]
            if abs(drop) > 1e-12:
                if claimed[k]:
                    raise BudgetError(f"unit {a}-{b} carries current in two segments")
                claimed[k] = True
                weights[k] = drop ** 2
    if not claimed.all():
        raise BudgetError("a unit of the array carries no current")
    return weights / total


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def cmrr_db(span_volts, swing):
    """DC CMRR of an offset that moves by span_volts over the common-mode swing."""
    if not math.isfinite(span_volts):
        raise BudgetError("the offset span is not a number")
    if span_volts == 0:
        return math.inf
    return 20 * math.log10(swing / abs(span_volts))


# sources: name, block, kind, and the devices of each side by their terminal nets. A MOS is
# (model, gate, {drain, source}, body); an array is (model, nets that hold it, segments, units)
WIDE, NARROW = "sky130_fd_pr__res_high_po_2p85", "sky130_fd_pr__res_high_po_0p35"


def follower_pairs(block, m1_p, m1_n):
    """The device pairs of one super-source-follower transconductor."""
    return [
        ("m1", block, "vt", m1_p, m1_n),
        ("m1_cascode", block, "vt", (PFET, m1_p[1], {"dp", "cp"}, "cp"), (PFET, m1_n[1], {"dn", "cn"}, "cn")),
        ("top", block, "vt", (PFET, "ib", {"xp", "vdd"}, "vdd"), (PFET, "ib", {"xn", "vdd"}, "vdd")),
        ("top_cascode", block, "vt", (PFET, "kp", {"sp", "xp"}, "vdd"), (PFET, "kn", {"sn", "xn"}, "vdd")),
        ("booster", block, "vt", (PFET, "vx", {"ap", "xp"}, "vdd"), (PFET, "vx", {"an", "xn"}, "vdd")),
        ("booster_load", block, "vt", (PFET, "ib", {"kp", "vdd"}, "vdd"), (PFET, "ib", {"kn", "vdd"}, "vdd")),
        ("booster_diode", block, "vt", (NFET, "ap", {"ap", "vss"}, "vss"), (NFET, "an", {"an", "vss"}, "vss")),
        ("booster_mirror", block, "vt", (NFET, "ap", {"kp", "vss"}, "vss"), (NFET, "an", {"kn", "vss"}, "vss")),
        ("sink", block, "vt", (NFET, "vn", {"bp", "vss"}, "vss"), (NFET, "vn", {"bn", "vss"}, "vss")),
        ("sink_cascode", block, "vt", (NFET, "vnc", {"dp", "bp"}, "vss"), (NFET, "vnc", {"dn", "bn"}, "vss")),
        ("shift_source", block, "vt", (PFET, "ib", {"gp", "slp"}, "vdd"), (PFET, "ib", {"gn", "sln"}, "vdd")),
        ("m2", block, "vt", (NFET, "gp", {"sp", "iop"}, "vss"), (NFET, "gn", {"sn", "ion"}, "vss")),
        ("shift_string", block, "pair_array",
         (NARROW, {"gp", "dp"} | {f"lp{k}" for k in range(1, 5)}, [("gp", "dp")], 5),
         (NARROW, {"gn", "dn"} | {f"ln{k}" for k in range(1, 5)}, [("gn", "dn")], 5)),
        ("shift_set", block, "pair_array", (NARROW, {"vdd", "slp"}, [("vdd", "slp")], 1),
         (NARROW, {"vdd", "sln"}, [("vdd", "sln")], 1)),
    ]


R_IN_NETS = {"sp", "sn"} | {f"r{string}{tap}" for string in range(1, 5) for tap in "abc"}
R_FB_CENTRE = {"tp", "tn"} | {f"r{k}" for k in range(45, 54)}
R_FB_OUTER = {"ep", "tp", "tn", "en"} | {f"r{k}" for k in list(range(1, 45)) + list(range(54, 98))}

SOURCES = (
    follower_pairs("gm_in", (PFET, "inp", {"cp", "sp"}, "sp"), (PFET, "inn", {"cn", "sn"}, "sn"))
    + [("r_in", "gm_in", "array", (WIDE, R_IN_NETS, [("sp", "sn")], 16))]
    + follower_pairs("gm_fb", (PFET, "sense", {"cp", "ssp"}, "ssp"), (PFET, "ref", {"cn", "ssn"}, "ssn"))
    + [("switch_force_40", "gm_fb", "vt", (PFET, "g40b", {"sp", "ep"}, "sp"), (PFET, "g40b", {"sn", "en"}, "sn")),
       ("switch_force_20", "gm_fb", "vt", (PFET, "g40", {"sp", "tp"}, "sp"), (PFET, "g40", {"sn", "tn"}, "sn")),
       ("switch_sense_40", "gm_fb", "vt", (PFET, "g40b", {"ssp", "ep"}, "ssp"),
        (PFET, "g40b", {"ssn", "en"}, "ssn")),
       ("switch_sense_20", "gm_fb", "vt", (PFET, "g40", {"ssp", "tp"}, "ssp"), (PFET, "g40", {"ssn", "tn"}, "ssn")),
       ("r_fb_centre", "gm_fb", "array", (WIDE, R_FB_CENTRE, [("tp", "tn")], 10)),
       ("r_fb_outer", "gm_fb", "array", (WIDE, R_FB_OUTER, [("ep", "tp"), ("tn", "en")], 90)),
       ("fold_sink", "summer", "vt", (NFET, "bn", {"f1", "s1"}, "vss"), (NFET, "bn", {"f2", "s2"}, "vss")),
       ("fold_cascode", "summer", "vt", (NFET, "cn", {"o", "f1"}, "vss"), (NFET, "cn", {"cp", "f2"}, "vss")),
       ("load_mirror", "summer", "vt", (PFET, "g", {"p1", "vdd"}, "vdd"), (PFET, "g", {"p2", "vdd"}, "vdd")),
       ("load_cascode", "summer", "vt", (PFET, "cp", {"o", "p1"}, "vdd"), (PFET, "cp", {"g", "p2"}, "vdd")),
       ("fold_degeneration", "summer", "pair_array", (WIDE, {"s1", "t1", "vss"}, [("s1", "vss")], 4),
        (WIDE, {"s2", "t2", "vss"}, [("s2", "vss")], 4))]
)


def find_array(lines, numbers, wanted, label):
    model, nets, segments, count = wanted
    found, units = [], []
    for number in numbers:
        words = lines[number].split()
        if len(words) < 5 or words[0][0].lower() != "x" or words[4].lower() != model:
            continue
        ends = words[1].lower(), words[2].lower()
        if ends[0] in nets and ends[1] in nets and ends[0] != ends[1]:
            found.append(number)
            units.append(ends)
    if len(found) != count:
        raise BudgetError(f"{label}: {len(found)} units of {model} among {sorted(nets)}, {count} expected")
    weights = array_weights(units, segments)
    return found, weights


def parameter(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return float(word.split("=", 1)[1])
    raise BudgetError(f"{words[0]} has no {key}")


def plan(text):
    """Edits the netlist text and returns it with one entry per source: its parameter and sigma.

    A pair gets +x/2 on one side and -x/2 on the other (a gate source, or a length scale), an array
    its whole step, so x is always the imbalance whose kit sigma is given.
    """
    lines = joined_lines(text)
    bodies = cells(lines)
    entries = []
    for index, (name, block, kind, *sides) in enumerate(SOURCES):
        label = f"{block}.{name}"
        if block not in bodies:
            raise BudgetError(f"{label}: the netlist holds no cell {block}")
        numbers = bodies[block]
        knob = f"mm_{index}"
        if kind == "vt":
            areas = []
            for side, sign in zip(sides, (0.5, -0.5)):
                try:
                    number = find_mos(lines, numbers, *side)
                except NetlistError as error:
                    raise BudgetError(f"{label}: {error}") from error
                words = lines[number].split()
                gate = words[2]
                side_name = f"{index}{'p' if sign > 0 else 'n'}"
                moved = f"{gate}_mm{side_name}"
                words[2] = moved
                lines[number] = " ".join(words) + f"\nVmm{side_name} {moved} {gate} {{{sign}*{knob}}}"
                areas.append(parameter(words, "w") * parameter(words, "l"))
            match = VT_MATCH[sides[0][0]]
            sigma = math.sqrt(sum(match ** 2 / area for area in areas))
            entries.append({"source": label, "knob": knob, "step": STEP_VT, "sigma": sigma, "unit": "V"})
            continue
        shares, variances = [], []
        for side, sign in zip(sides, (0.5, -0.5) if kind == "pair_array" else (1.0,)):
            found, weights = find_array(lines, numbers, side, label)
            variance = 0.0
            for number, weight in zip(found, weights):
                words = lines[number].split()
                length = parameter(words, "l")
                total, body, sigma_unit = poly_unit(POLY_WIDTHS[side[0]], length)
                variance += (weight * sigma_unit) ** 2
                # the length scales the body only, which is this share of the unit
                shares.append(body * length / (length + 0.247) / total)
                words = [word for word in words if not word.lower().startswith("l=")]
                lines[number] = " ".join(words) + f" l={{{length}*(1{sign:+}*{knob})}}"
            variances.append(variance)
        if max(shares) - min(shares) > 1e-6:
            raise BudgetError(f"{label}: the units of the array differ")
        entries.append({"source": label, "knob": knob, "step": STEP_LENGTH * shares[0],
                        "knob_step": STEP_LENGTH, "sigma": math.sqrt(sum(variances)), "unit": "1"})
    return "\n".join(lines) + "\n", entries


def write_deck(folder, root, cells):
    netlist = os.path.join(folder, "budget_cells.spice")
    with open(netlist, "w") as handle:
        handle.write(cells)
    head = trim.deck_head(folder, root, "abocfia mismatch budget", netlist)
    deck = os.path.join(folder, "budget.sp")
    with open(deck, "w") as handle:
        handle.write(head)
        handle.write(".param " + " ".join(f"mm_{k}=0" for k in range(len(SOURCES))) + "\n")
        handle.write("Vsup vdd 0 {vdd}\n")
        handle.write("Vsig_p bp sp dc 0 ac 0.5\n")
        handle.write("Esig_n inn bn bp sp 1\n")
        handle.write("xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia\n")
        handle.write(".end\n")
    return deck


def value(answer, name):
    for line in answer:
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
        if match:
            return float(match.group(1))
    raise BudgetError(f"no {name} in the answer")


def operating_point(spice, knob, step, g40, vcm, gain):
    """Offset (V) and, on request, the 10 Hz gain with one knob set."""
    spice.command(f"alterparam {knob}={step}")
    spice.command(f"alterparam g40={g40}")
    spice.command(f"alterparam vcm={vcm}")
    spice.command("reset")
    answer = spice.command("op")
    if any(re.search(r"^error|singular matrix|iteration limit|timestep too small", line, re.I)
           for line in answer) or not any(line.startswith("No. of Data Rows") for line in answer):
        raise BudgetError(f"operating point failed with {knob}={step}, g40={g40}, vcm={vcm}")
    offset = value(spice.command("print v(vos)"), "v(vos)")
    if not gain:
        return offset, None
    spice.command("ac lin 1 10 10")
    spice.command("let budget_gain = mag(v(out)) / mag(v(inp) - v(inn))")
    return offset, value(spice.command("print budget_gain"), "budget_gain")


def window_name(window):
    return f"cm_{window[0]:g}_{window[1]:g}"


def figures_at(spice, knob, step):
    """Offsets and gain errors (%) in both ranges at 0.35 V, and the move of the 40 dB offset
    across each common-mode window."""
    result = {}
    for g40 in RANGES:
        offset, gain = operating_point(spice, knob, step, g40, 0.35, True)
        result[f"vos{g40}"] = offset
        result[f"gain{g40}"] = (gain / 10 ** (1 + g40) - 1) * 100
    offsets = {vcm: operating_point(spice, knob, step, 1, vcm, False)[0] for vcm in COMMON_MODES}
    for window in WINDOWS:
        result[window_name(window)] = offsets[window[1]] - offsets[window[0]]
    spice.command(f"alterparam {knob}=0")
    for name, number in result.items():
        if not math.isfinite(number):
            raise BudgetError(f"{name} with {knob}={step} is not a number")
    return result


def run_share(deck, folder, entries, worker):
    spice = trim.Ngspice(deck, folder, log_name=f"budget_{worker}.log")
    try:
        spice.command("set numdgt=12")
        base = figures_at(spice, "mm_0", 0)
        shifts = []
        for entry in entries:
            moved = figures_at(spice, entry["knob"], entry.get("knob_step", entry["step"]))
            shifts.append({key: moved[key] - base[key] for key in base})
        return base, shifts
    finally:
        spice.close()


def scale(entry, shift):
    """One source's share of each figure at one sigma of its imbalance."""
    factor = entry["sigma"] / entry["step"]
    row = {"vos20_uv": shift["vos0"] * factor * 1e6, "vos40_uv": shift["vos1"] * factor * 1e6,
           "gain20_pct": shift["gain0"] * factor, "gain40_pct": shift["gain1"] * factor}
    for window in WINDOWS:
        row[window_name(window)] = shift[window_name(window)] * factor * 1e6
    return row


PRINTED = ("vos20_uv", "vos40_uv", "gain20_pct", "gain40_pct")
COLUMNS = ("vos20_uv", "vos40_uv", "gain20_pct", "gain40_pct") + tuple(window_name(w) for w in WINDOWS)


def least_window(moves):
    """The window whose offset move (uV) gives the least CMRR, and that CMRR."""
    return min(((window, cmrr_db(moves[window_name(window)] * 1e-6, window[1] - window[0]))
                for window in WINDOWS), key=lambda item: item[1])


def totals(rows):
    """Root-sum-square of every column, the CMRR of the window where it is least, and each row's
    CMRR term in that window."""
    summed = {key: rss(row[key] for row in rows) for key in COLUMNS}
    window, summed["cmrr_db"] = least_window(summed)
    terms = [cmrr_db(row[window_name(window)] * 1e-6, window[1] - window[0]) for row in rows]
    return summed, window, terms


def write_table(path, base, rows, entries):
    summed, window, terms = totals(rows)
    nominal = {"vos20_uv": base["vos0"] * 1e6, "vos40_uv": base["vos1"] * 1e6,
               "gain20_pct": base["gain0"], "gain40_pct": base["gain1"]}
    nominal.update({window_name(w): base[window_name(w)] * 1e6 for w in WINDOWS})
    nominal_window, nominal_cmrr = least_window(nominal)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "sigma", "unit", *COLUMNS, "cmrr_db", "window"])
        for entry, row, term in zip(entries, rows, terms):
            writer.writerow([entry["source"], f"{entry['sigma']:.6g}", entry["unit"],
                             *(f"{row[key]:.6g}" for key in COLUMNS), f"{term:.6g}", window_name(window)])
        writer.writerow(["total", "", "", *(f"{summed[key]:.6g}" for key in COLUMNS),
                         f"{summed['cmrr_db']:.6g}", window_name(window)])
        writer.writerow(["nominal", "", "", *(f"{nominal[key]:.6g}" for key in COLUMNS),
                         f"{nominal_cmrr:.6g}", window_name(nominal_window)])
    return summed, terms


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("budget: run it as a signoff command bench (SIGNOFF_DIR, _HEADER, _NETLIST)", file=sys.stderr)
        return 2
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            cells, entries = plan(handle.read())
        deck = write_deck(folder, os.getcwd(), cells)
        shares = [entries[worker::WORKERS] for worker in range(WORKERS)]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = list(pool.map(lambda worker: run_share(deck, folder, shares[worker], worker), range(WORKERS)))
    except (BudgetError, trim.TrimError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    base = runs[0][0]
    shifts = [None] * len(entries)
    for worker, (_, worker_shifts) in enumerate(runs):
        for slot, shift in zip(range(worker, len(entries), WORKERS), worker_shifts):
            shifts[slot] = shift
    rows = [scale(entry, shift) for entry, shift in zip(entries, shifts)]
    try:
        summed, terms = write_table(os.path.join(folder, "budget.csv"), base, rows, entries)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for entry, row, term in zip(entries, rows, terms):
        name = entry["source"].replace(".", "_")
        for key in PRINTED:
            print(f"{name}_{key} = {row[key]:.4g}")
        if math.isfinite(term):
            print(f"{name}_cmrr_db = {term:.4g}")
    for key in PRINTED + ("cmrr_db",):
        print(f"total_{key} = {summed[key]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
