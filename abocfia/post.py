"""Post-processing of the abocfia benches: reads what a deck wrote in its run folder, prints figures.

Usage: python3 -m abocfia.post BENCH [RUN_FOLDER]
The run folder defaults to $SIGNOFF_DIR. Figures are printed as "name = number".
"""

import math
import os
import re
import sys

import numpy as np

from abocfia import measure

SETTLE_TOLERANCE = 1.5e-3
FULL_SCALE_OUT = 0.15


def nominal_gain():
    try:
        g40 = float(os.environ["SIGNOFF_G40"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError("SIGNOFF_G40 is not set to a number") from error
    if g40 not in (0.0, 1.0):
        raise measure.MeasureError(f"g40 must be 0 or 1, not {g40}")
    return 10.0 ** (1 + g40)


COMMON_MODES = ("0.2", "0.35", "0.5")


def end_points(folder, name):
    """The (output, differential input) pairs of a DC sweep over the full-scale end points."""
    table = measure.read_table(os.path.join(folder, name))
    out, plus, minus = (measure.vector(table, vector)[1] for vector in ("v(out)", "v(inp)", "v(inn)"))
    if len(out) != 2:
        raise measure.MeasureError(f"{name} holds {len(out)} points, not the two end points")
    return [(float(out[k]), float(plus[k] - minus[k])) for k in range(2)]


def ac(folder):
    """Gain error and bandwidth at each common mode, the servo correction frozen: the 10 Hz gain and
    the DC end-point gain."""
    gain = nominal_gain()
    small, full, bandwidth, responses = [], [], [], {}
    for common in COMMON_MODES:
        freq, response = measure.vector(measure.read_table(os.path.join(folder, f"ac_{common}.dat")), "v(out)")
        responses[common] = freq, response
        small.append(measure.gain_error_pct(freq, response, gain))
        bandwidth.append(measure.bandwidth_hz(freq, response))
        full.append(measure.endpoint_gain_error_pct(end_points(folder, f"dc_{common}.dat"), gain))
    figures = {
        "gain_err_pct": max(small + full),
        "gain_err_10hz_pct": max(small),
        "gain_err_fs_pct": max(full),
        "bw_khz": min(bandwidth) / 1e3,
    }
    # the servo in place against its correction frozen, where the bench was asked for it
    servoed = os.path.join(folder, "ac_servo.dat")
    if os.path.exists(servoed):
        freq, response = responses["0.35"]
        freq2, response2 = measure.vector(measure.read_table(servoed), "v(out)")
        shift = measure.gain_at(freq2, response2, 10.0) / measure.gain_at(freq, response, 10.0) - 1
        figures["servo_shift_pct"] = abs(shift) * 100.0
    return figures


LOW_BAND = (0.1, 10.0)


def band_rms(freq, density, low, high):
    """Root of the integral of a spectral density squared from low to high.

    The density is taken as a power law between points, so a flat or a 1/f spectrum integrates
    exactly whatever the spacing.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) < 2 or len(freq) != len(density) or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("the spectrum's frequencies are not rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("the spectrum holds a density that is not positive")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or high <= low:
        raise measure.MeasureError(f"{low} to {high} Hz lies outside the sweep {freq[0]} to {freq[-1]} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    power = np.exp(np.interp(np.log(grid), np.log(freq), 2 * np.log(density)))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        ratio = f1 / f0
        slope = math.log(s1 / s0) / math.log(ratio)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 * (ratio ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


def noise(folder):
    freq, density = measure.vector(measure.read_table(os.path.join(folder, "noise.dat")),
                                   "inoise_spectrum")
    density = np.abs(density)
    return {"en_nv": measure.value_at(freq, density, 1e4) * 1e9,
            "en_1hz_nv": measure.value_at(freq, density, 1.0) * 1e9,
            "en_lf_uv": band_rms(freq, density, *LOW_BAND) * 1e6}


def loop(folder):
    margin, crossover = loop_margin(folder)
    return {"pm_deg": margin, "ugf_khz": crossover / 1e3}


def loop_margin(folder):
    freq, v_drive = measure.vector(measure.read_table(os.path.join(folder, "loop_v.dat")), "v(out)")
    _, v_load = measure.vector(measure.read_table(os.path.join(folder, "loop_v.dat")), "v(sense)")
    freq_i, i_probe = measure.vector(measure.read_table(os.path.join(folder, "loop_i.dat")),
                                     "i(vprobe)")
    if len(freq_i) != len(freq) or not np.allclose(freq_i, freq):
        raise measure.MeasureError("the two probe runs have different frequencies")
    # i(vprobe) flows from sense to out inside the source, so the load current is its negative
    gain = measure.tian_loop_gain(v_drive, v_load, -i_probe)
    return measure.phase_margin(freq, gain)


SWING_TOLERANCE = 1e-3


def swing(folder):
    """Bandwidth and phase margin with the servo holding out away from ref, its correction frozen."""
    table = measure.read_table(os.path.join(folder, "swing_op.dat"))
    held = float(measure.vector(table, "held")[1][0])
    asked = float(measure.vector(table, "asked")[1][0])
    if abs(held - asked) > SWING_TOLERANCE:
        raise measure.MeasureError(f"out sat {held * 1e3:.1f} mV from ref, not the {asked * 1e3:.1f} mV asked")
    freq, response = measure.vector(measure.read_table(os.path.join(folder, "swing_ac.dat")), "v(out)")
    margin, crossover = loop_margin(folder)
    return {"bw_khz": measure.bandwidth_hz(freq, response) / 1e3, "pm_deg": margin,
            "ugf_khz": crossover / 1e3, "out_mv": held * 1e3}


def startup(folder):
    table = measure.read_table(os.path.join(folder, "startup.dat"))
    time, out = measure.vector(table, "v(out)")
    _, supply = measure.vector(table, "i(vsup)")
    end = time[-1]
    final = measure.window_mean(time, out, end - 10e-6, end)
    return {
        "settle_us": measure.settle_time(time, out, SETTLE_TOLERANCE, final) * 1e6,
        # i(vsup) flows into the source's positive node, so the supply current is its negative
        "idd_ua": -measure.window_mean(time, supply, end - 10e-6, end) * 1e6,
    }


def tran(folder):
    time, out = measure.vector(measure.read_table(os.path.join(folder, "tran.dat")), "v(out)")
    fundamental, harmonics = measure.fourier(time, out, 1e3)
    return {
        "amp_err_pct": abs(fundamental / FULL_SCALE_OUT - 1.0) * 100.0,
        "thd_db": measure.thd_db(fundamental, harmonics),
    }


def ssf(folder):
    table = measure.read_table(os.path.join(folder, "ssf.dat"))
    time, current_in = measure.vector(table, "i(vm_in)")
    _, current_fb = measure.vector(table, "i(vm_fb)")
    return {
        "os_in_pct": measure.overshoot_pct(time, current_in, 100e-9, 600e-9),
        "os_fb_pct": measure.overshoot_pct(time, current_fb, 800e-9, 1300e-9),
    }


def op(folder):
    table = measure.read_table(os.path.join(folder, "op.dat"))
    names = {"s_in": "v(xgm_in.sp)", "d_in": "v(xgm_in.dp)", "g2_in": "v(xgm_in.gp)", "f1": "v(f1)",
             "s_fb": "v(xgm_fb.sp)", "d_fb": "v(xgm_fb.dp)", "g2_fb": "v(xgm_fb.gp)", "f2": "v(f2)",
             "o": "v(o)", "out": "v(out)"}
    figures = {name: float(measure.vector(table, vector)[1][0]) for name, vector in names.items()}
    for block in ("bias", "in", "fb", "sum", "out", "dac", "ctrl"):
        figures[f"idd_{block}_ua"] = float(measure.vector(table, f"i(vdd_{block})")[1][0]) * 1e6
    figures["idd_ua"] = -float(measure.vector(table, "i(vsup)")[1][0]) * 1e6

    # saturation margins of the d path, in mV; the least of them is a figure of its own
    saturation = measure.read_table(os.path.join(folder, "op_sat.dat"))
    margins = {}
    for block in ("in", "fb"):
        for device in ("m1", "m1c", "cascode", "sink"):
            margins[f"sat_{block}_{device}_mv"] = float(measure.vector(saturation, f"sat_{block}_{device}")[1][0]) * 1e3
    figures.update(margins)
    figures["sat_least_mv"] = min(margins.values())

    # conductance at s, with the other follower seen through the degeneration resistor
    for name, path, node, resistance in (("gs_in_s", "op_zin.dat", "v(xgm_in.sp)", 5e3),
                                         ("gs_fb_s", "op_zfb.dat", "v(xgm_fb.sp)", 500e3)):
        _, impedance = measure.vector(measure.read_table(os.path.join(folder, path)), node)
        figures[name] = follower_conductance(abs(impedance[0]), resistance)

    sweep = measure.read_table(os.path.join(folder, "op_top.dat"))
    _, top = measure.vector(sweep, "@m.xgm_fb.xtp1.msky130_fd_pr__pfet_01v8[id]")
    _, sense = measure.vector(sweep, "v(sense)")
    _, node_s = measure.vector(sweep, "v(xgm_fb.sp)")
    if len(sense) != 3 or not np.all(top != 0):
        raise measure.MeasureError("the top-source current was not saved over the sense sweep")
    order = np.argsort(sense)
    figures["top_fb_low_na"] = abs(top[order[0]] - top[order[1]]) * 1e9
    figures["top_fb_high_na"] = abs(top[order[2]] - top[order[1]]) * 1e9
    figures["sense_low"], figures["sense_high"] = float(sense[order[0]]), float(sense[order[2]])
    # chord output resistance of the top source, the lower of the two halves of the swing
    shifts = [(abs(node_s[order[end]] - node_s[order[1]]), abs(top[order[end]] - top[order[1]]))
              for end in (0, 2)]
    figures["rs_fb_mohm"] = min(volts / max(amps, 1e-15) for volts, amps in shifts) / 1e6
    return figures


def follower_conductance(impedance, resistance):
    """g_S from the impedance at one S node: g_S in parallel with R in series with the other g_S."""
    admittance = 1.0 / impedance
    # solve y = g + 1 / (r + 1 / g) for g by bisection; y is monotonic in g
    low, high = 0.0, admittance
    for _ in range(200):
        middle = (low + high) / 2
        guess = middle + (1.0 / (resistance + 1.0 / middle) if middle > 0 else 0.0)
        low, high = (middle, high) if guess < admittance else (low, middle)
    return (low + high) / 2


NOISE_GROUPS = [
    (r"xgm_in\.xs[pn]\b", "gm_in_sinks"), (r"xgm_in\.xm1[pn]\b", "gm_in_m1"),
    (r"xgm_in\.(xt[pn]\d|xb)", "gm_in_top"), (r"xgm_in\.(xl[pn]\b|xrl|xrd[pn]\b)", "gm_in_shift"),
    (r"xgm_in\.xr\d", "r_in"), (r"xgm_in\.", "gm_in_other"),
    (r"xgm_fb\.xs[pn]\b", "gm_fb_sinks"), (r"xgm_fb\.(xt[pn]\d|xb)", "gm_fb_top"),
    (r"xgm_fb\.xr\d", "r_fb"), (r"xgm_fb\.", "gm_fb_other"),
    (r"xsummer\.", "summer"), (r"xtrim\.", "trim_dac"), (r"xoutstage\.", "outstage"),
    (r"xbias\.", "bias"), (r"rtop|rbot", "bridge"), (r".", "bench_other"),
]


NAMED_GROUPS = ("gm_in_sinks", "gm_in_m1", "r_in", "gm_fb_sinks", "r_fb", "summer")


def noise_devices(folder):
    """Input-referred contributions at 10 kHz, 40 dB range, grouped by block and role."""
    squares = dict.fromkeys([group for _, group in NOISE_GROUPS], 0.0)
    try:
        with open(os.path.join(folder, "noise_devices.txt")) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the device noise: {error}") from error
    for line in lines:
        match = re.match(r"\s*onoise[._](\S+)\s*=\s*(\S+)", line)
        if not match or match.group(1).startswith("spectrum") or "total" in match.group(1):
            continue
        name = match.group(1)
        # a device's total is listed beside its parts; keep the total only
        if re.search(r"(_1overf|_thermal|\.id|\.1overf|\.rg|\.rs|\.rd)$", name):
            continue
        value = float(match.group(2)) / 100.0
        squares[next(group for pattern, group in NOISE_GROUPS if re.search(pattern, name))] += value ** 2
    figures = {f"en_{group}_nv": math.sqrt(total) * 1e9 for group, total in squares.items()}
    figures["en_sum_nv"] = math.sqrt(sum(squares.values())) * 1e9
    if figures["en_sum_nv"] <= 0:
        raise measure.MeasureError("no device noise was read")
    # an extracted netlist renames the devices, and its noise would all land in the catch-all groups
    missing = [group for group in NAMED_GROUPS if squares[group] <= 0]
    if missing:
        raise measure.MeasureError(f"no device of {', '.join(missing)} was found by name; "
                                   "run this bench on the schematic (--schematic)")
    return figures


BENCHES = {"ac": ac, "noise": noise, "loop": loop, "swing": swing, "startup": startup, "tran": tran,
           "ssf": ssf, "op": op, "noise_devices": noise_devices}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m abocfia.post {{{'|'.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post: no run folder and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"post {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
