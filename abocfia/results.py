"""Runs each bench once at the typical corner, without mismatch, and prints its figures and rows."""

import re
import subprocess
import sys

CONFIG = "signoff/abocfia.toml"
ROW = re.compile(r"^row (\S+), (.*)$")
FIGURES = re.compile(r"^(\S+) (tt[^:]*): (.*)$")
# command benches that take their range from the row
EXTRA = {"cmrr": ["--at", "g40=1"]}


def main(benches):
    rows, figures, failed = [], [], []
    for bench in benches:
        run = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0",
                              *EXTRA.get(bench, [])], capture_output=True, text=True)
        lines = run.stdout.splitlines()
        found = [match for match in map(FIGURES.match, lines) if match and match.group(1) == bench]
        # a run that printed no figure, or an error instead of figures, did not run
        if run.returncode or not found or any("=" not in match.group(3) for match in found):
            failed.append(bench)
            print(f"{bench}: signoff sim failed\n{run.stdout[-1500:]}{run.stderr[-1500:]}", file=sys.stderr)
        figures += [(bench, match.group(2), match.group(3)) for match in found]
        rows += [(bench, match.group(1), match.group(2)) for match in map(ROW.match, lines) if match]

    print("| bench | run | figures at tt, schematic, no mismatch |")
    print("|---|---|---|")
    for bench, where, text in figures:
        print(f"| {bench} | {where} | {text} |")
    print()
    print("| bench | row | verdict of this run |")
    print("|---|---|---|")
    for bench, name, text in rows:
        print(f"| {bench} | {name} | {text} |")
    if failed:
        print(f"benches that did not run: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
