"""Behavioural model of abocfia against its transistors, run by signoff as the command bench `model`."""

import math
import os
import re
import subprocess
import sys

from abocfia import measure
from abocfia.netlist import (NFET, PFET, NetlistError, find_mos, join_device, joined_lines, split_device,
                             subckt)
from abocfia.trim import SPICE_INIT

# stated imbalance
# One device of every pair on gm_in's signal path, always the INP side, is made 2 % wider and gets a
# threshold 1 mV lower in magnitude (a DC source in series with its gate), so both raise its drain
# current at a given bias. The same copy of gm_in serves the block run, whose parameters the model
# takes, and the whole circuit, which the model is compared with. Rows: device, type, then gate and
# the two channel nets of the INP and of the INN side.
WIDTH_STEP = 0.02
THRESHOLD_STEP = 1e-3
SIGNAL_PAIRS = (
    ("m1", PFET, ("INP", "cp", "sp"), ("INN", "cn", "sn")),
    ("m1c", PFET, ("INP", "dp", "cp"), ("INN", "dn", "cn")),
    ("top", PFET, ("IB", "xp", "VDD"), ("IB", "xn", "VDD")),
    ("top_cascode", PFET, ("kp", "xp", "sp"), ("kn", "xn", "sn")),
    ("sink", NFET, ("vn", "bp", "VSS"), ("vn", "bn", "VSS")),
    ("sink_cascode", NFET, ("vnc", "dp", "bp"), ("vnc", "dn", "bn")),
    ("m2", NFET, ("gp", "sp", "IOP"), ("gn", "sn", "ION")),
)
PROBED = ("m1", "m1c", "m2")
SIDES = ("p", "n")
R_IN_UNITS = 4

# The comparison is the DC small-signal response at one common mode, as an AC run at 1 nHz, where
# every capacitor is open and the servo has its DC gain. The servo divides the common-mode and the
# differential response by the same loop gain, so their ratio holds.
VCM = 0.35
FREQUENCY = 1e-9

# The common-mode error rests on M1's Vsd to about a microvolt, which is ngspice's default node
# tolerance, so the operating points of the whole circuit and of the blocks are converged to 10 nV.
# reltol goes down with it, since at its default of 1e-3 it sets the tolerance of every node near 1 V,
# and the whole circuit's CMRR then moved by 0.5 dB with its starting point.
TOLERANCE = ".options reltol=1e-6 vntol=1e-8"

# the summer stays fifth, and the cascode, its gate share and M2 follow it
MISMATCHES = ("gm", "rds", "rs", "rd", "gmc", "rdsc", "kc", "gm2", "rds2")
TERMS = ("gm", "rds", "rs", "rd", "summer", "gmc", "rdsc", "kc", "gm2", "rds2")
MODEL = "build/model/cfia.osdi"


class ModelError(RuntimeError):
    pass


# netlist copies

def locate(lines, span):
    """Index of every device of SIGNAL_PAIRS by (name, side), found before any edit."""
    found = {}
    for name, kind, p_side, n_side in SIGNAL_PAIRS:
        for side, ends in zip(SIDES, (p_side, n_side)):
            found[(name, side)] = find_mos(lines, range(span[0] + 1, span[1]), kind, ends[0], ends[1:])
    return found


def unbalance(lines, index, name, kind):
    """Make one device wider and its threshold lower in magnitude; returns the extra source line."""
    device_name, nets, model, parameters = split_device(lines[index])
    if "w" not in parameters:
        raise ModelError(f"{device_name} has no width")
    parameters["w"] = f"{float(parameters['w']) * (1 + WIDTH_STEP):.6g}"
    shifted = f"model_vt_{name}"
    nets = list(nets)
    original_gate = nets[1]
    nets[1] = shifted
    lines[index] = join_device(device_name, nets, model, parameters)
    step = -THRESHOLD_STEP if kind == PFET else THRESHOLD_STEP
    return f"Vmodel_vt_{name} {shifted} {original_gate} {step:g}"


