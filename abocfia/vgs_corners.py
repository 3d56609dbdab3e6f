"""|Vgs| of pfet_01v8 and nfet_01v8 at 10 uA across the skew corners (run outside CI, make vgs)."""

import os
import re
import subprocess
import sys
import tempfile

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNERS = [("tt", 1.8, 27), ("ss", 1.62, -40), ("sf", 1.62, -40), ("fs", 1.62, 105), ("ff", 1.98, 105)]
DEVICES = [("pfet_01v8", 100, 1.0, 1), ("pfet_01v8", 1000, 0.35, 20), ("nfet_01v8", 100, 1.0, 1),
           ("nfet_01v8", 20, 1.0, 1)]

DECK = """* vgs at 10 ua
.lib {library} {process}
.temp {temp}
Vdd vdd 0 {vdd}
{body}
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def body_lines():
    lines, prints = [], []
    for index, (device, width, length, fingers) in enumerate(DEVICES):
        finger = width / fingers
        area = finger * 0.29 * fingers
        perimeter = 2 * (finger + 0.29) * fingers
        junctions = f"nf={fingers} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        if device.startswith("p"):
            # diode from vdd, 10 ua pulled out of the drain
            lines.append(f"XM{index} g{index} g{index} vdd vdd sky130_fd_pr__{device} W={width} L={length} {junctions}")
            lines.append(f"I{index} g{index} 0 10u")
            prints.append(f"print v(vdd)-v(g{index})")
        else:
            lines.append(f"XM{index} g{index} g{index} 0 0 sky130_fd_pr__{device} W={width} L={length} {junctions}")
            lines.append(f"I{index} vdd g{index} 10u")
            prints.append(f"print v(g{index})")
    return "\n".join(lines), "\n".join(prints)


def main():
    body, prints = body_lines()
    print("| corner | " + " | ".join(f"{d} {w}/{l}" for d, w, l, _ in DEVICES) + " |")
    print("|---" * (len(DEVICES) + 1) + "|")
    with tempfile.TemporaryDirectory() as folder:
        for process, vdd, temp in CORNERS:
            deck = os.path.join(folder, f"{process}.sp")
            with open(deck, "w") as handle:
                handle.write(DECK.format(library=LIBRARY, process=process, temp=temp, vdd=vdd,
                                         body=body, prints=prints))
            run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
            values = re.findall(r"^v\S* = (\S+)$", run.stdout, re.M)
            if run.returncode or len(values) != len(DEVICES):
                print(run.stdout[-2000:], run.stderr[-2000:], file=sys.stderr)
                return 1
            print(f"| {process} {vdd} V {temp} C | " + " | ".join(f"{float(v):.3f}" for v in values) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
