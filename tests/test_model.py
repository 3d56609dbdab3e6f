import math
import os
import shutil
import subprocess

import pytest

from abocfia import measure, model, netlist

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


# ngspice output

def test_printed_values():
    values = model.printed(read("model_ngspice.log"), ["v(xdut.o)", "V(XDUT.F1)"])
    assert values["v(xdut.o)"] == pytest.approx(0.8066474)
    assert values["V(XDUT.F1)"] == pytest.approx(0.2798469)


def test_printed_missing_value_fails():
    with pytest.raises(model.ModelError, match="v\\(out\\)"):
        model.printed(read("model_ngspice.log"), ["v(xdut.o)", "v(out)"])


def test_printed_garbled_value_fails():
    with pytest.raises(model.ModelError):
        model.printed("v(out) = 1.2.3e\nv(out) = nan\n", ["v(out)"])


def test_complex_table():
    values = model.complex_at(case("model_block_cm.dat"), ["v(xbal.sp)", "i(viop_bal)"])
    assert values["v(xbal.sp)"].real == pytest.approx(0.979867347)
    assert values["i(viop_bal)"].real == pytest.approx(4.62840909e-10)


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        model.complex_at(case("model_block_garbled.dat"), ["v(xbal.sp)"])
    with pytest.raises(measure.MeasureError):
        model.complex_at(case("model_missing.dat"), ["v(xbal.sp)"])


# block parameters

def block_run(tag="bal", inputs=(1.0, 1.0)):
    """One side's currents and voltages of a common-mode and a differential run, both sides equal but
    for the input's move, which is M1C's gate."""
    op_values = {}
    for side in model.SIDES:
        for device, kind in model.DEVICES:
            values = {"m1": (1.8e-4, 4e-6, 1e-5), "m1c": (1.7e-4, 5e-6, 1e-5), "m2": (2.4e-4, 2e-6, 1e-5)}[device]
            for item, value in zip(model.ITEMS, values):
                op_values[model.device_vector(f"x{tag}", f"{device}{side}", kind, item)] = value
    common, differential = {}, {}
    for side, sign, gate in zip(model.SIDES, (1, -1), inputs):
        s, d = ("sp", "dp") if side == "p" else ("sn", "dn")
        # S rises 0.98 V, M1 takes 0.5 nA less, M2 0.44 nA more, so 0.06 nA leaves to ground
        common[f"v(x{tag}.{s})"] = 0.98
        common[f"v(x{tag}.{d})"] = -0.008
        common[f"v(in{side}_{tag})"] = gate
        common[f"i(v.x{tag}.vmodel_m1{side})"] = -0.5e-9
        common[f"i(v.x{tag}.vmodel_r{side})"] = 0.0
        common[f"i(vio{side}_{tag})"] = 0.44e-9
        common[f"i(v.x{tag}.vmodel_c{side})"] = -0.5e-9
        differential[f"v(x{tag}.{s})"] = sign * 0.49
        differential[f"i(v.x{tag}.vmodel_r{side})"] = sign * 0.98 / 5e3
    return op_values, common, differential


def test_halves_known_answer():
    sides = model.halves(*block_run(), "bal")
    assert sides["p"]["rs"] == pytest.approx(0.98 / 0.06e-9)
    assert sides["p"]["rd"] == pytest.approx(0.008 / 0.5e-9)
    assert sides["p"]["rds"] == pytest.approx(250e3)
    # the gate is the input, which S follows by 0.98
    assert sides["p"]["kc"] == pytest.approx(1 / 0.98)
    assert sides["r"] == pytest.approx(5e3)


def test_gate_share_of_each_side():
    sides = model.halves(*block_run(inputs=(1.0, 1.0001)), "bal")
    assert sides["p"]["kc"] == pytest.approx(1 / 0.98, abs=1e-9)
    assert sides["n"]["kc"] == pytest.approx(1.0001 / 0.98, abs=1e-9)
    assert model.sigmas(sides)["kc"] == pytest.approx(1e-4 / 1.00005, rel=1e-6)


