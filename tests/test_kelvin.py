import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("kelvin", "layout/kelvin.py")
kelvin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kelvin)

# force lead 10 ohm to a joint, 2 ohm from the joint into the unit, sense lead 7 ohm to the joint
TAP = """* resistance extraction
.subckt tap sp ssp G40 r45 VSS
X0 tp__1 G40 sp sp sky130_fd_pr__pfet_01v8 w=10 l=0.15
X1 ssp G40 tp__2 ssp sky130_fd_pr__pfet_01v8 w=10 l=0.15
X2 tp__3 r45 VSS sky130_fd_pr__res_high_po_2p85 l=42.64
R0 tp__1 tp__4 10
R1 tp__4 tp__3 2
R2 tp__2 tp__4 7
R3 sp__1 sp 4
.ends
"""


def test_shared_resistance_is_the_joint_to_the_unit():
    shared, lead = kelvin.solve(*kelvin.terminal(kelvin.lines(TAP), "tp", "r45"))
    assert shared == pytest.approx(2.0)
    assert lead == pytest.approx(12.0)


def test_a_capacitance_only_extraction_is_refused():
    text = "\n".join(line for line in TAP.splitlines() if not line.startswith("R"))
    with pytest.raises(kelvin.KelvinError):
        kelvin.terminal(kelvin.lines(text), "tp", "r45")
