# ============================================================================
# bench.py: the flow bench, slack, routing, netlist test and match
# ============================================================================
"""Runs sar_ctrl through the stock flow in $SIGNOFF_DIR and prints its figures.

Slack comes from the flow's finish stage, which times the detailed-routed layout with its
extracted wiring at the slow and fast corners together: logs .../6_report.json
(finish__timing__setup__ws, finish__timing__hold__ws), checked against reports
.../6_finish.rpt. Routing violations come from the detailed router: logs .../5_2_route.json
(detailedroute__route__drc_errors), checked against reports .../5_route_drc.rpt.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time

STAGE = "sky130hd/sar_ctrl/base"
COMMITTED = "levels/sar_ctrl_gates.spice"


class BenchError(Exception):
    pass


def run(command, log, cwd=None):
    """Runs a command with its output in log; its exit code."""
    with open(log, "w") as f:
        return subprocess.call(command, stdout=f, stderr=subprocess.STDOUT, cwd=cwd)


def tail(path, lines=30):
    with open(path, errors="replace") as f:
        return "".join(f.readlines()[-lines:])


def need(path):
    if not os.path.isfile(path):
        raise BenchError("%s is missing" % path)
    return path


def number(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or value != value or abs(value) > 1e6:
        raise BenchError("%s: %s is %r, not a number" % (path, key, value))
    return float(value)


# ---- slack after detailed routing ----
def read_slack(work):
    report_json = need(os.path.join(work, "logs", STAGE, "6_report.json"))
    report_text = need(os.path.join(work, "reports", STAGE, "6_finish.rpt"))
    with open(report_json) as f:
        metrics = json.load(f)
    setup = number(metrics, "finish__timing__setup__ws", report_json)
    hold = number(metrics, "finish__timing__hold__ws", report_json)

    with open(report_text) as f:
        match = re.search(r"^worst slack max (\S+)", f.read(), flags=re.M)
    if match is None:
        raise BenchError("%s: no 'worst slack max' line" % report_text)
    if abs(float(match.group(1)) - setup) > 0.006:
        raise BenchError("%s says worst setup slack %s, %s says %.4f"
                         % (report_text, match.group(1), report_json, setup))
    return setup, hold


# ---- routing violations ----
def read_violations(work):
    route_json = need(os.path.join(work, "logs", STAGE, "5_2_route.json"))
    drc_report = need(os.path.join(work, "reports", STAGE, "5_route_drc.rpt"))
    with open(route_json) as f:
        metrics = json.load(f)
    count = number(metrics, "detailedroute__route__drc_errors", route_json)
    with open(drc_report) as f:
        listed = sum(1 for line in f if line.startswith("violation type"))
    if listed != int(count):
        raise BenchError("%s lists %d violations, %s counts %d"
                         % (drc_report, listed, route_json, count))
    return int(count)


# ---- testbench on the routed netlist ----
def netlist_failures(work, out):
    log = os.path.join(out, "netlist_test.log")
    code = run(["make", "-s", "-f", "mk/rtl.mk", "-f", "mk/flow.mk", "flow-test",
                "FLOW_WORK=" + work], log)
    with open(log, errors="replace") as f:
        text = f.read()
    match = re.search(r"^failures = (\d+)\s*$", text, flags=re.M)
    if match is None:
        raise BenchError("the netlist testbench printed no failures (exit %d):\n%s"
                         % (code, tail(log)))
    failures = int(match.group(1))
    if (failures == 0) != (code == 0):
        raise BenchError("the netlist testbench says %d failures and exits %d" % (failures, code))
    return failures


# ---- generated SPICE against the committed one ----
def netlist_matches(work, out):
    results = os.path.join(work, "results", STAGE)
    fresh = os.path.join(out, "sar_ctrl_gates.spice")
    log = os.path.join(out, "spice.log")
    code = run([sys.executable, "flow/spice.py", os.path.join(results, "6_final.v"),
                os.path.join(results, "6_final.spef"), "-o", fresh], log)
    if code != 0:
        raise BenchError("flow/spice.py failed:\n%s" % tail(log))
    with open(need(fresh)) as f:
        new = f.read().splitlines()
    with open(need(COMMITTED)) as f:
        old = f.read().splitlines()
    if new == old:
        return 1
    differ = [i for i in range(max(len(new), len(old)))
              if i >= len(new) or i >= len(old) or new[i] != old[i]]
    print("flow: the fresh netlist differs from %s in %d lines, first at line %d"
          % (COMMITTED, len(differ), differ[0] + 1))
    return 0


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR", "build/flow/bench"))
    work = os.path.join(out, "work")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(out, exist_ok=True)

    start = time.time()
    log = os.path.join(out, "flow.log")
    if run(["bash", "flow/run.sh", work], log) != 0:
        print("flow: ERROR: flow/run.sh failed:\n%s" % tail(log))
        return 1
    print("flow: the flow took %.1f min" % ((time.time() - start) / 60.0))

    try:
        setup, hold = read_slack(work)
        violations = read_violations(work)
        failures = netlist_failures(work, out)
        matches = netlist_matches(work, out)
    except BenchError as error:
        print("flow: ERROR: %s" % error)
        return 1

    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("route_violations = %d" % violations)
    print("netlist_failures = %d" % failures)
    print("netlist_matches = %d" % matches)
    print("flow: the bench took %.1f min" % ((time.time() - start) / 60.0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