@pytest.mark.parametrize("gate", [2.0, -0.5, 0.0])
def test_gate_share_out_of_range_fails(gate):
    with pytest.raises(model.ModelError, match="M1C's gate moves"):
        model.halves(*block_run(inputs=(1.0, gate)), "bal")


def test_feedback_gate_share_known_answer():
    op_values, _, differential = block_run("fb")
    differential.update({"v(sense)": 1.0, "v(xfb.ssp)": 0.98, "v(xfb.ssn)": 0.02,
                         "i(viop_fb)": -0.96 / 5e5, "i(vion_fb)": 0.96 / 5e5})
    fb = model.feedback(op_values, differential)
    assert fb["kc_fb"] == pytest.approx(1 / 0.98)
    assert fb["r_fb"] == pytest.approx(5e5)
    differential["v(sense)"] = 0.0
    with pytest.raises(model.ModelError, match="M1C's gate moves"):
        model.feedback(op_values, differential)


def test_gate_without_a_vector_fails():
    op_values, common, differential = block_run()
    del common["v(inn_bal)"]
    with pytest.raises(KeyError):
        model.halves(op_values, common, differential, "bal")


def test_halves_without_current_fail():
    op_values, common, differential = block_run()
    common["i(v.xbal.vmodel_cn)"] = 0.0
    with pytest.raises(model.ModelError):
        model.halves(op_values, common, differential, "bal")
    with pytest.raises(KeyError):
        del common["v(xbal.sp)"]
        model.halves(op_values, common, differential, "bal")


def test_sigmas_follow_section_2():
    one = {"gm": 1.0, "rds": 2.0, "rs": 10.0, "rd": 4.0, "gmc": 1.0, "rdsc": 3.0, "kc": 0.99, "gm2": 2.0,
           "rds2": 5.0}
    two = {"gm": 1.1, "rds": 1.8, "rs": 9.0, "rd": 4.4, "gmc": 0.9, "rdsc": 3.3, "kc": 0.98, "gm2": 2.2,
           "rds2": 4.0}
    factors = model.sigmas({"p": one, "n": two})
    assert factors["gm"] == pytest.approx(0.1 / 1.05)
    assert factors["rds"] == pytest.approx(-0.2 / 1.9)
    # r_s is defined the other way round: r_s1 = r_s (1 + sigma/2)
    assert factors["rs"] == pytest.approx(1.0 / 9.5)
    assert factors["rd"] == pytest.approx(0.4 / 4.2)
    assert factors["gmc"] == pytest.approx(-0.1 / 0.95)
    assert factors["rdsc"] == pytest.approx(0.3 / 3.15)
    assert factors["kc"] == pytest.approx(-0.01 / 0.985)
    assert factors["gm2"] == pytest.approx(0.2 / 2.1)
    assert factors["rds2"] == pytest.approx(-1.0 / 4.5)
    assert set(factors) == set(model.MISMATCHES)
    swapped = model.sigmas({"p": two, "n": one})
    for term in factors:
        assert swapped[term] == pytest.approx(-factors[term])


# terms, dB and the dominant term

def test_terms_are_referred_to_the_input():
    gains = model.terms({"dm": 100.0, "gm": 2e-3, "total": -1e-3})
    assert gains == {"gm": pytest.approx(2e-5), "total": pytest.approx(-1e-5)}
    with pytest.raises(model.ModelError):
        model.terms({"dm": 0.0, "gm": 1.0})


def test_db_and_error():
    assert model.to_db(1e-5) == pytest.approx(100.0)
    assert model.to_db(-2e-5) == pytest.approx(93.979, abs=1e-3)
    assert model.cmrr_db(100.0, 1e-3) == pytest.approx(100.0)
    assert model.error_db(93.0, 97.0) == pytest.approx(4.0)
    assert model.error_db(97.0, 93.0) == pytest.approx(4.0)
    for bad in (0.0, float("nan")):
        with pytest.raises(model.ModelError):
            model.to_db(bad)
    with pytest.raises(model.ModelError):
        model.cmrr_db(100.0, 0.0)


