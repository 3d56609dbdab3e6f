"""Self-checking Icarus bench of ctrl, run by signoff as the command bench `logic`."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tb" / "ctrl_tb.sv", ROOT / "rtl" / "ctrl.sv"]
TOP = "ctrl_tb"

# 64 vectors in order, 64 in reverse, and 64 each from X and from Z pins
VECTORS = 256
TIMEOUT_S = 120


class LogicError(RuntimeError):
    pass


def count(text, name):
    """The one value printed as `name = N` in the simulator's output."""
    lines = [line for line in text.splitlines() if line.strip().startswith(name)]
    if len(lines) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise LogicError(f"cannot read '{lines[0].strip()}'")
    return int(match.group(1))


def parse(text):
    """Failures reported by the bench, after checking that it ran every vector."""
    vectors = count(text, "vectors")
    if vectors != VECTORS:
        raise LogicError(f"the bench checked {vectors} vectors, not {VECTORS}")
    if "$finish called" not in text:
        raise LogicError("the simulation did not reach $finish")
    return count(text, "failures")


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not installed")

    image = folder / "ctrl_tb.vvp"
    compile_log = folder / "iverilog.log"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
                            + [str(source) for source in SOURCES],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise LogicError(f"iverilog failed (exit {result.returncode}), see {compile_log}")

    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed (exit {result.returncode})")
    return parse(result.stdout)


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            failures = run(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="ctrl_tb_") as scratch:
                failures = run(Path(scratch))
    except (LogicError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
