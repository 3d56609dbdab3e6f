"""Runs each bench once at the typical corner, without mismatch, and prints the rows it decides."""

import re
import subprocess
import sys

CONFIG = "signoff/abocfia.toml"
ROW = re.compile(r"^row (\S+), (.*)$")


def main(benches):
    rows, failed = [], []
    for bench in benches:
        run = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0"],
                             capture_output=True, text=True)
        found = [ROW.match(line) for line in run.stdout.splitlines()]
        found = [match for match in found if match]
        if run.returncode or not found:
            failed.append(bench)
            print(f"{bench}: signoff sim failed\n{run.stdout[-1500:]}{run.stderr[-1500:]}", file=sys.stderr)
        rows += [(bench, match.group(1), match.group(2)) for match in found]

    print("| bench | row | result at tt, schematic, no mismatch |")
    print("|---|---|---|")
    for bench, name, text in rows:
        print(f"| {bench} | {name} | {text} |")
    if failed:
        print(f"benches that did not run: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
