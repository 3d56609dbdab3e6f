"""Prints the README's results table from a signoff run's values.csv and the locked limits, and
writes the generated parts of the datasheet from a whole run.

Usage: python3 -m abocfia.results_table [build/signoff/abocfia/spec/values.csv]
       python3 -m abocfia.results_table --budget BUDGET_CSV
       python3 -m abocfia.results_table --datasheet doc/datasheet.md RUN_FOLDER BUDGET_CSV [--name NAME]
"""

import csv
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib

from abocfia import measure, post, trim

LIMITS = "signoff/abocfia.limits.toml"
CONFIG = "signoff/abocfia.toml"
PENDING = "signoff/pending"
NOTES = "doc/outside_ci.toml"
CORNERS = ("tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot")
GENERATOR = "python3 -m abocfia.results_table --datasheet"
# reported rows whose worse end is the low one
LOWER_IS_WORSE = {"cmrr_20db"}


class TableError(RuntimeError):
    pass


def worst(values, spec):
    if "max" in spec:
        return max(values, key=lambda item: item[1])
    return min(values, key=lambda item: item[1])


def load_specs():
    """The locked rows, then the project's own rows of its configuration."""
    specs = []
    for path in (LIMITS, CONFIG):
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    return specs


def load_values(path):
    by_row = {}
    try:
        with open(path) as handle:
            for record in csv.DictReader(handle):
                by_row.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not by_row:
        raise TableError(f"{path} holds no row")
    return by_row


def limit_text(spec):
    return " ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                    if key in spec) or "reported"


