import math
import os

import numpy as np
import pytest

from abocfia import budget, netlist


def test_poly_unit_matches_the_kit_formulas():
    total, body, sigma = budget.poly_unit(2.85, 42.64)
    # body 325 ohm/sq over 42.887/2.849 squares, head 345.83 ohm over 3.005 um
    assert body == pytest.approx(325 * 42.887 / 2.849, rel=1e-6)
    assert total - body == pytest.approx(345.8312 / 3.0048, rel=1e-4)
    body_sigma = body * 2.06e-2 / math.sqrt(2.85 * 42.64)
    head_sigma = (total - body) * 6.3e-2 / math.sqrt(2.85)
    assert sigma == pytest.approx(math.hypot(body_sigma, head_sigma) / total, rel=1e-9)
    assert 0.0019 < sigma < 0.0021


def test_narrow_unit_is_less_matched():
    assert budget.poly_unit(0.35, 41.28)[2] > 2.5 * budget.poly_unit(2.85, 42.64)[2]


def test_array_weights_series_and_parallel():
    series = [("a", "b"), ("b", "c"), ("c", "d"), ("d", "e")]
    assert budget.array_weights(series, [("a", "e")]) == pytest.approx([0.25] * 4)
    # four strings of four between sp and sn: each unit holds 1/16, sigma falls by 4
    strings = []
    for string in range(4):
        nodes = ["sp"] + [f"r{string}{tap}" for tap in "abc"] + ["sn"]
        strings += list(zip(nodes[:-1], nodes[1:]))
    weights = budget.array_weights(strings, [("sp", "sn")])
    assert weights == pytest.approx([1 / 16] * 16)
    assert math.sqrt(np.sum(weights ** 2)) == pytest.approx(0.25)
    # one unit in series with three in parallel
    weights = budget.array_weights([("s", "t"), ("t", "v"), ("t", "v"), ("t", "v")], [("s", "v")])
    assert weights == pytest.approx([0.75, 1 / 12, 1 / 12, 1 / 12])


def test_array_weights_two_segments():
    units = [("ep", "r1"), ("r1", "tp"), ("tn", "r2"), ("r2", "r3"), ("r3", "en")]
    weights = budget.array_weights(units, [("ep", "tp"), ("tn", "en")])
    assert weights == pytest.approx([0.2] * 5)


def test_array_weights_open_or_idle_unit_fails():
    with pytest.raises(budget.BudgetError):
        budget.array_weights([("a", "b"), ("c", "d")], [("a", "d")])
    with pytest.raises(budget.BudgetError):
        budget.array_weights([("a", "b"), ("b", "c"), ("b", "x")], [("a", "c")])


def row(vos20, vos40, gain20, gain40, moves):
    values = {"vos20_uv": vos20, "vos40_uv": vos40, "gain20_pct": gain20, "gain40_pct": gain40}
    values.update({budget.window_name(window): move for window, move in zip(budget.WINDOWS, moves)})
    return values


