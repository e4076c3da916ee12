#!/usr/bin/env python3
"""Encoder through the stock OpenROAD flow"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

from flow_reports import FlowReportError, corner_slack, read_text, route_violations  # noqa: E402

DESIGN = "trafold_encoder"
PLATFORM = "ihp-sg13g2"
THREADS = 2


def fail(message):
    print(f"run_flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")

    # Work in the bench's own folder, or in build/flow under make
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Remove an earlier run so that every report read below comes from this one
    for kind in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    # Run every step up to the final reports
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    log_path = work / "flow.log"
    print(f"run_flow: flow in {work}, log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") and ", stage " in line:
                print(f"run_flow: stage {line.split(', stage ', 1)[1].strip()}", flush=True)
        status = process.wait()
    if status != 0:
        fail(f"the flow stopped with exit {status} (see {log_path})")

    # Read the figures
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    try:
        violations = route_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"))
        worst, slacks = corner_slack(read_text(reports / "6_corner_slack.rpt"))
    except FlowReportError as error:
        fail(str(error))

    for (corner, check), slack in sorted(slacks.items()):
        print(f"run_flow: {corner} {check} slack {slack:.4f} ns", flush=True)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")


if __name__ == "__main__":
    main()