def read_notes(path=NOTES):
    """Per row, the output level or sampling that a status stands for ("note"), and the misses that
    runs outside CI found in rows that CI's run meets ("miss")."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    notes = {kind: table.get(kind, {}) for kind in ("note", "miss")}
    if set(table) - set(notes):
        raise TableError(f"{path} holds a table other than note and miss")
    for texts in notes.values():
        if not all(isinstance(text, str) and text for text in texts.values()):
            raise TableError(f"{path} holds a note that is not a sentence")
    return notes


def with_note(status, name, notes):
    if name in notes.get("note", {}):
        status += f", {notes['note'][name]}"
    if name in notes.get("miss", {}) and status.startswith("met"):
        status += f"; {notes['miss'][name]}"
    return status


def main(path):
    specs = load_specs()
    by_row = load_values(path)
    notes = read_notes()

    print("| row | limit | tt | worst (where) | status |")
    print("|---|---|---|---|---|")
    for spec in specs:
        limit = limit_text(spec)
        unit = spec.get("unit", "")
        values = by_row.get(spec["name"])
        if not values:
            print(f"| {spec['name']} | {limit} {unit} | | | not built, pending |")
            continue
        typical = [item for item in values if item[0].split()[0] == "tt"]
        if "min" not in spec and "max" not in spec:
            low, high = min(item[1] for item in values), max(item[1] for item in values)
            tt_low, tt_high = min(item[1] for item in typical), max(item[1] for item in typical)
            status = "reported (stretch)" if spec.get("stretch") else "reported"
            print(f"| {spec['name']} | {limit} {unit} | {tt_low:.4g} to {tt_high:.4g} | "
                  f"{low:.4g} to {high:.4g} (all corners) | {status} |")
            continue
        tt_text = f"{worst(typical, spec)[1]:.4g}" if typical else ""
        where, value = worst(values, spec)
        met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
        status = "met" if met else "missed"
        if spec.get("stretch"):
            status += " (stretch)"
        status = with_note(status, spec["name"], notes)
        print(f"| {spec['name']} | {limit} {unit} | {tt_text} | {value:.4g} ({where}) | {status} |")
    return 0


# datasheet

def run_name(folder):
    """The commit of the checkout that made the run, or the folder itself."""
    checkout = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(folder))))
    answer = subprocess.run(["git", "-C", checkout, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if answer.returncode == 0 and answer.stdout.strip():
        return f"signoff run at commit {answer.stdout.strip()}"
    return f"signoff run in {os.path.abspath(folder)}"


def netlists(folder):
    """The blocks that the run simulated extracted and those it simulated as schematics."""
    path = os.path.join(folder, "netlists")
    try:
        names = [name for name in os.listdir(path) if name.endswith(".spice")]
    except OSError as error:
        raise TableError(f"cannot list {path}: {error}") from error
    schematic = sorted(name.split(".")[0] for name in names if name.endswith(".schematic.spice"))
    extracted = sorted(name.split(".")[0] for name in names if not name.endswith(".schematic.spice"))
    if not extracted and not schematic:
        raise TableError(f"{path} holds no netlist")
    return extracted, schematic


BLOCKS = ("gm_in", "gm_fb", "summer", "outstage", "bias", "trim_dac", "ctrl")


def netlist_words(folder):
    """gm_in and gm_fb extracted, other blocks schematic, or as the run has it."""
    extracted, schematic = netlists(folder)
    order = {block: index for index, block in enumerate(BLOCKS)}
    extracted.sort(key=lambda block: (order.get(block, len(BLOCKS)), block))
    if not extracted:
        return "every block schematic"
    words = " and ".join([", ".join(extracted[:-1]), extracted[-1]] if len(extracted) > 1 else extracted)
    return f"{words} extracted" + (", other blocks schematic" if schematic else "")


def where_parts(where):
    """Corner, the at settings and the sample of a values.csv 'where'."""
    words = where.split()
    if not words:
        raise TableError("values.csv holds an item without its corner")
    sample = int(words[words.index("sample") + 1]) if "sample" in words else None
    return words[0], " ".join(word for word in words[1:] if "=" in word), sample


def read_pending():
    reasons = {}
    try:
        with open(PENDING) as handle:
            for line in handle:
                match = re.match(r"^abocfia:spec:(\S+)\s+(.*)$", line.strip())
                if match:
                    reasons[match.group(1)] = match.group(2)
    except OSError as error:
        raise TableError(f"cannot read {PENDING}: {error}") from error
    return reasons


def netlist_of(spec, transistors):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model against transistors"
    if bench == "logic":
        return "RTL of ctrl"
    if bench == "flow":
        return "routed ctrl"
    return transistors


def rows_table(specs, values, transistors, pending, notes=None):
    lines = ["| row | limit | typical (tt) | worst | where the worst falls | netlist | status |",
             "|---|---|---|---|---|---|---|"]
    for spec in specs:
        name, unit = spec["name"], spec.get("unit", "")
        limit = f"{limit_text(spec)} {unit}".strip()
        items = values.get(name)
        if not items:
            reason = pending.get(name, "no value in this run")
            lines.append(f"| {name} | {limit} | | | | {netlist_of(spec, transistors)} | pending: {reason} |")
            continue
        typical = [value for where, value in items if where.split()[0] == "tt"]
        sampled = any("sample" in where for where, _ in items)
        if "min" in spec or "max" in spec:
            where, value = worst(items, spec)
            met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
            status = ("met" if met else "missed") + (" (stretch)" if spec.get("stretch") else "")
            if typical and not sampled:
                typical_value = worst([(w, v) for w, v in items if w.split()[0] == "tt"], spec)[1]
            else:
                typical_value = statistics.median(typical) if typical else math.nan
        else:
            pick = min if name in LOWER_IS_WORSE else max
            where, value = pick(items, key=lambda item: item[1])
            status = "reported"
            typical_value = statistics.median(typical) if typical else math.nan
        corner, settings, sample = where_parts(where)
        place = ", ".join([corner] + settings.split() + ([f"sample {sample}"] if sample else []))
        status = with_note(status, name, notes or {})
        lines.append(f"| {name} | {limit} | {typical_value:.4g} | {value:.4g} | {place} | "
                     f"{netlist_of(spec, transistors)} | {status} |")
    return lines


def noise_table(folder):
    lines = ["| corner | at 10 kHz (nV/rtHz) | at 1 Hz (nV/rtHz) | 0.1 to 10 Hz (uV rms) |",
             "|---|---|---|---|"]
    for corner in CORNERS:
        item = os.path.join(folder, "spec", "noise", f"{corner}_g40_1")
        try:
            figures = post.noise(item)
        except measure.MeasureError as error:
            raise TableError(f"noise at {corner}: {error}") from error
        lines.append(f"| {corner} | {figures['en_nv']:.1f} | {figures['en_1hz_nv']:.0f} | "
                     f"{figures['en_lf_uv']:.2f} |")
    return lines


def trim_steps(folder):
    """A sentence on the offset step of one code, median over the tt samples of the trim."""
    bench = os.path.join(folder, "spec", "trim")
    try:
        names = [name for name in os.listdir(bench) if re.match(r"tt_.*_sample_\d+$", name)]
    except OSError as error:
        raise TableError(f"cannot list {bench}: {error}") from error
    steps = {"20db": [], "40db": []}
    for name in names:
        printed = {}
        try:
            with open(os.path.join(bench, name, "command.log")) as handle:
                lines = handle.read().splitlines()
        except OSError as error:
            raise TableError(f"cannot read the trim of {name}: {error}") from error
        for line in lines:
            match = re.match(r"^step_(20db|40db)_uv = (\S+)$", line.strip())
            if match:
                printed[match.group(1)] = abs(float(match.group(2)))
        if set(printed) != set(steps):
            raise TableError(f"{name} printed no offset step of a code")
        for key, value in printed.items():
            steps[key].append(value)
    if not names:
        raise TableError(f"{bench} holds no tt sample")
    step20, step40 = statistics.median(steps["20db"]), statistics.median(steps["40db"])
    return (f"Over the {len(names)} tt samples of the run, one code moves the input offset by a median of "
            f"{step20:.0f} uV in the 20 dB range and {step40:.0f} uV in the 40 dB range, so the 32 codes "
            f"reach about +-{15.5 * min(step20, step40) / 1e3:.1f} mV.")


NOISE_GROUPS = {"gm_in_sinks": "gm_in D sinks", "gm_in_m1": "gm_in M1 pair",
                "gm_in_top": "gm_in top sources, boosters, bias", "gm_in_shift": "gm_in level shift",
                "r_in": "R_in", "gm_in_other": "gm_in other", "gm_fb_sinks": "gm_fb D sinks",
                "gm_fb_top": "gm_fb top sources, boosters, bias", "r_fb": "R_fb", "gm_fb_other": "gm_fb other",
                "summer": "summer", "trim_dac": "trim_dac", "outstage": "outstage", "bias": "bias",
                "bridge": "bridge model", "bench_other": "testbench other"}


def device_noise_table(folder):
    """Input-referred noise at 10 kHz by block and role, largest first, from a noise_devices run."""
    try:
        figures = post.noise_devices(folder)
    except measure.MeasureError as error:
        raise TableError(f"device noise in {folder}: {error}") from error
    groups = sorted(((figures[f"en_{group}_nv"], name) for group, name in NOISE_GROUPS.items()), reverse=True)
    lines = ["| source | nV/rtHz |", "|---|---|"]
    lines += [f"| {name} | {value:.1f} |" for value, name in groups if value >= 0.05]
    lines.append(f"| total (root-sum-square) | {figures['en_sum_nv']:.1f} |")
    return lines


def drift_table(values):
    lines = ["| corner | samples | mean (uV/C) | sigma (uV/C) | worst (uV/C) | worst sample |",
             "|---|---|---|---|---|---|"]
    items = values.get("vos_drift")
    if not items:
        raise TableError("values.csv holds no vos_drift")
    for corner in CORNERS:
        here = [(where_parts(where)[2], value) for where, value in items if where.split()[0] == corner]
        if len(here) < 2:
            raise TableError(f"vos_drift holds {len(here)} samples at {corner}")
        drifts = [value for _, value in here]
        sample, largest = max(here, key=lambda item: item[1])
        lines.append(f"| {corner} | {len(here)} | {statistics.mean(drifts):.2f} | {statistics.stdev(drifts):.2f} "
                     f"| {largest:.2f} | {sample} |")
    return lines


def read_budget(path):
    try:
        with open(path) as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    rows = {record["source"]: record for record in records}
    if "total" not in rows or "nominal" not in rows or len(rows) < 3:
        raise TableError(f"{path} lacks its sources, total or nominal line")
    return records, rows


def number(record, key):
    try:
        return float(record[key])
    except (KeyError, ValueError) as error:
        raise TableError(f"budget line {record.get('source')} has no number under {key}") from error


def percent(value):
    return "0" if abs(value) < 5e-5 else f"{value:.4f}"


def microvolts(value):
    return "0.0" if abs(value) < 0.05 else f"{value:.1f}"


SOURCE_NAMES = {"m1": "M1 pair", "m1_cascode": "M1 cascode", "top": "top source", "top_cascode": "top cascode",
                "booster_load": "booster load", "booster_diode": "booster mirror diode",
                "booster_mirror": "booster mirror", "sink": "D sink", "sink_cascode": "D sink cascode",
                "shift_source": "level-shift source", "m2": "M2", "shift_string": "level-shift string",
                "shift_set": "level-shift set resistor", "r_in": "R_in, 16 units",
                "switch_force_40": "force switch, 40 dB", "switch_force_20": "force switch, 20 dB",
                "switch_sense_40": "sense switch, 40 dB", "switch_sense_20": "sense switch, 20 dB",
                "r_fb_centre": "R_fb, 10 centre units", "r_fb_outer": "R_fb, 90 outer units",
                "fold_sink": "fold sink", "fold_cascode": "fold cascode", "load_mirror": "load mirror",
                "load_cascode": "load cascode", "fold_degeneration": "fold sink degeneration"}


def budget_table(path):
    records, _ = read_budget(path)
    lines = ["| block | source | kit sigma of the imbalance | offset, 20 dB (uV) | offset, 40 dB (uV) | "
             "gain error, 20 dB (%) | gain error, 40 dB (%) | CMRR term (dB) |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        if record["source"] in ("total", "nominal"):
            continue
        block, source = record["source"].split(".", 1)
        sigma = number(record, "sigma")
        sigma_text = f"{sigma * 1e3:.2f} mV" if record["unit"] == "V" else f"{sigma * 100:.3f} %"
        term = number(record, "cmrr_db")
        lines.append(f"| {block} | {SOURCE_NAMES.get(source, source.replace('_', ' '))} | {sigma_text} | "
                     f"{microvolts(number(record, 'vos20_uv'))} | "
                     f"{microvolts(number(record, 'vos40_uv'))} | {percent(number(record, 'gain20_pct'))} | "
                     f"{percent(number(record, 'gain40_pct'))} | {'above 200' if term > 200 else f'{term:.1f}'} |")
    for label in ("total", "nominal"):
        record = next(r for r in records if r["source"] == label)
        title = "root-sum-square" if label == "total" else "no mismatch (systematic)"
        lines.append(f"| {title} | | | {number(record, 'vos20_uv'):.1f} | {number(record, 'vos40_uv'):.1f} | "
                     f"{percent(number(record, 'gain20_pct'))} | {percent(number(record, 'gain40_pct'))} | "
                     f"{number(record, 'cmrr_db'):.1f} |")
    return lines


def largest_absolute_normal(count):
    """Expected largest |z| of count standard normal draws."""
    step, total, x = 1e-3, 0.0, 0.0
    while x < 10:
        total += (1 - math.erf(x / math.sqrt(2)) ** count) * step
        x += step
    return total


def budget_comparison(path, values):
    _, rows = read_budget(path)
    total = rows["total"]
    window = total["window"]
    match = re.match(r"cm_([\d.]+)_([\d.]+)$", window)
    if not match:
        raise TableError(f"budget window {window} is not understood")
    width = float(match.group(2)) - float(match.group(1))
    move = number(total, window) * 1e-6

    def typical(row):
        items = [value for where, value in values.get(row, []) if where.split()[0] == "tt" and "sample" in where]
        if len(items) < 2:
            raise TableError(f"values.csv holds no tt samples of {row}")
        return items

    raw = typical("vos_raw")
    gain20, gain40 = typical("gain_err_20db"), typical("gain_err_40db")
    cmrr = typical("cmrr_40db")
    spread = largest_absolute_normal(len(cmrr))
    rms = math.sqrt(statistics.mean(value * value for value in raw))
    median_cmrr = 20 * math.log10(width / (0.6745 * move))
    least_cmrr = 20 * math.log10(width / (spread * move))
    lines = ["| figure | budget | mismatch run, tt |", "|---|---|---|",
             f"| offset before trim, sigma (mV) | {number(total, 'vos20_uv') / 1e3:.2f} (20 dB), "
             f"{number(total, 'vos40_uv') / 1e3:.2f} (40 dB) | rms {rms:.2f} (worse range, {len(raw)} samples) |",
             f"| gain error, sigma (%) | {number(total, 'gain20_pct'):.3f} (20 dB), "
             f"{number(total, 'gain40_pct'):.3f} (40 dB) | {statistics.pstdev(gain20):.3f} (20 dB), "
             f"{statistics.pstdev(gain40):.3f} (40 dB) |",
             f"| CMRR, 40 dB, median sample (dB) | {median_cmrr:.1f} | {statistics.median(cmrr):.1f} |",
             f"| CMRR, 40 dB, least of {len(cmrr)} samples (dB) | {least_cmrr:.1f} | {min(cmrr):.1f} |"]
    return lines


# the model bench's comparison first, then its block parameters, then the terms
MODEL_SUMMARY = ("cmrr_model_db", "cmrr_transistor_db", "cmrr_err_db", "cmrr_model_balanced_db",
                 "cmrr_transistor_balanced_db", "dominant_term")


def model_order(name):
    if name in MODEL_SUMMARY:
        return (0, MODEL_SUMMARY.index(name), name)
    return (2 if name.startswith("term_") else 1, 0, name)


def model_terms(folder):
    """The model bench's figures by item, and its statement of the imbalance and of the dominant
    term's numbering, where the run holds them."""
    bench = os.path.join(folder, "spec", "model")
    if not os.path.isdir(bench):
        return None, None
    terms, stated = {}, []
    for item in os.listdir(bench):
        log = os.path.join(bench, item, "command.log")
        if not os.path.exists(log):
            continue
        with open(log) as handle:
            for line in handle:
                match = re.match(r"^(\w+) = (\S+)$", line.strip())
                if match:
                    terms.setdefault(match.group(1), {})[item] = float(match.group(2))
                elif line.startswith(("imbalance:", "dominant_term:")):
                    if line.strip() not in stated:
                        stated.append(line.strip())
    return terms or None, stated


