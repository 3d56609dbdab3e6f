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


def test_trim_reports_both_ranges():
    sample = Sample({1: 1.0e-3, 0: -0.4e-3}, step=0.28e-3)
    result = trim.trim(sample)
    assert result["raw_by_range"][1] == pytest.approx(1.0e-3)
    assert result["raw_by_range"][0] == pytest.approx(-0.4e-3)
    for g40 in (0, 1):
        expected = sample.offset_by_range[g40] + (result["code"] - 15.5) * sample.step
        assert result["trimmed_by_range"][g40] == pytest.approx(expected)
    assert result["trimmed"] == pytest.approx(max(abs(v) for v in result["trimmed_by_range"].values()))


def linear_drift(slope_cold, slope_hot, base=20e-6):
    def offset(code, g40, temp):
        slope = slope_cold if temp < trim.TRIM_TEMP else slope_hot
        return base + slope * (temp - trim.TRIM_TEMP)
    return offset


@pytest.mark.parametrize("cold,hot", [(2e-6, -0.5e-6), (-0.5e-6, 2e-6)])
def test_drift_takes_the_worse_end(cold, hot):
    result = {"code": 17, "worse_range": 1, "trimmed_by_range": {1: 20e-6, 0: 5e-6}}
    offsets, slopes, worst = trim.drift(linear_drift(cold, hot), result)
    assert slopes[-40.0] == pytest.approx(cold)
    assert slopes[105.0] == pytest.approx(hot)
    assert worst == pytest.approx(2e-6)
    # -40 C is 67 C below the trim, 105 C is 78 C above it
    assert offsets[-40.0] == pytest.approx(20e-6 - 67 * cold)
    assert offsets[105.0] == pytest.approx(20e-6 + 78 * hot)


def test_drift_nan_fails():
    result = {"code": 17, "worse_range": 0, "trimmed_by_range": {1: 0.0, 0: 0.0}}
    with pytest.raises(trim.TrimError):
        trim.drift(lambda code, g40, temp: math.nan, result)


def test_figures_keep_the_locked_names_and_units():
    sample = Sample({1: 1.0e-3, 0: 1.05e-3})
    result = trim.trim(sample)
    record = trim.drift(linear_drift(1e-6, -3e-6, result["trimmed_by_range"][result["worse_range"]]), result)
    printed = dict(trim.figures(result, *record))
    assert printed["code"] == 19
    assert printed["vos_raw_mv"] == pytest.approx(1.05)
    assert printed["vos_raw_20db_mv"] == pytest.approx(1.05)
    assert printed["vos_raw_40db_mv"] == pytest.approx(1.0)
    assert printed["vos_trim_mv"] == pytest.approx(result["trimmed"] * 1e3)
    assert printed["drift_uv_c"] == pytest.approx(3.0)
    assert printed["drift_cold_uv_c"] == pytest.approx(1.0)
    assert printed["drift_hot_uv_c"] == pytest.approx(-3.0)
    assert printed["vos_hot_mv"] - printed["vos_27c_mv"] == pytest.approx(-3e-3 * 78)
    assert printed["step_20db_uv"] == pytest.approx(-280)
    assert printed["step_40db_uv"] == pytest.approx(-280)


def test_report_orders_samples_by_number():
    lines = trim.report("tests/cases/trim_run").splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| tt sample 2 | 17 | 0.430 | 0.379 | 0.109 | 0.057 |")
    assert lines[3].startswith("| tt sample 10 | 20 | 0.978 | 0.951 | 0.030 | 0.002 |")
    assert lines[3].endswith("| 3.00 |")


def test_report_of_a_garbled_run_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.report(str(tmp_path))
    sample = tmp_path / "tt_temp_27_sample_1"
    sample.mkdir()
    with pytest.raises(trim.TrimError):
        trim.report(str(tmp_path))
    (sample / "command.log").write_text("code = 20\nvos_raw_mv = 0.9\n")
    with pytest.raises(trim.TrimError):
        trim.report(str(tmp_path))
