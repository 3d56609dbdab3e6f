"""DC common-mode rejection of abocfia as it is used, run by signoff as the command bench `cmrr`."""

import argparse
import math
import os
import sys

import numpy as np

from abocfia import measure, trim
from abocfia.netlist import PFET, NetlistError, scale_length

# excitation is twice the common mode: 0.2 to 0.5 V in 25 mV steps
COMMON_MODES = np.round(np.arange(0.2, 0.5 + 1e-9, 0.025), 6)
SWING = 0.15
GRID_TOLERANCE = 1e-6

# At the default reltol OUT is converged to about 0.35 mV, which is the whole change of OUT at 100 dB
# and depends on where each point's iteration starts (the nodeset). The sweep, with the servo out,
# takes tight tolerances; the servo's operating points of the trim keep the defaults, since tighter
# ones can send the servo loop to a false solution.
SWEEP_TOLERANCES = "option reltol=1e-6 vntol=1e-9 abstol=1e-15"

# probe of output-conductance mismatch: gm_in's INP-side M1 made 1 % longer
PROBES = {"m1_length": ("gm_in", PFET, "INP", ("cp", "sp"), 1.01)}


class CmrrError(RuntimeError):
    pass


def as_used(common_mode, out, ref, gain):
    """CMRR in dB from OUT over the common-mode sweep, as measure.cmrr_db takes it.

    Every point of the 0.2 to 0.5 V grid must be there, and OUT must stay within the swing
    around REF, since a compressed output reads as rejection.
    """
    common_mode = np.asarray(common_mode, dtype=float)
    out = np.asarray(out, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if not (len(common_mode) == len(out) == len(ref)):
        raise CmrrError("common mode, OUT and REF do not pair up")
    if not np.all(np.isfinite(out)) or not np.all(np.isfinite(ref)):
        raise CmrrError("OUT or REF is not a number")
    order = np.argsort(common_mode)
    common_mode, out, ref = common_mode[order], out[order], ref[order]
    if len(common_mode) != len(COMMON_MODES) or np.max(np.abs(common_mode - COMMON_MODES)) > GRID_TOLERANCE:
        raise CmrrError(f"the sweep does not hold the {len(COMMON_MODES)} common modes from 0.2 to 0.5 V")
    away = np.abs(out - ref)
    if away.max() > SWING:
        worst = int(np.argmax(away))
        raise CmrrError(f"OUT is {(out[worst] - ref[worst]) * 1e3:.1f} mV from REF at a common mode of "
                        f"{common_mode[worst]:.3f} V, outside the swing")
    return measure.cmrr_db(common_mode, (out - ref) / gain)


def sweep(spice, code, g40, temp):
    """OUT and REF over the common mode at a trim code and a temperature.

    The servo only reads the trim's offsets and is taken out here, so nothing corrects the input.
    """
    for command in (f"alterparam code={code}", f"alterparam g40={g40}", "alterparam servo=0",
                    "reset", f"option temp={temp}", SWEEP_TOLERANCES):
        spice.command(command)
    answer = spice.command("dc vexc 0.4 1.0 0.05")
    if any(trim.FAILURE.search(line) for line in answer):
        raise CmrrError(f"the common-mode sweep failed at code {code}, g40={g40}, {temp} C")
    spice.command("set wr_singlescale")
    spice.command("set wr_vecnames")
    spice.command("wrdata cmrr.dat v(out) v(ref)")
    table = measure.read_table(os.path.join(spice.folder, "cmrr.dat"))
    excitation, out = measure.vector(table, "v(out)")
    _, ref = measure.vector(table, "v(ref)")
    return excitation / 2.0, out, ref


def netlist_for(folder, probe):
    path = os.environ["SIGNOFF_NETLIST"]
    if probe is None:
        return path
    cell, model, gate, channel, factor = PROBES[probe]
    with open(path) as handle:
        text = scale_length(handle.read(), cell, model, gate, channel, factor)
    copy = os.path.join(folder, f"netlist_{probe}.spice")
    with open(copy, "w") as handle:
        handle.write(text)
    return copy


def main(argv):
    parser = argparse.ArgumentParser(prog="cmrr")
    parser.add_argument("--probe", choices=sorted(PROBES))
    options = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_G40")
    if not folder or any(name not in os.environ for name in needed):
        print(f"cmrr: run it as a signoff command bench with g40 ({', '.join(needed)})", file=sys.stderr)
        return 2
    g40 = int(float(os.environ["SIGNOFF_G40"]))
    temp = float(os.environ["SIGNOFF_TEMP"])
    gain = 10.0 ** (1 + g40)

    spice = None
    try:
        deck = trim.write_deck(folder, os.getcwd(), netlist_for(folder, options.probe), "cmrr.sp")
        spice = trim.Ngspice(deck, folder, "cmrr.log")
        result = trim.trim_sample(spice)
        common_mode, out, ref = sweep(spice, result["code"], g40, temp)
        figure = as_used(common_mode, out, ref, gain)
    except (CmrrError, NetlistError, trim.TrimError, measure.MeasureError, OSError) as error:
        print(f"cmrr: {error}", file=sys.stderr)
        return 1
    finally:
        if spice is not None:
            spice.close()

    print(f"code = {result['code']}")
    print(f"vos_trim_mv = {result['trimmed'] * 1e3:.6g}")
    print(f"out_span_mv = {(out.max() - out.min()) * 1e3:.6g}")
    print(f"out_from_ref_mv = {float(np.max(np.abs(out - ref))) * 1e3:.6g}")
    print(f"cmrr_db = {figure:.6g}")
    return 0 if math.isfinite(figure) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
