import shutil
from pathlib import Path

import pytest

from abocfia import flow

CASES = Path(__file__).parent / "cases"

PATH = """Startpoint: {start} (input port clocked by config)
Endpoint: {end} (output port clocked by config)
Path Group: config
Path Type: max

                                15.0000   data required time
                                {arrival:.4f}   data arrival time
-------------------------------------------------------------------------------
                                 {slack:.4f}   slack ({state})

"""


def report(*entries):
    return "".join(PATH.format(start=start, end=end, arrival=-(15.0 - slack), slack=slack,
                               state="MET" if slack >= 0 else "VIOLATED")
                   for start, end, slack in entries)


def test_known_setup_slack():
    text = (CASES / "flow_setup.rpt").read_text()
    assert flow.paths(text, "max") == [("TRIM[4]", "MAG[1]", 9.4709), ("RANGE", "G40B", 8.5829)]
    assert flow.worst_slack(text, "max", inputs=["TRIM[4]", "RANGE"],
                            outputs=["MAG[1]", "G40B"]) == pytest.approx(8.5829)


def test_negative_hold_slack_keeps_its_sign():
    text = (CASES / "flow_hold_violated.rpt").read_text()
    assert flow.worst_slack(text, "min", inputs=["TRIM[0]"],
                            outputs=["MAGB[0]"]) == pytest.approx(-0.1587)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_slacks_in_either_order(order):
    entries = [("TRIM[2]", "MAG[2]", 2.5), ("TRIM[1]", "MAGB[1]", -0.75)][::order]
    value = flow.worst_slack(report(*entries), "max", inputs=["TRIM[1]", "TRIM[2]"],
                             outputs=["MAG[2]", "MAGB[1]"])
    assert value == pytest.approx(-0.75)


def test_every_port_of_ctrl_must_be_timed():
    entries = [(start, end, 3.0) for start in flow.INPUTS for end in flow.OUTPUTS]
    assert flow.worst_slack(report(*entries), "max") == pytest.approx(3.0)
    with pytest.raises(flow.FlowError, match="MAGB\\[3\\]"):
        flow.worst_slack(report(*[e for e in entries if e[1] != "MAGB[3]"]), "max")
    with pytest.raises(flow.FlowError, match="TRIM\\[0\\]"):
        flow.worst_slack(report(*[e for e in entries if e[0] != "TRIM[0]"]), "max")


def test_report_with_no_path_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.worst_slack((CASES / "flow_no_path.rpt").read_text(), "max")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "min")


def test_unconstrained_path_fails():
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.paths((CASES / "flow_unconstrained.rpt").read_text(), "max")


def test_garbled_slack_fails():
    text = report(("TRIM[2]", "MAG[2]", 2.5)).replace("2.5000   slack", "n/a   slack")
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.paths(text, "max")


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow.FlowError, match="type min"):
        flow.paths((CASES / "flow_hold_violated.rpt").read_text(), "max")


def test_route_violations_known_answer():
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations((CASES / "flow_route_drc.rpt").read_text(), log) == 2
    assert flow.route_violations("", log.replace("= 2.", "= 0.")) == 0


def test_route_violations_that_disagree_fail():
    log = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.route_violations("", log)
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def run_folder(tmp_path):
    shutil.copy(CASES / "flow_setup.rpt", tmp_path / "setup.rpt")
    entries = [(start, end, 0.42) for start in flow.INPUTS for end in flow.OUTPUTS]
    (tmp_path / "hold.rpt").write_text(report(*entries).replace("Path Type: max", "Path Type: min"))
    (tmp_path / flow.FLOW_REPORTS).mkdir(parents=True)
    (tmp_path / flow.FLOW_LOGS).mkdir(parents=True)
    shutil.copy(CASES / "flow_route_drc.rpt", tmp_path / flow.FLOW_REPORTS / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", tmp_path / flow.FLOW_LOGS / "5_2_route.log")
    return tmp_path


def test_main_prints_the_figures(tmp_path, capsys):
    folder = run_folder(tmp_path)
    entries = [(start, end, 7.25) for start in flow.INPUTS for end in flow.OUTPUTS]
    (folder / "setup.rpt").write_text(report(*entries))
    assert flow.main(["flow", str(folder)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 7.2500", "hold_slack_ns = 0.4200", "route_violations = 2"]


@pytest.mark.parametrize("missing", ["setup.rpt", "hold.rpt", "drc", "log"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, missing):
    folder = run_folder(tmp_path)
    entries = [(start, end, 7.25) for start in flow.INPUTS for end in flow.OUTPUTS]
    (folder / "setup.rpt").write_text(report(*entries))
    path = {"drc": flow.FLOW_REPORTS / "5_route_drc.rpt",
            "log": flow.FLOW_LOGS / "5_2_route.log"}.get(missing, missing)
    (folder / path).unlink()
    assert flow.main(["flow", str(folder)]) != 0
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_partial_setup_report(tmp_path, capsys):
    # the typed-in excerpt times only two of the ports
    assert flow.main(["flow", str(run_folder(tmp_path))]) != 0
    assert capsys.readouterr().out == ""
