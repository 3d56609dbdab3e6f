import pytest

from abocfia import balance

CASE = "tests/cases/balance_block.spice"
FEMTO = 1e-15


def rows(text):
    found, unpaired = balance.balance(*balance.read(text))
    return {row["p"]: row for row in found}, unpaired


def case():
    with open(CASE) as handle:
        return handle.read()


def test_totals_are_summed_once_and_kept_apart():
    found, _ = rows(case())
    assert found["sp"]["n"] == "sn"
    assert found["sp"]["p_total"] == pytest.approx(13.5 * FEMTO)
    assert found["sp"]["n_total"] == pytest.approx(15.5 * FEMTO)
    assert found["cp"]["p_total"] == pytest.approx(24.5 * FEMTO)
    assert found["cp"]["n_total"] == pytest.approx(10.5 * FEMTO)


def test_coupling_goes_to_the_mirrored_net_and_the_largest_difference_wins():
    found, _ = rows(case())
    # sp to vnc is 2 fF above sn to vnc, sp to cn 4 fF below sn to cp
    row = found["sp"]
    assert (row["other"], row["other_n"]) == ("cn", "cp")
    assert row["p_coupling"] == pytest.approx(0.5 * FEMTO)
    assert row["n_coupling"] == pytest.approx(4.5 * FEMTO)
    # cp to VSS is 10 fF above cn to VSS, cp to sn 4 fF above cn to sp
    row = found["cp"]
    assert row["other"] == row["other_n"] == "VSS"
    assert row["p_coupling"] == pytest.approx(20 * FEMTO)
    assert row["n_coupling"] == pytest.approx(10 * FEMTO)


def test_pairs_and_nets_of_neither_half():
    found, unpaired = rows(case())
    assert sorted(found) == ["INP", "IOP", "cp", "sp"]
    assert unpaired == ["VDD", "VSS", "vn", "vnc"]
    assert found["IOP"]["other"] == "VDD"


def test_a_pair_with_one_side_missing_fails():
    text = case().replace("Cw3 sn vnc 1f\n", "").replace("X1 cn INN sn sn", "X1 cn INN sp sp")
    text = "\n".join(line for line in text.splitlines() if " sn " not in f" {line} ")
    with pytest.raises(balance.BalanceError, match="sp has no sn"):
        rows(text)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Cw4 sp cn 0.5f", "Cw4 sp cn"),
    lambda text: text.replace("Cw4 sp cn 0.5f", "Cw4 sp cn half"),
    lambda text: text.replace(".ends blk\n", ""),
    lambda text: text.replace(".subckt blk", "*"),
    lambda text: "",
])
def test_a_garbled_netlist_fails(damage):
    with pytest.raises(balance.BalanceError):
        rows(damage(case()))


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(balance, "FOLDER", str(tmp_path))
    assert balance.main(["gm_fb"]) == 1
    assert "gm_fb.spice" in capsys.readouterr().err


def test_the_table_prints_femtofarads(tmp_path, monkeypatch, capsys):
    (tmp_path / "blk.spice").write_text(case())
    monkeypatch.setattr(balance, "FOLDER", str(tmp_path))
    assert balance.main(["blk"]) == 0
    out = capsys.readouterr().out
    assert "| sp | sn | 13.50 | 15.50 | -13.8 | cn / cp | 0.50 | 4.50 |" in out
    assert "Not paired: VDD, vn, vnc, VSS." in out
