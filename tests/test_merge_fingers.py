import importlib.util

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

FINGERS = """* extracted
.subckt pair VDD VSS A B G
X0 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=25 l=0.35
X1 VDD G A VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=25 l=0.35
X2 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=25 l=0.35
X3 B G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=25 l=0.35
X4 A B VSS sky130_fd_pr__res_high_po_2p85 l=42.64
C0 A VSS 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_of_either_orientation_merge():
    merged = devices(merge_fingers.merge(FINGERS))
    first = next(fields for fields in merged if fields[0] == "X0")
    assert "w=75" in first and "nf=3" in first
    # X1 is written the other way round, so its as and ps sit on A, the group's drain
    assert "ad=5" in first and "as=7" in first and "pd=8" in first and "ps=10" in first


def test_areas_follow_the_nets_whichever_finger_comes_first():
    flipped_first = FINGERS.replace("X0 A G VDD VDD", "X0 VDD G A VDD").replace("X1 VDD G A VDD", "X1 A G VDD VDD")
    first = next(fields for fields in devices(merge_fingers.merge(flipped_first)) if fields[0] == "X0")
    assert first[1] == "VDD" and first[3] == "A"
    assert "ad=7" in first and "as=5" in first and "pd=10" in first and "ps=8" in first


def test_unknown_parameter_fails():
    for extra in (" m=2", " sa=0.3", " nrd=0.1", " nf=2"):
        with pytest.raises(merge_fingers.MergeError):
            merge_fingers.merge(FINGERS.replace(" w=25 l=0.35\nX1", " w=25 l=0.35" + extra + "\nX1"))


def test_other_nets_and_lines_stay():
    text = merge_fingers.merge(FINGERS)
    merged = devices(text)
    assert any(fields[0] == "X3" and "nf=1" in fields and "w=25" in fields for fields in merged)
    assert "X4 A B VSS sky130_fd_pr__res_high_po_2p85 l=42.64" in text
    assert "C0 A VSS 1.5f" in text
    assert text.index("X0 ") < text.index(".ends")


def test_other_length_is_not_merged():
    text = FINGERS.replace("X2 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=25 l=0.35",
                           "X2 A G VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=25 l=0.5")
    merged = devices(merge_fingers.merge(text))
    assert len([fields for fields in merged if "sky130_fd_pr__pfet_01v8" in fields]) == 3


def test_suffixes_are_read():
    assert merge_fingers.number("1.7321k") == pytest.approx(1732.1)
    assert merge_fingers.number("2.5u") == pytest.approx(2.5e-6)
    assert merge_fingers.number("3meg") == pytest.approx(3e6)


def test_garbled_transistor_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(FINGERS.replace(" w=25 l=0.35\nX1", " 25 l=0.35\nX1"))


def test_no_subcircuit_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* nothing\n")