def model_table(folder):
    terms, stated = model_terms(folder)
    if terms is None:
        return ["The model bench's terms are not in this run."]
    items = {item for by_item in terms.values() for item in by_item}
    order = [corner for corner in CORNERS if corner in items] + sorted(items - set(CORNERS))
    lines = []
    for statement in stated:
        label, text = statement.split(":", 1)
        lines += [f"{'Stated imbalance' if label == 'imbalance' else 'dominant_term'}: {text.strip()}.", ""]
    lines += ["| figure | " + " | ".join(order) + " |", "|---" * (len(order) + 1) + "|"]
    for name, by_item in sorted(terms.items(), key=lambda entry: model_order(entry[0])):
        cells = [f"{by_item[item]:.4g}" if item in by_item else "" for item in order]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def open_rows(specs, values, pending, notes=None):
    lines = []
    for spec in specs:
        items = values.get(spec["name"])
        if not items:
            lines.append(f"- `{spec['name']}` is pending: {pending.get(spec['name'], 'no value in this run')}.")
            continue
        if "min" not in spec and "max" not in spec:
            continue
        where, value = worst(items, spec)
        met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
        misses = (notes or {}).get("miss", {})
        if met and spec["name"] in misses:
            lines.append(f"- `{spec['name']}` is met in CI's run and {misses[spec['name']]}.")
        if not met:
            kind = "stretch row" if spec.get("stretch") else "binding row"
            lines.append(f"- `{spec['name']}` ({kind}) is missed: {value:.4g} {spec.get('unit', '')} at {where}, "
                         f"against {limit_text(spec)} {spec.get('unit', '')}.".replace("  ", " "))
    return lines or ["Every row of this run is met."]


