import math

import numpy as np
import pytest

from abocfia import cmrr

COMMON_MODE = np.arange(13) * 0.025 + 0.2
REF = np.full(13, 0.35)


def test_known_slope_both_orders():
    # 10 uV of input offset per volt of common mode is 100 dB, read through a gain of 100
    out = REF + 100 * 10e-6 * (COMMON_MODE - 0.2) + 0.004
    assert cmrr.as_used(COMMON_MODE, out, REF, 100.0) == pytest.approx(100.0, abs=0.01)
    assert cmrr.as_used(COMMON_MODE[::-1], out[::-1], REF, 100.0) == pytest.approx(100.0, abs=0.01)
    assert cmrr.as_used(COMMON_MODE, 2 * REF - out, REF, 100.0) == pytest.approx(100.0, abs=0.01)


def test_gain_refers_out_to_the_input():
    out = REF + 100 * 10e-6 * (COMMON_MODE - 0.2)
    assert cmrr.as_used(COMMON_MODE, out, REF, 10.0) == pytest.approx(80.0, abs=0.01)


def test_zig_zag_reads_its_whole_spread():
    # alternating 3 uV at the input has no slope, but every window holds its spread
    out = REF + 100 * 3e-6 * (np.arange(13) % 2)
    assert cmrr.as_used(COMMON_MODE, out, REF, 100.0) == pytest.approx(20 * math.log10(0.1 / 3e-6), abs=0.01)


def test_bottom_window_binds():
    offset = np.where(COMMON_MODE < 0.3, 20e-6 * (0.3 - COMMON_MODE) / 0.1, 0.0)
    out = REF + 100 * offset
    assert cmrr.as_used(COMMON_MODE, out, REF, 100.0) == pytest.approx(20 * math.log10(0.1 / 20e-6), abs=0.01)


def test_out_outside_the_swing_fails():
    out = REF + 0.14 + 0.1 * (COMMON_MODE - 0.2)
    with pytest.raises(cmrr.CmrrError, match="outside the swing"):
        cmrr.as_used(COMMON_MODE, out, REF, 100.0)
    with pytest.raises(cmrr.CmrrError, match="outside the swing"):
        cmrr.as_used(COMMON_MODE, 2 * REF - out, REF, 100.0)


def test_missing_point_fails():
    out = REF + 1e-3 * (COMMON_MODE - 0.2)
    with pytest.raises(cmrr.CmrrError, match="13 common modes"):
        cmrr.as_used(np.delete(COMMON_MODE, 5), np.delete(out, 5), np.delete(REF, 5), 100.0)
    with pytest.raises(cmrr.CmrrError):
        cmrr.as_used(COMMON_MODE, out[:-1], REF, 100.0)


def test_garbled_output_fails():
    out = REF + 1e-3 * (COMMON_MODE - 0.2)
    out[3] = math.nan
    with pytest.raises(cmrr.CmrrError):
        cmrr.as_used(COMMON_MODE, out, REF, 100.0)


def test_probe_copy_lengthens_one_device():
    text = """.subckt gm_in VDD VSS INP INN IOP ION IB
X0 cp INP sp sp sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=40
X1 cn INN sn sn sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=40
.ends
"""
    cell, model, gate, channel, factor = cmrr.PROBES["m1_length"]
    lines = cmrr.scale_length(text, cell, model, gate, channel, factor).splitlines()
    assert "l=0.3535" in lines[1]
    assert "l=0.35 " in lines[2]
