import pytest

from abocfia import post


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


def test_noise_devices_groups_and_skips_parts(tmp_path, capsys):
    (tmp_path / "noise_devices.txt").write_text(
        "frequency = 1.0e+04\n"
        "onoise_spectrum = 9.9e-06\n"
        "onoise.m.xdut.xgm_in.xsp.msky130_fd_pr__nfet_01v8 = 3.0e-06\n"
        "onoise.m.xdut.xgm_in.xsp.msky130_fd_pr__nfet_01v8.1overf = 2.9e-06\n"
        "onoise.m.xdut.xgm_in.xsn.msky130_fd_pr__nfet_01v8 = 4.0e-06\n"
        "onoise_r.xdut.xgm_in.xr1.rbody = 1.0e-06\n"
        "onoise_r.xdut.xgm_in.xr1.rbody_thermal = 1.0e-06\n" + NAMED_DEVICES)
    assert post.main(["post", "noise_devices", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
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
