# ----------------------------------------------------------------------------
# flow_check.py    slack and violations of the sequencer's routed build
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW = Path("build/flow")
RESULT = FLOW / "results/sky130hd/tobra_seq/base"
REPORTS = FLOW / "reports/sky130hd/tobra_seq/base"
LOGS = FLOW / "logs/sky130hd/tobra_seq/base"

REQUIRED = [
    RESULT / "6_final.odb",
    RESULT / "6_final.spef",
    REPORTS / "5_route_drc.rpt",
    REPORTS / "6_drc.lyrdb",
    LOGS / "5_2_route.json",
]


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read_timing(work):
    log = work / "flow_sta.log"
    environment = dict(os.environ, FLOW_RESULT=str(RESULT))
    with open(log, "w") as output:
        status = subprocess.run(
            ["openroad", "-no_init", "-exit", "bench/flow_sta.tcl"],
            stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if status.returncode != 0:
        fail(f"OpenSTA stopped with status {status.returncode}, see {log}")

    slack = {}
    for corner, check, value in re.findall(
            r"^slack (slow|fast) (setup|hold) (\S+)$", text, re.MULTILINE):
        slack[(corner, check)] = float(value)
    electrical = {}
    for check, value in re.findall(
            r"^electrical (\w+) (\d+)$", text, re.MULTILINE):
        electrical[check] = int(value)

    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                fail(f"no {check} slack at the {corner} corner in {log}")
    for check in ("max_slew", "max_capacitance", "max_fanout"):
        if check not in electrical:
            fail(f"no {check} count in {log}")
    return slack, electrical


def read_layout_checks():
    # The detailed router lists one entry for each violation left
    report = (REPORTS / "5_route_drc.rpt").read_text()
    route_drc = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))

    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    try:
        route_metric = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, ValueError) as error:
        fail(f"unreadable routing metrics: {error}")
    if route_metric != route_drc:
        fail(f"the router's report lists {route_drc} violations, "
             f"its metrics {route_metric}")

    # KLayout's report database holds one item for each marker
    database = (REPORTS / "6_drc.lyrdb").read_text()
    if "<report-database>" not in database or "</report-database>" not in database:
        fail("the KLayout DRC report is not a complete report database")
    layout_drc = database.count("<item>")
    return route_drc, antenna, layout_drc


def main():
    for path in REQUIRED:
        if not path.is_file():
            fail(f"missing {path}; run make flow first")
    work = Path(os.environ.get("SIGNOFF_DIR", "."))

    slack, electrical = read_timing(work)
    route_drc, antenna, layout_drc = read_layout_checks()

    for (corner, check), value in sorted(slack.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna}")
    print(f"layout_drc = {layout_drc}")
    for check, value in electrical.items():
        print(f"{check}_violations = {value}")

    setup = min(slack[(corner, "setup")] for corner in ("slow", "fast"))
    hold = min(slack[(corner, "hold")] for corner in ("slow", "fast"))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    total = route_drc + antenna + layout_drc + sum(electrical.values())
    print(f"violations = {total}")


if __name__ == "__main__":
    main()
