"""Offset trim of one abocfia sample, run by signoff as the command bench `trim`."""

import math
import os
import re
import subprocess
import sys

CODES = range(32)
MID_LOW, MID_HIGH = 15, 16
RANGES = (1, 0)
REPEAT_TOLERANCE = 1e-6
TRIM_TEMP = 27.0
DRIFT_TEMPS = (-40.0, 105.0)
MAX_TRIM_POINTS = 10


class TrimError(RuntimeError):
    pass


def predict(measured, g40, code):
    low, high = measured[(g40, MID_LOW)], measured[(g40, MID_HIGH)]
    return low + (code - MID_LOW) * (high - low)


def trim(offset):
    """Choose a trim code. offset(code, g40) returns the input offset in volts at 27 C.

    Returns the chosen code, the worse range at it, the measured offsets by (g40, code), the
    offset before trim (worse of both ranges) and the offset after trim (worse of both ranges).
    """
    measured = {}

    def take(code, g40):
        value = offset(code, g40)
        if not math.isfinite(value):
            raise TrimError(f"offset at code {code}, g40={g40} is not a number")
        return value

    for g40 in RANGES:
        for code in (MID_LOW, MID_HIGH):
            measured[(g40, code)] = take(code, g40)
    for g40 in RANGES:
        if measured[(g40, MID_HIGH)] == measured[(g40, MID_LOW)]:
            raise TrimError(f"codes 15 and 16 give the same offset at g40={g40}: the DAC does not act")
    raw_by_range = {g: (measured[(g, MID_LOW)] + measured[(g, MID_HIGH)]) / 2 for g in RANGES}
    raw = max(abs(value) for value in raw_by_range.values())

    # code with the least predicted worst-range offset
    computed = min(CODES, key=lambda c: (max(abs(predict(measured, g, c)) for g in RANGES), c))
    at_code = {g: take(computed, g) for g in RANGES}
    worse = max(RANGES, key=lambda g: (abs(at_code[g]), g))
    other = 1 - worse
    in_worse = {computed: at_code[worse]}
    for code in (computed - 1, computed + 1):
        if code in CODES:
            in_worse[code] = take(code, worse)

    # other range estimated from its reading at the computed code and its own step
    step_other = measured[(other, MID_HIGH)] - measured[(other, MID_LOW)]

    def worst(code):
        return max(abs(in_worse[code]), abs(at_code[other] + (code - computed) * step_other))

    chosen = min(in_worse, key=lambda c: (worst(c), c))
    repeat = take(chosen, worse)
    if abs(repeat - in_worse[chosen]) > REPEAT_TOLERANCE:
        raise TrimError(f"code {chosen} read {in_worse[chosen]:.9g} V and then {repeat:.9g} V: "
                        "the mismatch draw did not hold")
    final_other = at_code[other] if chosen == computed else take(chosen, other)
    after = max(abs(repeat), abs(final_other))
    return {"code": chosen, "worse_range": worse, "raw": raw, "trimmed": after,
            "raw_by_range": raw_by_range, "trimmed_by_range": {worse: repeat, other: final_other},
            "step_by_range": {g: measured[(g, MID_HIGH)] - measured[(g, MID_LOW)] for g in RANGES}}


def drift(offset, result):
    """Offset of the trimmed code in its worse range at each drift temperature.

    offset(code, g40, temp) returns volts. Returns the offsets by temperature (27 C from the
    trim itself), the slope to each end in V/C and the worse slope magnitude.
    """
    g40 = result["worse_range"]
    offsets = {TRIM_TEMP: result["trimmed_by_range"][g40]}
    for temp in DRIFT_TEMPS:
        value = offset(result["code"], g40, temp)
        if not math.isfinite(value):
            raise TrimError(f"offset at {temp} C is not a number")
        offsets[temp] = value
    slopes = {temp: (offsets[temp] - offsets[TRIM_TEMP]) / (temp - TRIM_TEMP) for temp in DRIFT_TEMPS}
    return offsets, slopes, max(abs(slope) for slope in slopes.values())


def figures(result, offsets, slopes, worst_slope):
    """The printed figures: the locked ones first, then both ranges and the drift record."""
    names = {0: "20db", 1: "40db"}
    cold, hot = DRIFT_TEMPS
    lines = [("code", result["code"]),
             ("vos_raw_mv", result["raw"] * 1e3),
             ("vos_trim_mv", result["trimmed"] * 1e3),
             ("drift_uv_c", worst_slope * 1e6)]
    for g40 in (0, 1):
        lines.append((f"vos_raw_{names[g40]}_mv", result["raw_by_range"][g40] * 1e3))
    for g40 in (0, 1):
        lines.append((f"vos_trim_{names[g40]}_mv", result["trimmed_by_range"][g40] * 1e3))
    for g40 in (0, 1):
        lines.append((f"step_{names[g40]}_uv", result["step_by_range"][g40] * 1e6))
    lines += [("drift_g40", result["worse_range"]),
              ("vos_cold_mv", offsets[cold] * 1e3),
              ("vos_27c_mv", offsets[TRIM_TEMP] * 1e3),
              ("vos_hot_mv", offsets[hot] * 1e3),
              ("drift_cold_uv_c", slopes[cold] * 1e6),
              ("drift_hot_uv_c", slopes[hot] * 1e6)]
    return lines


FAILURE = re.compile(r"^error|fatal error|aborted|singular matrix|iteration limit|timestep too small", re.I)


