import math

import pytest

from abocfia import post, results_table


@pytest.mark.parametrize("conductance,resistance", [(0.1, 5e3), (0.02, 5e3), (0.1, 500e3)])
def test_follower_conductance_known_answer(conductance, resistance):
    admittance = conductance + 1.0 / (resistance + 1.0 / conductance)
    assert post.follower_conductance(1.0 / admittance, resistance) == pytest.approx(conductance, rel=1e-6)


def test_follower_conductance_catches_factor_two():
    admittance = 0.1 + 1.0 / (5e3 + 10.0)
    assert post.follower_conductance(1.0 / admittance, 5e3) != pytest.approx(0.05, rel=0.1)


def test_missing_results_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_G40", "1")
    for bench in post.BENCHES:
        assert post.main(["post", bench, str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def write_ac_run(folder, small_gains, poles, full_gains):
    """One ac run: a single-pole response and two DC end points at each common mode."""
    for common, gain, pole, full in zip(post.COMMON_MODES, small_gains, poles, full_gains):
        rows = []
        for index in range(81):
            freq = 10 ** (index / 10)
            response = gain / (1 + 1j * freq / pole)
            rows.append(f"{freq:.9e} {response.real:.9e} {response.imag:.9e}")
        (folder / f"ac_{common}.dat").write_text("frequency v(out) v(out)\n" + "\n".join(rows) + "\n")
        # inverting, as the bench drives it: -0.75 mV and then +0.75 mV at inp, the opposite at inn
        rows = [f"{sign * 7.5e-4:.9e} {0.35 - sign * full * 1.5e-3:.9e} "
                f"{0.2 + sign * 0.75e-3:.9e} {0.2 - sign * 0.75e-3:.9e}" for sign in (-1, 1)]
        (folder / f"dc_{common}.dat").write_text("v-sweep v(out) v(inp) v(inn)\n" + "\n".join(rows) + "\n")


def test_unknown_range_fails(tmp_path, monkeypatch):
    write_ac_run(tmp_path, (100, 100, 100), (150e3, 150e3, 150e3), (100, 100, 100))
    monkeypatch.setenv("SIGNOFF_G40", "2")
    assert post.main(["post", "ac", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_G40")
    assert post.main(["post", "ac", str(tmp_path)]) == 1


def test_ac_single_end_point_fails(tmp_path, monkeypatch):
    write_ac_run(tmp_path, (100, 100, 100), (150e3, 150e3, 150e3), (100, 100, 100))
    lines = (tmp_path / "dc_0.35.dat").read_text().splitlines()
    (tmp_path / "dc_0.35.dat").write_text("\n".join(lines[:2]) + "\n")
    monkeypatch.setenv("SIGNOFF_G40", "1")
    assert post.main(["post", "ac", str(tmp_path)]) == 1


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_ac_takes_the_worst_common_mode(tmp_path, monkeypatch, capsys, order):
    small = [(99.0, 99.5, 100.2)[index] for index in order]
    poles = [(140e3, 150e3, 160e3)[index] for index in order]
    full = [(101.5, 99.6, 100.0)[index] for index in order]
    write_ac_run(tmp_path, small, poles, full)
    monkeypatch.setenv("SIGNOFF_G40", "1")
    assert post.main(["post", "ac", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_err_10hz_pct"]) == pytest.approx(1.0, abs=0.01)
    assert float(printed["gain_err_fs_pct"]) == pytest.approx(1.5, abs=0.01)
    assert float(printed["gain_err_pct"]) == pytest.approx(1.5, abs=0.01)
    assert float(printed["bw_khz"]) == pytest.approx(140.0, rel=0.01)


def test_ac_missing_end_points_fail(tmp_path, monkeypatch):
    write_ac_run(tmp_path, (100, 100, 100), (150e3, 150e3, 150e3), (100, 100, 100))
    (tmp_path / "dc_0.5.dat").unlink()
    monkeypatch.setenv("SIGNOFF_G40", "1")
    assert post.main(["post", "ac", str(tmp_path)]) == 1


NAMED_DEVICES = (
    "onoise.m.xdut.xgm_in.xm1p.msky130_fd_pr__pfet_01v8 = 1.0e-06\n"
    "onoise.m.xdut.xgm_fb.xsp.msky130_fd_pr__nfet_01v8 = 1.0e-06\n"
    "onoise_r.xdut.xgm_fb.xr7.rbody = 1.0e-06\n"
    "onoise.m.xdut.xsummer.xms1.msky130_fd_pr__nfet_01v8 = 1.0e-06\n")


def noise_figures(tmp_path, capsys, lines):
    (tmp_path / "noise_devices.txt").write_text("frequency = 1.0e+04\n" + lines + NAMED_DEVICES)
    assert post.main(["post", "noise_devices", str(tmp_path)]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_noise_devices_groups_and_skips_parts(tmp_path, capsys):
    printed = noise_figures(tmp_path, capsys,
                            "onoise_spectrum = 9.9e-06\n"
                            "onoise.m.xdut.xgm_in.xsp.msky130_fd_pr__nfet_01v8 = 3.0e-06\n"
                            "onoise.m.xdut.xgm_in.xsp.msky130_fd_pr__nfet_01v8.1overf = 2.9e-06\n"
                            "onoise.m.xdut.xgm_in.xsn.msky130_fd_pr__nfet_01v8 = 4.0e-06\n"
                            "onoise_r.xdut.xgm_in.xr1.rbody = 1.0e-06\n"
                            "onoise_r.xdut.xgm_in.xr1.rbody_thermal = 1.0e-06\n")
    assert float(printed["en_gm_in_sinks_nv"]) == pytest.approx(50.0, rel=1e-6)
    assert float(printed["en_r_in_nv"]) == pytest.approx(10.0, rel=1e-6)
    assert float(printed["en_summer_nv"]) == pytest.approx(10.0, rel=1e-6)
    assert float(printed["en_sum_nv"]) == pytest.approx((50.0 ** 2 + 5 * 10.0 ** 2) ** 0.5, rel=1e-6)


def test_noise_devices_of_renamed_devices_fails(tmp_path):
    # extracted names: every contribution lands in a catch-all group
    (tmp_path / "noise_devices.txt").write_text(
        "frequency = 1.0e+04\n"
        "onoise.m.xdut.xgm_in.m12.msky130_fd_pr__nfet_01v8 = 3.0e-06\n"
        "onoise_r.xdut.xgm_in.r3.rbody = 1.0e-06\n")
    assert post.main(["post", "noise_devices", str(tmp_path)]) == 1


def test_noise_devices_empty_fails(tmp_path):
    (tmp_path / "noise_devices.txt").write_text("frequency = 1.0e+04\n")
    assert post.main(["post", "noise_devices", str(tmp_path)]) == 1


def test_noise_groups_all_have_a_table_label():
    assert {group for _, group in post.NOISE_GROUPS} == set(results_table.NOISE_GROUPS)


def test_noise_devices_cascode_lands_with_the_block(tmp_path, capsys):
    printed = noise_figures(tmp_path, capsys,
                            "onoise.m.xdut.xgm_in.xm1cp.msky130_fd_pr__pfet_01v8 = 2.0e-06\n"
                            "onoise.m.xdut.xgm_in.xsp.msky130_fd_pr__nfet_01v8 = 1.0e-06\n"
                            "onoise_r.xdut.xgm_in.xr1.rbody = 1.0e-06\n")
    assert float(printed["en_gm_in_other_nv"]) == pytest.approx(20.0, rel=1e-6)
    assert float(printed["en_gm_in_m1_nv"]) == pytest.approx(10.0, rel=1e-6)


SATURATION = {"sat_in_m1": 0.096, "sat_in_m1c": 0.45, "sat_in_cascode": 0.216, "sat_in_sink": 0.040,
              "sat_fb_m1": 0.095, "sat_fb_m1c": 0.44, "sat_fb_cascode": 0.215, "sat_fb_sink": 0.038}


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def write_op_run(folder, saturation):
    names = ["v(xgm_in.sp)", "v(xgm_in.dp)", "v(xgm_in.gp)", "v(f1)", "v(xgm_fb.sp)", "v(xgm_fb.dp)",
             "v(xgm_fb.gp)", "v(f2)", "v(o)", "v(out)"]
    names += [f"i(vdd_{block})" for block in ("bias", "in", "fb", "sum", "out", "dac", "ctrl")] + ["i(vsup)"]
    row = [0.7, 1.1, 0.46, 0.88, 0.28, 1.09, 0.46, 0.88, 0.28, 0.81, 0.34]
    row += [0, 52e-6, 52e-6, 17e-6, 34e-6, 6e-6, 0, -161e-6]
    write_table(folder / "op.dat", ["exc"] + names, [row])
    write_table(folder / "op_sat.dat", ["exc"] + list(saturation), [[0.7] + list(saturation.values())])
    # an impedance of 1/(g + 1/(R + 1/g)) for g = 0.05 S at each S
    for name, node, resistance in (("op_zin.dat", "v(xgm_in.sp)", 5e3), ("op_zfb.dat", "v(xgm_fb.sp)", 500e3)):
        impedance = 1 / (0.05 + 1 / (resistance + 1 / 0.05))
        write_table(folder / name, ["frequency", node, node], [[1e3, impedance, 0]])
    top = "@m.xgm_fb.xtp1.msky130_fd_pr__pfet_01v8[id]"
    rows = [[-1.5e-3, 0.49, 1.24, 19.7381e-6], [0, 0.34, 1.09, 19.7380e-6], [1.5e-3, 0.19, 0.94, 19.7382e-6]]
    write_table(folder / "op_top.dat", ["v-sweep", "v(sense)", "v(xgm_fb.sp)", top], rows)


def test_op_known_answer(tmp_path, capsys):
    write_op_run(tmp_path, SATURATION)
    assert post.main(["post", "op", str(tmp_path)]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["sat_in_sink_mv"] == pytest.approx(40.0)
    assert printed["sat_fb_m1c_mv"] == pytest.approx(440.0)
    assert printed["sat_least_mv"] == pytest.approx(38.0)
    assert printed["idd_ua"] == pytest.approx(161.0)
    assert printed["gs_in_s"] == pytest.approx(0.05, rel=1e-6)
    assert printed["gs_fb_s"] == pytest.approx(0.05, rel=1e-6)
    # the low end of the swing: 0.15 V at S over 0.2 nA of the top source
    assert printed["top_fb_low_na"] == pytest.approx(0.2, rel=1e-3)
    assert printed["rs_fb_mohm"] == pytest.approx(750.0, rel=1e-3)


def test_op_missing_margin_fails(tmp_path):
    saturation = dict(SATURATION)
    del saturation["sat_fb_sink"]
    write_op_run(tmp_path, saturation)
    assert post.main(["post", "op", str(tmp_path)]) == 1


def write_noise(folder, freq, density):
    rows = [f"{f:.9e} {d:.9e} {d * 100:.9e}" for f, d in zip(freq, density)]
    (folder / "noise.dat").write_text("frequency inoise_spectrum onoise_spectrum\n" + "\n".join(rows) + "\n")


def noise_sweep():
    return [10 ** (index / 20 - 1) for index in range(141)]


def test_band_rms_flat_and_one_over_f():
    freq = noise_sweep()
    # flat 10 nV/rtHz over 9.9 Hz
    assert post.band_rms(freq, [10e-9] * len(freq), 0.1, 10) == pytest.approx(10e-9 * math.sqrt(9.9), rel=1e-9)
    # 1 uV/rtHz at 1 Hz falling as 1/f in power: two decades hold ln(100) of it
    pink = [1e-6 / math.sqrt(f) for f in freq]
    assert post.band_rms(freq, pink, 0.1, 10) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-9)
    # band edges between points, on a coarse grid
    coarse = [0.1, 0.7, 3.0, 20.0]
    assert post.band_rms(coarse, [1e-6 / math.sqrt(f) for f in coarse], 0.5, 5) == \
        pytest.approx(1e-6 * math.sqrt(math.log(10)), rel=1e-9)


def test_noise_figures_from_the_spectrum(tmp_path, capsys):
    freq = noise_sweep()
    # 1/f corner at 1 kHz above a 30 nV/rtHz floor
    density = [30e-9 * math.sqrt(1 + 1e3 / f) for f in freq]
    write_noise(tmp_path, freq, density)
    assert post.main(["post", "noise", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["en_nv"]) == pytest.approx(30 * math.sqrt(1.1), rel=1e-3)
    assert float(printed["en_1hz_nv"]) == pytest.approx(30 * math.sqrt(1001), rel=1e-3)
    expected = 30e-9 * math.sqrt(9.9 + 1e3 * math.log(100)) * 1e6
    assert float(printed["en_lf_uv"]) == pytest.approx(expected, rel=1e-3)


def test_noise_from_100hz_fails(tmp_path):
    freq = [10 ** (index / 20 + 2) for index in range(81)]
    write_noise(tmp_path, freq, [30e-9] * len(freq))
    assert post.main(["post", "noise", str(tmp_path)]) == 1


@pytest.mark.parametrize("bad", [float("nan"), 0.0])
def test_band_rms_bad_density_fails(bad):
    freq = noise_sweep()
    density = [10e-9] * len(freq)
    density[30] = bad
    with pytest.raises(post.measure.MeasureError):
        post.band_rms(freq, density, 0.1, 10)


def write_swing_run(folder, held, asked, pole, crossover, margin):
    """One swing run: the held level, a single-pole closed loop and a loop gain that crosses one at
    crossover with the given margin (an integrator with a second pole placed for it)."""
    (folder / "swing_op.dat").write_text(f"out held asked\n{0.35 + held:.9e} {held:.9e} {asked:.9e}\n")
    rows = []
    for index in range(81):
        freq = 10 ** (index / 10)
        response = -100 / (1 + 1j * freq / pole)
        rows.append(f"{freq:.9e} {response.real:.9e} {response.imag:.9e}")
    (folder / "swing_ac.dat").write_text("frequency v(out) v(out)\n" + "\n".join(rows) + "\n")
    second = crossover * math.tan(math.radians(margin))
    drive, load, current = [], [], []
    for index in range(121):
        freq = 1e3 * 10 ** (index / 20)
        gain = crossover / (1j * freq) / (1 + 1j * freq / second) * abs(1 + 1j * crossover / second)
        # a probe at an ideal break: v_load = 1 / (1 + T), and next to no current into the load
        v_load = 1 / (1 + gain)
        drive.append(f"{freq:.9e} {(v_load - 1).real:.9e} {(v_load - 1).imag:.9e} "
                     f"{v_load.real:.9e} {v_load.imag:.9e}")
        i_load = 1e-12
        current.append(f"{freq:.9e} {-i_load.real:.9e} {-i_load.imag:.9e}")
    (folder / "loop_v.dat").write_text("frequency v(out) v(out) v(sense) v(sense)\n" + "\n".join(drive) + "\n")
    (folder / "loop_i.dat").write_text("frequency i(vprobe) i(vprobe)\n" + "\n".join(current) + "\n")


def test_swing_known_answer(tmp_path, capsys):
    write_swing_run(tmp_path, 0.15, 0.15, 40e3, 1e6, 60.0)
    assert post.main(["post", "swing", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bw_khz"]) == pytest.approx(40.0, rel=0.01)
    assert float(printed["pm_deg"]) == pytest.approx(60.0, abs=0.5)
    assert float(printed["ugf_khz"]) == pytest.approx(1000.0, rel=0.02)
    assert float(printed["out_mv"]) == pytest.approx(150.0, abs=0.01)


@pytest.mark.parametrize("held", [-0.15, 0.148, 0.0])
def test_swing_out_not_held_fails(tmp_path, held):
    write_swing_run(tmp_path, held, 0.15, 150e3, 1e6, 60.0)
    assert post.main(["post", "swing", str(tmp_path)]) == 1


def test_swing_garbled_level_fails(tmp_path):
    write_swing_run(tmp_path, 0.15, 0.15, 150e3, 1e6, 60.0)
    (tmp_path / "swing_op.dat").write_text("out held asked\n0.5 x 0.15\n")
    assert post.main(["post", "swing", str(tmp_path)]) == 1