def small_gains(**large):
    gains = dict.fromkeys(model.TERMS, 1e-9)
    gains.update(large)
    return gains


@pytest.mark.parametrize("first,second,expected", [(2e-5, -3e-5, 2), (-3e-5, 2e-5, 1)])
def test_dominant_term_both_orders(first, second, expected):
    assert model.dominant(small_gains(gm=first, rds=second, rd=-1e-8, summer=1e-7)) == expected


def test_dominant_term_summer_and_gate_share():
    assert model.dominant(small_gains(summer=-1e-6)) == 5
    assert model.dominant(small_gains(kc=-1e-6)) == 8


def test_model_cases_put_one_factor_in_each_term():
    factors = {term: 0.01 * (index + 1) for index, term in enumerate(model.MISMATCHES)}
    cases = model.model_cases({"gm": 1e-4}, factors, {"r_fb": 5e5}, (0.9, -0.8))
    assert cases["rds"]["sigma_rds"] == 0.02 and "sigma_gm" not in cases["rds"]
    assert cases["kc"]["sigma_kc"] == 0.07 and "sigma_kc" not in cases["gmc"]
    assert cases["rds"]["a1"] == pytest.approx(0.85) and cases["rds"]["a2"] == pytest.approx(-0.85)
    assert cases["summer"]["a1"] == 0.9 and cases["summer"]["a2"] == -0.8
    assert all(cases["total"][f"sigma_{term}"] == value for term, value in factors.items())


# netlist copies

def test_unbalanced_copy_of_extracted_netlist():
    body, _ = model.gm_in_copy(read("model_gm_in_swapped.spice"), unbalanced=True, probed=True, name="gm_in_unb")
    text = "\n".join(body)
    assert body[0].split()[1] == "gm_in_unb"
    assert "xmodel_m1p cp model_vt_m1 sp_m1 sp_m1 sky130_fd_pr__pfet_01v8 w=1020" in text
    assert "xmodel_m1n sn_m1 INN cn sn_m1" in text
    # pMOS gate 1 mV lower, nMOS gate 1 mV higher: both raise the current
    assert "Vmodel_vt_m1 model_vt_m1 INP -0.001" in text
    assert "Vmodel_vt_sink model_vt_sink vn 0.001" in text
    assert "w=73.44 l=20" in text and text.count("w=72 l=20") == 1
    # M1C's gate is the input too, so both INP devices take their own threshold source from INP
    assert "xmodel_m1cp dp_c model_vt_m1c cp cp sky130_fd_pr__pfet_01v8 w=3570" in text
    assert "Vmodel_vt_m1c model_vt_m1c INP -0.001" in text
    # four R_in units and the meter at each S
    assert text.count("sp_r") == 5 and text.count("sn_r") == 5
    assert "Vmodel_cp dp_c dp 0" in text
    assert "xmodel_m2n ION gn sn VSS" in text


def test_schematic_netlist_is_found_too():
    with open(os.path.join(ROOT, "ip", "gm_in.spice")) as handle:
        body, _ = model.gm_in_copy(handle.read(), unbalanced=True, probed=True)
    assert any(line.startswith("xmodel_m1p ") for line in body)


def test_missing_or_doubled_device_fails():
    text = read("model_gm_in_swapped.spice")
    with pytest.raises(netlist.NetlistError, match="exactly one"):
        model.gm_in_copy(text.replace("X21 bp vn VSS", "X21 bp vnx VSS"), unbalanced=True, probed=False)
    doubled = text.replace(".ends", "X999 bp vn VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=20 nf=9\n.ends")
    with pytest.raises(netlist.NetlistError, match="exactly one"):
        model.gm_in_copy(doubled, unbalanced=True, probed=False)


def test_missing_r_in_unit_fails():
    text = read("model_gm_in_swapped.spice").replace("X109 sp r4a", "X109 spx r4a")
    with pytest.raises(model.ModelError, match="R_in units"):
        model.gm_in_copy(text, unbalanced=False, probed=True)


def test_missing_subckt_fails():
    with pytest.raises(netlist.NetlistError):
        model.gm_in_copy(".subckt summer A B\n.ends\n", unbalanced=True, probed=False)