class Ngspice:
    """One ngspice process in pipe mode, kept for every operating point of a sample."""

    def __init__(self, deck, folder, log_name="trim.log"):
        self.points = 0
        self.folder = folder
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.log = open(os.path.join(folder, log_name), "w")

    def command(self, text):
        self.process.stdin.write(text + "\necho @@end\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == "@@end":
                return lines
            lines.append(line.rstrip())
        raise TrimError(f"ngspice ended during '{text}'")

    def offset(self, code, g40, temp=TRIM_TEMP):
        self.command(f"alterparam code={code}")
        self.command(f"alterparam g40={g40}")
        self.command("reset")
        self.command(f"option temp={temp}")
        answer = self.command("op")
        if (any(FAILURE.search(line) for line in answer)
                or not any(line.startswith("No. of Data Rows") for line in answer)):
            raise TrimError(f"operating point failed at code {code}, g40={g40}, {temp} C")
        self.points += 1
        for line in self.command("print v(vos)"):
            match = re.match(r"\s*v\(vos\)\s*=\s*(\S+)", line)
            if match:
                return float(match.group(1))
        raise TrimError(f"no v(vos) in the answer at code {code}, g40={g40}, {temp} C")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


def deck_head(folder, root, title, netlist):
    """Write .spiceinit and return the deck's first lines: title, models, cells, fixture, supply."""
    # ngspice reads .spiceinit from its working folder; the PDK models need the hsa behaviour
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    return (f"* {title}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {netlist}\n"
            f".include {os.path.join(root, 'ip', 'abocfia.spice')}\n"
            f".include {os.path.join(root, 'benches', 'fixture.sp')}\n"
            f".include {os.path.join(root, 'benches', 'nodeset.sp')}\n"
            f".param vdd={os.environ['SIGNOFF_VDD']}\n")


def write_deck(folder, root, netlist=None, name="trim.sp"):
    head = deck_head(folder, root, "abocfia trim sample", netlist or os.environ["SIGNOFF_NETLIST"])
    deck = os.path.join(folder, name)
    with open(deck, "w") as handle:
        handle.write(head)
        handle.write("Vsup vdd 0 {vdd}\n")
        handle.write("Vsig_p bp sp 0\n")
        handle.write("Vsig_n inn bn 0\n")
        handle.write("xdut vdd 0 inp inn out out ref ibias range trim4 trim3 trim2 trim1 trim0 abocfia\n")
        handle.write(".end\n")
    return deck


def trim_sample(spice):
    """Trim the sample that an Ngspice process holds, within the operating-point budget."""
    result = trim(lambda code, g40: spice.offset(code, g40))
    if spice.points > MAX_TRIM_POINTS:
        raise TrimError(f"the trim took {spice.points} operating points")
    return result


def millivolts(value):
    return f"{value:.3f}"


REPORT_COLUMNS = [("code", "code", lambda value: f"{value:.0f}"),
                  ("vos_raw_20db_mv", "before, 20 dB (mV)", millivolts),
                  ("vos_raw_40db_mv", "before, 40 dB (mV)", millivolts),
                  ("vos_trim_20db_mv", "after, 20 dB (mV)", millivolts),
                  ("vos_trim_40db_mv", "after, 40 dB (mV)", millivolts),
                  ("drift_g40", "drift taken in", lambda value: f"{20 + 20 * value:.0f} dB"),
                  ("vos_cold_mv", "-40 C (mV)", millivolts), ("vos_27c_mv", "27 C (mV)", millivolts),
                  ("vos_hot_mv", "105 C (mV)", millivolts),
                  ("drift_uv_c", "drift (uV/C)", lambda value: f"{value:.2f}")]


def read_figures(path):
    """The figures that one trim run printed in its command.log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    printed = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    missing = [name for name, _, _ in REPORT_COLUMNS if name not in printed]
    if missing:
        raise TrimError(f"{path} lacks {', '.join(missing)}")
    return printed


def report(folder, names=None):
    """Markdown table of every sample folder of a trim run (or of those named), in sample order."""
    runs = []
    try:
        listed = os.listdir(folder)
    except OSError as error:
        raise TrimError(f"cannot list {folder}: {error}") from error
    for name in names if names is not None else listed:
        match = re.search(r"(.*)_sample_(\d+)$", name)
        if names is not None and name not in listed:
            raise TrimError(f"{folder} holds no {name}")
        if match:
            runs.append((match.group(1), int(match.group(2)), name))
    if not runs:
        raise TrimError(f"no sample folder under {folder}")
    lines = ["| run | " + " | ".join(title for _, title, _ in REPORT_COLUMNS) + " |",
             "|---" * (len(REPORT_COLUMNS) + 1) + "|"]
    for where, sample, name in sorted(runs):
        printed = read_figures(os.path.join(folder, name, "command.log"))
        cells = [form(printed[key]) for key, _, form in REPORT_COLUMNS]
        lines.append(f"| {where.replace('_temp_27', '')} sample {sample} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "report":
        try:
            print(report(sys.argv[2]))
        except TrimError as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        return 0
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("trim: run it as a signoff command bench (SIGNOFF_DIR, _HEADER, _NETLIST)", file=sys.stderr)
        return 2
    root = os.getcwd()
    spice = Ngspice(write_deck(folder, root), folder)
    try:
        result = trim_sample(spice)
        record = drift(spice.offset, result)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        spice.close()
    for name, value in figures(result, *record):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
