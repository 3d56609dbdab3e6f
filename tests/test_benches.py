import re
import shutil
import subprocess


def bench_figures(bench, *extra):
    # a missing signoff fails here, since these checks cannot run without it
    assert shutil.which("signoff"), "signoff is not installed"
    run = subprocess.run(["signoff", "sim", "signoff/abocfia.toml", bench, "--corner", "tt",
                          "--samples", "0", *extra], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_servo_leaves_the_10hz_gain_alone():
    text = bench_figures("ac", "--at", "servo_check=1")
    shifts = [float(value) for value in re.findall(r"servo_shift_pct=([-0-9.e+]+)", text)]
    assert len(shifts) == 2, text
    assert max(shifts) <= 0.01