def rename_net(lines, index, old, new):
    name, nets, model, parameters = split_device(lines[index])
    nets = [new if net.lower() == old else net for net in nets]
    lines[index] = join_device(name, nets, model, parameters)
    return nets


def probe(lines, span, found, side):
    """Meter M1's source, R_in's end at S and M1C's drain on one side, and name M1, M1C and M2."""
    s_net, d_net = ("sp", "dp") if side == "p" else ("sn", "dn")
    extra = []

    nets = rename_net(lines, found[("m1", side)], s_net, f"{s_net}_m1")
    # extraction may swap drain and source, so the body tells S
    if nets[3] != f"{s_net}_m1" or nets.count(f"{s_net}_m1") != 2:
        raise ModelError(f"M1 on side {side} does not have its source and body at {s_net}")
    extra.append(f"Vmodel_m1{side} {s_net} {s_net}_m1 0")

    units = 0
    for index in range(span[0] + 1, span[1]):
        device = split_device(lines[index])
        if device is None or "res_high_po" not in device[2].lower() or len(device[1]) != 3:
            continue
        ends = [net.lower() for net in device[1][:2]]
        if s_net in ends and ends != [s_net, s_net]:
            rename_net(lines, index, s_net, f"{s_net}_r")
            units += 1
    if units != R_IN_UNITS:
        raise ModelError(f"{units} R_in units end at {s_net} (need {R_IN_UNITS})")
    extra.append(f"Vmodel_r{side} {s_net} {s_net}_r 0")

    rename_net(lines, found[("m1c", side)], d_net, f"{d_net}_c")
    extra.append(f"Vmodel_c{side} {d_net}_c {d_net} 0")

    for name in PROBED:
        index = found[(name, side)]
        _, nets, model, parameters = split_device(lines[index])
        lines[index] = join_device(f"xmodel_{name}{side}", nets, model, parameters)
    return extra


def gm_in_copy(text, unbalanced, probed, name="gm_in"):
    """The gm_in subcircuit of a netlist, renamed, unbalanced and metered as asked."""
    lines = joined_lines(text)
    span = subckt(lines, "gm_in")
    found = locate(lines, span)
    extra = []
    if unbalanced:
        for device, kind, _, _ in SIGNAL_PAIRS:
            extra.append(unbalance(lines, found[(device, "p")], device, kind))
    if probed:
        for side in SIDES:
            extra.extend(probe(lines, span, found, side))
    header = lines[span[0]].split()
    header[1] = name
    body = [" ".join(header)] + lines[span[0] + 1:span[1]] + extra + [lines[span[1]]]
    return body, span


def netlist_with(text, replacement_body):
    """The whole netlist with gm_in replaced by another body of the same name."""
    lines = joined_lines(text)
    span = subckt(lines, "gm_in")
    return "\n".join(lines[:span[0]] + replacement_body + lines[span[1] + 1:]) + "\n"


# ngspice

FAILURE = re.compile(r"^error|singular matrix|iteration limit|timestep too small|no convergence"
                     r"|doanalyses: .*failed|simulation\(s\) aborted", re.I | re.M)


def run_ngspice(folder, deck_name, text, seconds=600):
    path = os.path.join(folder, deck_name)
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                                timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise ModelError(f"{deck_name}: ngspice took more than {seconds} s") from error
    log = result.stdout + result.stderr
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(log)
    if result.returncode != 0 or FAILURE.search(log):
        raise ModelError(f"{deck_name}: ngspice failed (see {deck_name[:-3]}.log)")
    return log


def printed(log, names):
    """Values printed as 'name = value' by ngspice, for every name asked; any missing one fails."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise ModelError(f"unparsed value in '{line.strip()}'") from error
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise ModelError(f"ngspice printed no value for {', '.join(missing)}")
    result = {name: values[name.lower()] for name in names}
    for name, value in result.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not a number")
    return result


def complex_at(path, names):
    """First row of a wrdata table, as complex values where the vector is complex."""
    table = measure.read_table(path)
    values = {}
    for name in names:
        _, vector = measure.vector(table, name)
        values[name] = complex(vector[0])
    return values


# decks

POINT = ("v(xdut.o)", "v(xdut.f1)", "v(xdut.f2)", "v(inp)", "v(inn)", "v(out)")


def whole_deck(root, netlist):
    return f"""* abocfia whole circuit, dc small-signal common-mode and differential response
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
.include {root}/ip/abocfia.spice
.include {root}/benches/fixture.sp
.include {root}/benches/nodeset.sp
.param vcm={VCM} g40=1
{TOLERANCE}

