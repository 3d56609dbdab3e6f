"""Prints the README's results table from a signoff run's values.csv and the locked limits.

Usage: python3 -m abocfia.results_table [build/signoff/abocfia/spec/values.csv]
"""

import csv
import sys
import tomllib

LIMITS = "signoff/abocfia.limits.toml"


def worst(values, spec):
    if "max" in spec:
        return max(values, key=lambda item: item[1])
    return min(values, key=lambda item: item[1])


def main(path):
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    by_row = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            by_row.setdefault(record["row"], []).append((record["where"], float(record["value"])))

    print("| row | limit | tt | worst (where) | status |")
    print("|---|---|---|---|---|")
    for spec in specs:
        limit = " ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                         if key in spec) or "reported"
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
        print(f"| {spec['name']} | {limit} {unit} | {tt_text} | {value:.4g} ({where}) | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/abocfia/spec/values.csv"))
