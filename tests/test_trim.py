import math

import pytest

from abocfia import trim


class Sample:
    """Offsets that fall on straight lines in the code, one line a range, counting points."""

    def __init__(self, offset_by_range, step=-0.28e-3, repeat_shift=0.0):
        self.offset_by_range = offset_by_range
        self.step = step
        self.points = []
        self.repeat_shift = repeat_shift

    def __call__(self, code, g40):
        value = self.offset_by_range[g40] + (code - 15.5) * self.step
        if (code, g40) in self.points:
            value += self.repeat_shift
        self.points.append((code, g40))
        return value


def best_code(sample):
    return min(range(32), key=lambda c: max(abs(sample.offset_by_range[g] + (c - 15.5) * sample.step)
                                             for g in (0, 1)))


def test_trim_known_answer():
    sample = Sample({1: 1.0e-3, 0: 1.05e-3})
    result = trim.trim(sample)
    # 1.0 mV at a 0.28 mV step calls for about 3.6 codes up from mid-scale
    assert result["code"] == best_code(sample) == 19
    assert result["raw"] == pytest.approx(1.05e-3)
    assert result["trimmed"] <= 0.14e-3 + 0.03e-3
    assert len(sample.points) <= trim.MAX_TRIM_POINTS


@pytest.mark.parametrize("worse", [0, 1])
def test_trim_either_range_worse(worse):
    offsets = {worse: -2.0e-3, 1 - worse: -1.8e-3}
    sample = Sample(offsets)
    result = trim.trim(sample)
    assert result["code"] == best_code(sample)
    assert result["raw"] == pytest.approx(2.0e-3)
    assert result["worse_range"] in (0, 1)


def test_trim_positive_step():
    sample = Sample({1: 1.0e-3, 0: 1.0e-3}, step=0.28e-3)
    result = trim.trim(sample)
    assert result["code"] == best_code(sample) == 12


def test_trim_clamps_at_the_end_code():
    sample = Sample({1: 20e-3, 0: 20e-3})
    assert trim.trim(sample)["code"] == 31


def test_trim_repeat_mismatch_fails():
    with pytest.raises(trim.TrimError):
        trim.trim(Sample({1: 1e-3, 0: 1e-3}, repeat_shift=5e-6))


def test_trim_dead_dac_fails():
    with pytest.raises(trim.TrimError):
        trim.trim(Sample({1: 1e-3, 0: 1e-3}, step=0.0))


def test_trim_nan_fails():
    with pytest.raises(trim.TrimError):
        trim.trim(lambda code, g40: math.nan)
