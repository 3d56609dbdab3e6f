from pathlib import Path

import pytest

from abocfia import wires

CASES = Path(__file__).parent / "cases"


def figures(case):
    return wires.block_figures("gm_in", (CASES / case).read_text())


def test_known_network():
    # sp: 1 A over 1 ohm and two 2 ohm arms in parallel, M1 reads 2 V and 1 V; sn: 3 V and 1 V
    result = figures("wires_star.spice")
    assert result["rin_p"] == pytest.approx(1.5, rel=1e-9)
    assert result["rin_n"] == pytest.approx(2.0, rel=1e-9)
    assert result["rin"] == pytest.approx(2.0, rel=1e-9)


def test_terminals_by_role():
    resistors, devices = wires.read_netlist((CASES / "wires_star.spice").read_text())
    side = wires.BLOCKS["gm_in"][0]
    assert sorted(wires.mos_terminals(devices, "sp", side.force)) == ["sp.t3", "sp.t4"]
    assert sorted(wires.mos_terminals(devices, "sp", side.sense)) == ["sp.t5", "sp.t6"]
    assert sorted(wires.resistor_terminals(devices, "sp")) == ["sp.t1", "sp.t2"]

    # read at M1's body or with force and sink exchanged, the figure moves
    assert wires.transfer(resistors, ["sp.t3", "sp.t4"], ["sp.t9"], ["sp.t1", "sp.t2"]) \
        == pytest.approx(2.0)
    assert wires.transfer(resistors, ["sp.t1", "sp.t2"], ["sp.t5", "sp.t6"], ["sp.t3", "sp.t4"]) \
        == pytest.approx(5.5)


def test_missing_output_device_fails():
    with pytest.raises(wires.WiresError, match="no nfet with gate gp"):
        figures("wires_no_output.spice")


def test_garbled_value_fails():
    with pytest.raises(wires.WiresError, match="cannot read the value"):
        figures("wires_garbled.spice")


def test_open_network_fails():
    with pytest.raises(wires.WiresError, match="no wire path"):
        figures("wires_open.spice")


def test_unknown_cell_fails(capsys):
    assert wires.main(["gm_out"]) == 2
    assert "no side defined" in capsys.readouterr().err
