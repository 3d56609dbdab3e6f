"""Slack and routing figures of ctrl from its OpenROAD flow run (flow/ctrl/run.sh)."""

import re
import sys
from pathlib import Path

INPUTS = ["RANGE"] + [f"TRIM[{bit}]" for bit in range(5)]
OUTPUTS = (["G40", "G40B", "SGN", "SGNB"] + [f"MAG[{bit}]" for bit in range(4)]
           + [f"MAGB[{bit}]" for bit in range(4)])

FLOW_RESULTS = Path("results/sky130hd/ctrl/base")
FLOW_REPORTS = Path("reports/sky130hd/ctrl/base")
FLOW_LOGS = Path("logs/sky130hd/ctrl/base")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def paths(text, path_type):
    """(startpoint, endpoint, slack) of every path in an OpenSTA report_checks report."""
    if "Startpoint:" not in text:
        raise FlowError("the timing report holds no path")
    found = []
    for block in text.split("Startpoint:")[1:]:
        start = re.match(r"\s*(\S+)", block)
        end = re.search(r"^Endpoint:\s*(\S+)", block, re.M)
        kind = re.search(r"^Path Type:\s*(\S+)", block, re.M)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", block, re.M)
        if not (start and end and kind):
            raise FlowError("a path in the timing report has no startpoint, endpoint or type")
        name = f"{start.group(1)} to {end.group(1)}"
        if kind.group(1) != path_type:
            raise FlowError(f"path {name} is of type {kind.group(1)}, not {path_type}")
        if not slack:
            raise FlowError(f"path {name} has no slack: it is unconstrained")
        found.append((start.group(1), end.group(1), float(slack.group(1))))
    return found


def worst_slack(text, path_type, inputs=INPUTS, outputs=OUTPUTS):
    """Least slack of the report, after checking that every input and output was timed."""
    found = paths(text, path_type)
    starts = {start for start, _, _ in found}
    ends = {end for _, end, _ in found}
    untimed = [port for port in inputs if port not in starts]
    untimed += [port for port in outputs if port not in ends]
    if untimed:
        raise FlowError(f"no {path_type} path from or to {', '.join(untimed)}")
    return min(slack for _, _, slack in found)


def route_violations(report_text, log_text):
    """Violations left by the detailed router, from its DRC report checked against its log."""
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    final = int(counts[-1])
    if final != listed:
        raise FlowError(f"the router's log ends with {final} violations, its DRC report lists {listed}")
    return final


def figures(folder):
    folder = Path(folder)
    return {
        "setup_slack_ns": worst_slack(read(folder / "setup.rpt"), "max"),
        "hold_slack_ns": worst_slack(read(folder / "hold.rpt"), "min"),
        "route_violations": route_violations(read(folder / FLOW_REPORTS / "5_route_drc.rpt"),
                                             read(folder / FLOW_LOGS / "5_2_route.log")),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m abocfia.flow RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