def test_main_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


# the Verilog-A model itself

def compiled(tmp_path):
    assert shutil.which("openvaf"), "openvaf is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    osdi = tmp_path / "cfia.osdi"
    subprocess.run(["openvaf", os.path.join(ROOT, "model", "cfia.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    return osdi


def test_verilog_a_known_answers(tmp_path):
    osdi = compiled(tmp_path)
    # kc=0 and kc_fb=0 hold the cascode gates still, the case of the analysis; kc=1 makes it follow S
    stage = "gm=1.8e-4 rds=2.7e5 rs=1e9 rd=1e12 gmc=1.8e-4 rdsc=1e10 kc=0 kc_fb=0 gm2=2.4e-4 rds2=1e12 r=5e3"
    deck = f"""* cfia known answers
.model cfiam cfia
Vcm cm 0 1
Vp dp 0 0.5
Vn dn 0 -0.5
Ngm cm cm out_gm cfiam {stage} sigma_gm=0.02
Nboot cm cm out_boot cfiam {stage} kc=1 sigma_gm=0.02
Nshare cm cm out_share cfiam {stage} kc=0.9 sigma_gm=0.02
Nkc cm cm out_kc cfiam {stage} kc=0.9 sigma_kc=0.01
Nrs cm cm out_rs cfiam {stage} sigma_rs=0.1
Ndm dp dn out_dm cfiam {stage}
Ndmshare dp dn out_dmshare cfiam {stage} kc=0.9
Nahead cm cm out_ahead cfiam {stage} kc=1.02 sigma_gm=0.02
Ndmahead dp dn out_dmahead cfiam {stage} kc=1.02
.control
pre_osdi {osdi}
op
print v(out_gm) v(out_boot) v(out_share) v(out_kc) v(out_rs) v(out_dm) v(out_dmshare) v(out_ahead) v(out_dmahead)
.endc
.end
"""
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ("gm", "boot", "share", "kc", "rs", "dm", "dmshare", "ahead", "dmahead")
    out = model.printed(result.stdout, [f"v(out_{name})" for name in names])
    gains = model.terms({name: out[f"v(out_{name})"] for name in ("gm", "boot", "rs", "dm")})
    # the gate share raises the differential gain as well, so those cases have their own reference
    gains.update(model.terms({name: out[f"v(out_{name})"] for name in ("share", "kc")}
                             | {"dm": out["v(out_dmshare)"]}))
    gains.update(model.terms({"ahead": out["v(out_ahead)"], "dm": out["v(out_dmahead)"]}))
    assert out["v(out_dm)"] == pytest.approx(100.0, rel=0.02)
    # Table 1, g_m line with r_s infinite: sigma/(1 + g_m r_ds), input-referred; a higher g_m on side 2
    # leaves S2 nearer its gate, so the sign is that of S1 falling against S2
    intrinsic = 1.8e-4 * 2.7e5
    assert gains["gm"] == pytest.approx(-0.02 / (1 + intrinsic), rel=0.01)
    # gate at kc of S: M1's drain follows S by kc, and the g_m line keeps 1 - kc of itself
    assert gains["share"] == pytest.approx(-0.02 * 0.1 / (intrinsic + 0.1), rel=0.01)
    # the share's own mismatch: kc sigma_kc of S's move reaches one drain and not the other
    assert gains["kc"] == pytest.approx(-0.9 * 0.01 / (intrinsic + 0.1), rel=0.01)
    # a gate on the input moves a little more than S, so the g_m line's remainder changes sign
    assert gains["ahead"] == pytest.approx(0.02 * 0.02 / (intrinsic - 0.02), rel=0.01)
    # with the gate following S and M1C ideal, M1's Vsd holds and the g_m line all but vanishes
    assert abs(out["v(out_boot)"] / out["v(out_dm)"]) < 0.01 * abs(gains["gm"])
    # Table 2, r_s line: sigma/(2 r_s), times R to the input
    assert abs(gains["rs"]) == pytest.approx(0.1 * 5e3 / (2 * 1e9), rel=0.01)