def test_cmrr_db():
    assert budget.cmrr_db(3e-6, 0.3) == pytest.approx(100.0)
    assert budget.cmrr_db(-10e-6, 0.1) == pytest.approx(80.0)
    assert budget.cmrr_db(0.0, 0.1) == math.inf
    with pytest.raises(budget.BudgetError):
        budget.cmrr_db(math.nan, 0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_totals_take_the_least_window(order):
    # the span moves by 3 uV over 0.3 V (100 dB); the bottom window alone by 2.5 uV over 0.1 V (92 dB)
    rows = [row(300, -30, 0.1, 0, (3, 1.5, 1, 0.5)), row(-400, 40, 0, 0.2, (-4, -2, -1, -1))]
    rows = [rows[k] for k in order]
    summed, window, terms = budget.totals(rows)
    assert summed["vos20_uv"] == pytest.approx(500)
    assert summed["vos40_uv"] == pytest.approx(50)
    assert summed["gain40_pct"] == pytest.approx(0.2)
    assert window == (0.2, 0.3)
    assert summed["cmrr_db"] == pytest.approx(20 * math.log10(0.1 / 2.5e-6))
    assert sorted(terms) == pytest.approx([20 * math.log10(0.1 / 2e-6), 20 * math.log10(0.1 / 1.5e-6)])


def test_scale_by_sigma():
    entry = {"sigma": 0.5e-3, "step": 2e-3}
    shift = {"vos0": 1e-3, "vos1": -2e-3, "gain0": 0.04, "gain1": -0.08}
    shift.update({budget.window_name(window): 4e-6 for window in budget.WINDOWS})
    scaled = budget.scale(entry, shift)
    assert scaled["vos20_uv"] == pytest.approx(250)
    assert scaled["vos40_uv"] == pytest.approx(-500)
    assert scaled["gain40_pct"] == pytest.approx(-0.02)
    assert scaled["cm_0.2_0.5"] == pytest.approx(1.0)


CELL = """* test cell
.subckt gm_in VDD VSS INP INN IOP ION IB
X0 cp INP sp sp sky130_fd_pr__pfet_01v8 w=1000 l=0.35 nf=40
X9 sn INN cn sn sky130_fd_pr__pfet_01v8 w=1000 l=0.35
+ nf=40
X3 cp INP sp VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=1
.ends gm_in
"""


def test_find_mos_by_nets_in_either_order():
    lines = netlist.joined_lines(CELL)
    cells = netlist.cells(lines)
    pair = (netlist.PFET, "inn", {"cn", "sn"}, "sn")
    number = netlist.find_mos(lines, cells["gm_in"], *pair)
    assert lines[number].split()[0] == "X9"
    assert lines[number].endswith("nf=40")


def test_find_mos_fails_unless_exactly_one():
    lines = netlist.joined_lines(CELL)
    cells = netlist.cells(lines)
    with pytest.raises(netlist.NetlistError):
        netlist.find_mos(lines, cells["gm_in"], netlist.PFET, "inp", {"cp", "sp"}, "vss")
    doubled = CELL.replace("X3 cp INP sp VDD", "X3 cp INP sp sp")
    lines = netlist.joined_lines(doubled)
    cells = netlist.cells(lines)
    with pytest.raises(netlist.NetlistError):
        netlist.find_mos(lines, cells["gm_in"], netlist.PFET, "inp", {"cp", "sp"}, "sp")


def test_plan_without_the_cells_fails():
    with pytest.raises(budget.BudgetError):
        budget.plan(CELL)


def test_plan_moves_one_gate_each_side():
    lines = netlist.joined_lines(CELL)
    cells = netlist.cells(lines)
    number = netlist.find_mos(lines, cells["gm_in"], netlist.PFET, "inp", {"cp", "sp"}, "sp")
    assert lines[number].split()[2] == "INP"


def test_plan_finds_every_pair_of_the_schematics():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    text = ""
    for cell in ("gm_in", "gm_fb", "summer"):
        with open(os.path.join(root, "ip", f"{cell}.spice")) as handle:
            text += handle.read() + "\n"
    moved, entries = budget.plan(text)
    assert [entry["source"] for entry in entries] == [f"{block}.{name}" for name, block, *_ in budget.SOURCES]
    # M1C's gate is the input, beside M1's, and each takes a source of its own
    gates = [line.split()[2] for line in moved.splitlines() if line.split()[:1] in (["XM1P"], ["XM1CP"])]
    assert gates[:2] == ["INP_mm0p", "INP_mm1p"]
    assert [gate.split("_")[0] for gate in gates[2:]] == ["SENSE", "SENSE"]


class FakeSpice:
    """Answers the budget's commands from a formula in vcm, g40 and the knob."""

    def __init__(self, fail=False):
        self.state = {}
        self.fail = fail

    def command(self, text):
        words = text.split()
        if words[0] == "alterparam":
            key, value = words[1].split("=")
            self.state[key] = float(value)
            return []
        if words[0] == "op":
            return ["singular matrix"] if self.fail else ["No. of Data Rows : 1"]
        knob = self.state.get("mm_3", 0.0)
        if text == "print v(vos)":
            offset = 1e-4 + 0.5 * knob + 20e-6 * knob * 1e3 * (self.state["vcm"] - 0.35)
            return [f"v(vos) = {offset:.12e}"]
        if text == "print budget_gain":
            gain = 10 ** (1 + self.state["g40"]) * (1.002 + knob)
            return [f"budget_gain = {gain:.12e}"]
        return []


def test_figures_at_reads_offsets_gains_and_windows():
    figures = budget.figures_at(FakeSpice(), "mm_3", 1e-3)
    assert figures["vos0"] == pytest.approx(1e-4 + 0.5e-3)
    assert figures["gain1"] == pytest.approx(0.3)
    # 20 uV a volt of common mode per mV of knob: 2 uV over a 0.1 V window
    assert figures["cm_0.2_0.3"] == pytest.approx(2e-6)
    assert figures["cm_0.2_0.5"] == pytest.approx(6e-6)


def test_failed_operating_point_fails():
    with pytest.raises(budget.BudgetError):
        budget.figures_at(FakeSpice(fail=True), "mm_3", 1e-3)