def rewrite(path, sections):
    """Replaces the text between each section's two marker comments."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    for name, lines in sections.items():
        begin = f"<!-- begin {name}, generated by {GENERATOR} -->"
        end = f"<!-- end {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1:
            raise TableError(f"{path} lacks exactly one pair of markers for {name}")
        head, rest = text.split(begin)
        _, tail = rest.split(end)
        text = head + begin + "\n" + "\n".join(lines) + "\n" + end + tail
    with open(path, "w") as handle:
        handle.write(text)


DEVICE_NOISE = "build/signoff/abocfia.sim.noise_devices/spec/noise_devices/fs_hot"


def datasheet(path, folder, budget, name=None):
    specs = load_specs()
    values = load_values(os.path.join(folder, "spec", "values.csv"))
    pending = read_pending()
    notes = read_notes()
    transistors = netlist_words(folder)
    label = name or run_name(folder)
    try:
        trim_lines = trim.report(os.path.join(folder, "spec", "trim"),
                                 ["tt_temp_27_sample_1", "tt_temp_27_sample_2"]).splitlines()
    except trim.TrimError as error:
        raise TableError(str(error)) from error
    sections = {
        "run": [f"The generated tables and plots are from the {label} ({transistors}), "
                f"and the budget from `make budget` on the same checkout."],
        "rows": rows_table(specs, values, transistors, pending, notes),
        "noise": noise_table(folder),
        "devices": device_noise_table(DEVICE_NOISE),
        "trim": trim_lines + ["", trim_steps(folder)],
        "drift": drift_table(values),
        "budget": budget_table(budget),
        "comparison": budget_comparison(budget, values),
        "model": model_table(folder),
        "open": open_rows(specs, values, pending, notes),
    }
    rewrite(path, sections)
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if len(arguments) == 2 and arguments[0] == "--budget":
        try:
            print("\n".join(budget_table(arguments[1])))
        except TableError as error:
            print(f"results_table: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    if arguments and arguments[0] == "--datasheet":
        name = None
        if "--name" in arguments:
            position = arguments.index("--name")
            name = " ".join(arguments[position + 1:position + 2]) or None
            del arguments[position:position + 2]
        if len(arguments) != 4 or not name and "--name" in sys.argv:
            print(__doc__, file=sys.stderr)
            sys.exit(2)
        try:
            sys.exit(datasheet(*arguments[1:], name=name))
        except TableError as error:
            print(f"results_table: {error}", file=sys.stderr)
            sys.exit(1)
    sys.exit(main(arguments[0] if arguments else "build/signoff/abocfia/spec/values.csv"))