Vsup vdd 0 {{vdd}}
* both sources raise INN and lower INP, a pure differential drive
Vsig_p bp sp dc 0 ac 0
Vsig_n inn bn dc 0 ac 0
xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia

.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.o) v(xdut.f1) v(xdut.f2) v(inp) v(inn) v(out)
alter @vexc[acmag] = 2
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata whole_cm.dat v(out)
alter @vexc[acmag] = 0
alter @vsig_p[acmag] = 0.5
alter @vsig_n[acmag] = 0.5
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata whole_dm.dat v(out)
.endc
.end
"""


def transistors(folder, root, netlist, tag):
    """CMRR of the whole circuit and its operating point at O and the fold nodes."""
    log = run_ngspice(folder, f"whole_{tag}.sp", whole_deck(root, netlist))
    point = printed(log, POINT)
    for mode in ("cm", "dm"):
        os.replace(os.path.join(folder, f"whole_{mode}.dat"), os.path.join(folder, f"whole_{tag}_{mode}.dat"))
    common = complex_at(os.path.join(folder, f"whole_{tag}_cm.dat"), ["v(out)"])["v(out)"]
    differential = complex_at(os.path.join(folder, f"whole_{tag}_dm.dat"), ["v(out)"])["v(out)"]
    return point, cmrr_db(differential, common)


FEEDBACK_PAIRS = (
    ("m1", PFET, ("SENSE", "cp", "ssp"), ("REF", "cn", "ssn")),
    ("m1c", PFET, ("SENSE", "dp", "cp"), ("REF", "dn", "cn")),
    ("m2", NFET, ("gp", "sp", "IOP"), ("gn", "sn", "ION")),
)


def gm_fb_copy(text):
    """gm_fb renamed gm_fb_model, with M1, M1C and M2 named for the operating point."""
    lines = joined_lines(text)
    span = subckt(lines, "gm_fb")
    for name, kind, p_side, n_side in FEEDBACK_PAIRS:
        for side, ends in zip(SIDES, (p_side, n_side)):
            index = find_mos(lines, range(span[0] + 1, span[1]), kind, ends[0], ends[1:])
            _, nets, model, parameters = split_device(lines[index])
            lines[index] = join_device(f"xmodel_{name}{side}", nets, model, parameters)
    header = lines[span[0]].split()
    header[1] = "gm_fb_model"
    return [" ".join(header)] + lines[span[0] + 1:span[1] + 1]


def device_vector(instance, device, kind, item):
    return f"@m.{instance}.xmodel_{device}.msky130_fd_pr__{kind}_01v8[{item}]"


DEVICES = (("m1", "pfet"), ("m1c", "pfet"), ("m2", "nfet"))
ITEMS = ("gm", "gds", "id")
BLOCKS = ("bal", "unb", "fb")


def op_items():
    return [device_vector(f"x{tag}", f"{device}{side}", kind, item)
            for tag in BLOCKS for side in SIDES for device, kind in DEVICES for item in ITEMS]


def ac_vectors():
    names = []
    for tag in ("bal", "unb"):
        for side in SIDES:
            s, d = ("sp", "dp") if side == "p" else ("sn", "dn")
            names += [f"v(x{tag}.{s})", f"v(x{tag}.{d})", f"v(in{side}_{tag})", f"i(v.x{tag}.vmodel_m1{side})",
                      f"i(v.x{tag}.vmodel_r{side})", f"i(v.x{tag}.vmodel_c{side})"]
    names += [f"i(vio{side}_{tag})" for tag in BLOCKS for side in SIDES]
    names += ["v(xfb.ssp)", "v(xfb.ssn)", "v(sense)"]
    return names


def block_deck(probe_file, points):
    """gm_in balanced and unbalanced, and gm_fb in its 40 dB range, each at the inputs and fold
    voltages of its whole circuit.

    The inputs carry the servo's correction too, because the DC difference that nulls the offset
    sets M1's Vsd on each side, and the common-mode error of a matched pair rests on that.
    """
    lines = ["* abocfia model parameters, transconductor blocks",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {probe_file}",
             TOLERANCE,
             "",
             "Vsup vdd 0 {vdd}",
             "Ibias vdd ibias 5u",
             "xbias vdd 0 ibias ib_bal ib_unb ib_sum ib_fb ib_dac bias",
             "Vcm cm 0 dc 0 ac 1",
             "Vdm dm 0 dc 0 ac 0"]
    for tag in ("bal", "unb"):
        point = points[tag]
        lines += [f"Binp_{tag} inp_{tag} 0 v = {point['v(inp)']:.9g} + v(cm) + 0.5 * v(dm)",
                  f"Binn_{tag} inn_{tag} 0 v = {point['v(inn)']:.9g} + v(cm) - 0.5 * v(dm)",
                  f"x{tag} vdd 0 inp_{tag} inn_{tag} iop_{tag} ion_{tag} ib_{tag} gm_in_{tag}",
                  f"Viop_{tag} iop_{tag} fold1_{tag} 0",
                  f"Vion_{tag} ion_{tag} fold2_{tag} 0",
                  f"Vfold1_{tag} fold1_{tag} 0 {point['v(xdut.f1)']:.9g}",
                  f"Vfold2_{tag} fold2_{tag} 0 {point['v(xdut.f2)']:.9g}"]
    # gm_fb lands crossed, IOP on F2
    point = points["bal"]
    lines += [f"Bsense sense 0 v = {point['v(out)']:.9g} + v(dm)",
              "Vref ref 0 0.35",
              "xfb vdd 0 sense ref iop_fb ion_fb vdd 0 ib_fb gm_fb_model",
              "Viop_fb iop_fb fold2_bal 0",
              "Vion_fb ion_fb fold1_bal 0"]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "op",
              "print " + " ".join(op_items() + [f"i(vio{side}_{tag})" for tag in BLOCKS for side in SIDES]),
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "wrdata block_cm.dat " + " ".join(ac_vectors()),
              "alter @vcm[acmag] = 0",
              "alter @vdm[acmag] = 1",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "wrdata block_dm.dat " + " ".join(ac_vectors()),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def devices(op_values, tag, side):
    return {device: {item: op_values[device_vector(f"x{tag}", f"{device}{side}", kind, item)] for item in ITEMS}
            for device, kind in DEVICES}


def halves(op_values, common, differential, tag):
    """Each half of gm_in as the generalized stage's g_m, r_ds, r_s and r_d, and R, from one block run.

    r_s is what S sees to AC ground besides M1, M2 and R_in (the top source and the junctions), and
    r_d what D sees besides M1C (the cascoded sink and the level-shift source). Both come from the
    common-mode run, R from the differential one.
    """
    result = {}
    for side in SIDES:
        s, d = ("sp", "dp") if side == "p" else ("sn", "dn")
        op = devices(op_values, tag, side)
        v_s = common[f"v(x{tag}.{s})"].real
        v_d = common[f"v(x{tag}.{d})"].real
        leaving = (common[f"i(v.x{tag}.vmodel_m1{side})"].real + common[f"i(v.x{tag}.vmodel_r{side})"].real
                   + common[f"i(vio{side}_{tag})"].real)
        into_d = common[f"i(v.x{tag}.vmodel_c{side})"].real
        if leaving == 0 or into_d == 0 or v_s == 0:
            raise ModelError(f"block run {tag}: no common-mode current at S or D on side {side}")
        share = common[f"v(in{side}_{tag})"].real / v_s
        if not 0 < share < 2:
            raise ModelError(f"block run {tag}: M1C's gate moves by {share:.6g} of S on side {side}")
        result[side] = {
            "gm": op["m1"]["gm"], "rds": 1 / op["m1"]["gds"],
            "gmc": op["m1c"]["gm"], "rdsc": 1 / op["m1c"]["gds"],
            # M1C's gate is the input, which S follows by a little less than 1
            "kc": share,
            "gm2": op["m2"]["gm"], "rds2": 1 / op["m2"]["gds"],
            # the rest of S's current goes to AC ground, so it is the negative of what leaves
            "rs": v_s / -leaving, "rd": v_d / into_d,
        }
    v_diff = (differential[f"v(x{tag}.sp)"] - differential[f"v(x{tag}.sn)"]).real
    through = (differential[f"i(v.x{tag}.vmodel_rp)"] - differential[f"i(v.x{tag}.vmodel_rn)"]).real / 2
    if through == 0:
        raise ModelError(f"block run {tag}: no current through R_in")
    result["r"] = v_diff / through
    return result


def feedback(op_values, differential):
    """gm_fb's devices, and R_fb as the Kelvin taps' difference over the current through it."""
    op = {side: devices(op_values, "fb", side) for side in SIDES}

    def mean(device, item):
        return (op["p"][device][item] + op["n"][device][item]) / 2

    through = (differential["i(vion_fb)"] - differential["i(viop_fb)"]).real / 2
    taps = (differential["v(xfb.ssp)"] - differential["v(xfb.ssn)"]).real
    if through == 0 or differential["v(xfb.ssp)"].real == 0:
        raise ModelError("block run fb: no differential output current")
    share = differential["v(sense)"].real / differential["v(xfb.ssp)"].real
    if not 0 < share < 2:
        raise ModelError(f"block run fb: M1C's gate moves by {share:.6g} of S")
    return {"gm_fb": mean("m1", "gm"), "rds_fb": 1 / mean("m1", "gds"), "gmc_fb": mean("m1c", "gm"),
            "rdsc_fb": 1 / mean("m1c", "gds"), "gm2_fb": mean("m2", "gm"), "rds2_fb": 1 / mean("m2", "gds"),
            "kc_fb": share, "r_fb": taps / through}


def sigmas(sides):
    """Mismatch factors as defined in Section 2, side 1 being INP."""
    one, two = sides["p"], sides["n"]

    def mean(key):
        return (one[key] + two[key]) / 2

    return {"gm": (two["gm"] - one["gm"]) / mean("gm"),
            "rds": (two["rds"] - one["rds"]) / mean("rds"),
            "rs": (one["rs"] - two["rs"]) / mean("rs"),
            "rd": (two["rd"] - one["rd"]) / mean("rd"),
            # M1C's own gain and its gate's share set what of S's move reaches M1's drain
            "gmc": (two["gmc"] - one["gmc"]) / mean("gmc"),
            "rdsc": (two["rdsc"] - one["rdsc"]) / mean("rdsc"),
            "kc": (two["kc"] - one["kc"]) / mean("kc"),
            "gm2": (two["gm2"] - one["gm2"]) / mean("gm2"),
            "rds2": (two["rds2"] - one["rds2"]) / mean("rds2")}


def nominal(sides):
    return {key: (sides["p"][key] + sides["n"][key]) / 2 for key in sides["p"]}


def summer_deck(point, fold_currents):
    return f"""* abocfia model parameters, summer block with the trim dac at code 16
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

Vsup vdd 0 {{vdd}}
Ibias vdd ibias 5u
xbias vdd 0 ibias ib_in ib_fb ib_sum ib_out ib_dac bias
xsummer vdd 0 f1 f2 o ib_sum summer
xtrim vdd 0 f1 f2 vdd 0 0 0 0 0 vdd vdd vdd vdd ib_dac trim_dac
Ifold1 0 f1 dc {fold_currents[0]:.6g} ac 1
Ifold2 0 f2 dc {fold_currents[1]:.6g} ac 0
Vo o 0 {point['v(xdut.o)']:.6g}

.control
set wr_singlescale
set wr_vecnames
op
print v(f1) v(f2)
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata summer_1.dat i(vo)
alter @ifold1[acmag] = 0
alter @ifold2[acmag] = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
wrdata summer_2.dat i(vo)
.endc
.end
"""


def summer(folder, point, fold_currents):
    """Current into O, with O held, for a current into F1 (a1) and into F2 (a2)."""
    log = run_ngspice(folder, "summer.sp", summer_deck(point, fold_currents))
    printed(log, ["v(f1)", "v(f2)"])
    a1 = complex_at(os.path.join(folder, "summer_1.dat"), ["i(vo)"])["i(vo)"].real
    a2 = complex_at(os.path.join(folder, "summer_2.dat"), ["i(vo)"])["i(vo)"].real
    if a1 == 0 or a2 == 0 or a1 * a2 > 0:
        raise ModelError(f"summer run: fold gains {a1:.6g} and {a2:.6g} are not of opposite sign")
    return a1, a2


# the model

def instance_line(name, inputs, output, values):
    return f"N{name} {inputs[0]} {inputs[1]} {output} cfia_model " + " ".join(
        f"{key}={value:.9g}" for key, value in values.items())


def model_cases(stage, factors, fb, fold_gains):
    """Instances of the model: the differential gain, each term alone, the total."""
    a1, a2 = fold_gains
    ideal = (a1 - a2) / 2
    base = dict(stage)
    base.update(fb)
    cases = {"dm": dict(base, a1=ideal, a2=-ideal)}
    for term in MISMATCHES:
        cases[term] = dict(base, a1=ideal, a2=-ideal, **{f"sigma_{term}": factors[term]})
    cases["summer"] = dict(base, a1=a1, a2=a2)
    cases["total"] = dict(base, a1=a1, a2=a2, **{f"sigma_{term}": factors[term] for term in MISMATCHES})
    return cases


def model_deck(root, cases):
    lines = ["* abocfia behavioural model, dc small-signal",
             ".model cfia_model cfia",
             "Vcm cm 0 1",
             "Vp dp 0 0.5",
             "Vn dn 0 -0.5"]
    for name, values in cases.items():
        inputs = ("dp", "dn") if name == "dm" else ("cm", "cm")
        lines.append(instance_line(name, inputs, f"out_{name}", values))
    lines += [".control",
              f"pre_osdi {os.path.join(root, MODEL)}",
              "op",
              "print " + " ".join(f"v(out_{name})" for name in cases),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_model(folder, root, cases):
    log = run_ngspice(folder, "model.sp", model_deck(root, cases))
    out = printed(log, [f"v(out_{name})" for name in cases])
    return {name: out[f"v(out_{name})"] for name in cases}


def model_stage(sides):
    stage = {key: value for key, value in nominal(sides).items()
             if key in ("gm", "rds", "rs", "rd", "gmc", "rdsc", "kc", "gm2", "rds2")}
    stage["r"] = sides["r"]
    return stage


def terms(outputs):
    """Input-referred common-mode gain of each term and of the total, signed."""
    gain = outputs["dm"]
    if gain == 0:
        raise ModelError("the model has no differential gain")
    return {name: value / gain for name, value in outputs.items() if name != "dm"}


def dominant(gains):
    """1-based position in TERMS of the term with the largest common-mode gain."""
    return 1 + max(range(len(TERMS)), key=lambda index: abs(gains[TERMS[index]]))


def cmrr_db(differential, common):
    if common == 0 or not (math.isfinite(abs(differential)) and math.isfinite(abs(common))):
        raise ModelError("no common-mode response to compare")
    return 20 * math.log10(abs(differential) / abs(common))


def to_db(gain):
    if gain == 0 or not math.isfinite(gain):
        raise ModelError("a common-mode gain of zero or not a number has no CMRR")
    return -20 * math.log10(abs(gain))


def error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model: run it as a signoff command bench (SIGNOFF_DIR, _HEADER, _NETLIST)", file=sys.stderr)
        return 2
    root = os.getcwd()
    osdi = os.path.join(root, MODEL)
    if not os.path.isfile(osdi):
        print(f"model: {MODEL} is missing (make {MODEL})", file=sys.stderr)
        return 2
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()

    try:
        unbalanced = os.path.join(folder, "cells_unbalanced.spice")
        body, _ = gm_in_copy(text, unbalanced=True, probed=False)
        with open(unbalanced, "w") as handle:
            handle.write(netlist_with(text, body))
        points = {}
        points["bal"], transistor_balanced = transistors(folder, root, os.environ["SIGNOFF_NETLIST"], "balanced")
        points["unb"], transistor = transistors(folder, root, unbalanced, "unbalanced")

        probes = os.path.join(folder, "blocks.spice")
        copies = []
        for tag, state in (("bal", False), ("unb", True)):
            copies += gm_in_copy(text, unbalanced=state, probed=True, name=f"gm_in_{tag}")[0]
        copies += gm_fb_copy(text)
        with open(probes, "w") as handle:
            handle.write("\n".join(copies) + "\n")
        log = run_ngspice(folder, "blocks.sp", block_deck(probes, points))
        outputs = [f"i(vio{side}_{tag})" for tag in BLOCKS for side in SIDES]
        op_values = printed(log, op_items() + outputs)
        common = complex_at(os.path.join(folder, "block_cm.dat"), ac_vectors())
        differential = complex_at(os.path.join(folder, "block_dm.dat"), ac_vectors())
        sides = {tag: halves(op_values, common, differential, tag) for tag in ("bal", "unb")}
        fb = feedback(op_values, differential)

        fold_currents = (op_values["i(viop_bal)"] + op_values["i(vion_fb)"],
                         op_values["i(vion_bal)"] + op_values["i(viop_fb)"])
        fold_gains = summer(folder, points["bal"], fold_currents)

        results = {}
        for tag in ("bal", "unb"):
            results[tag] = terms(run_model(folder, root,
                                           model_cases(model_stage(sides[tag]), sigmas(sides[tag]), fb,
                                                       fold_gains)))
    except (ModelError, NetlistError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    gains = results["unb"]
    model_db = to_db(gains["total"])
    factors = sigmas(sides["unb"])
    stage = model_stage(sides["unb"])
    print(f"imbalance: INP side of {', '.join(name for name, *_ in SIGNAL_PAIRS)} in gm_in, "
          f"W +{WIDTH_STEP * 100:g} %, |Vt| -{THRESHOLD_STEP * 1e3:g} mV")
    print(f"comparison: dc small-signal at a common mode of {VCM} V, 40 dB range")
    print(f"cmrr_err_db = {error_db(model_db, transistor):.4g}")
    print(f"cmrr_model_db = {model_db:.5g}")
    print(f"cmrr_transistor_db = {transistor:.5g}")
    print(f"cmrr_model_balanced_db = {to_db(results['bal']['total']):.5g}")
    print(f"cmrr_transistor_balanced_db = {transistor_balanced:.5g}")
    for term in TERMS:
        print(f"term_{term}_db = {to_db(gains[term]):.5g}")
        print(f"term_{term}_na = {gains[term] / stage['r'] * 1e9:.5g}")
    print("dominant_term: " + ", ".join(f"{index} {term}" for index, term in enumerate(TERMS, 1)))
    print(f"dominant_term = {dominant(gains)}")
    for term, value in factors.items():
        print(f"sigma_{term} = {value:.5g}")
    print(f"gm_us = {stage['gm'] * 1e6:.5g}")
    print(f"rds_kohm = {stage['rds'] / 1e3:.5g}")
    print(f"rs_gohm = {stage['rs'] / 1e9:.5g}")
    print(f"rd_mohm = {stage['rd'] / 1e6:.5g}")
    print(f"r_kohm = {stage['r'] / 1e3:.5g}")
    print(f"r_fb_kohm = {fb['r_fb'] / 1e3:.5g}")
    print(f"summer_a1 = {fold_gains[0]:.5g}")
    print(f"summer_a2 = {fold_gains[1]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
