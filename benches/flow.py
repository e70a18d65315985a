#!/usr/bin/env python3
"""Controller through the kit's OpenROAD flow"""

import json
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "frecon_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "frecon_ctrl" / "base"
RESULTS = WORK / "results" / "ihp-sg13g2" / "frecon_ctrl" / "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
FLOW_MINUTES = 60

# The corner report rounds to four digits and the final metrics do not
AGREEMENT_NS = 0.002
ROUTE_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+(setup|hold)_slack_ns\s+(\S+)$")


class FlowError(RuntimeError):
    """A flow run or report that can't be read."""


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def metrics(text, name):
    """Load the metrics of one flow step."""
    try:
        found = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise FlowError(f"{name} holds no metrics")
    return found


def count_metric(found, key, name):
    value = found.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{name} has no count {key}")
    return value


def route_violations(report_text, metrics_text):
    """Violations left by the detailed router.

    The router's report lists each violation, and its metrics give the count, so the two
    must agree."""
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if report_text.strip() and not listed:
        raise FlowError("the routing report lists no violation in a form that can be read")
    counted = count_metric(metrics(metrics_text, "route metrics"), ROUTE_ERRORS, "route metrics")
    if listed != counted:
        raise FlowError(f"the routing report lists {listed} violations and its metrics count {counted}")
    return counted


def antenna_violations(metrics_text):
    """Nets that break the antenna rule after detailed routing."""
    return count_metric(metrics(metrics_text, "route metrics"), ANTENNA_NETS, "route metrics")


def rule_violations(text):
    """Items of a KLayout rule report, as rule violations and global density items."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the rule report is not a report database: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise FlowError("the rule report has no categories or items")

    # Sort the rules into density and the rest
    density = {}
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip().strip("'")
        about = (category.findtext("description") or "").lower()
        density[name] = "density" in about or "coverage" in about
    if not density:
        raise FlowError("the rule report names no rules")

    # Count the items of each kind
    counts = {"rules": 0, "density": 0}
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in density:
            raise FlowError(f"the rule report has an item of an unknown rule '{name}'")
        counts["density" if density[name] else "rules"] += 1
    return counts


def corner_slacks(text):
    """Worst setup and hold slack at each corner, in ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        found = SLACK_LINE.match(line.strip())
        if not found:
            raise FlowError(f"unreadable line in the corner report: {line.strip()}")
        corner, check, value = found.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack in the corner report: {line.strip()}") from None
        if slack != slack or abs(slack) >= 1e20:
            raise FlowError(f"no constrained path for {check} at {corner}")
        slacks[(corner, check)] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"the corner report lacks {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """The worse slack of the slow and fast corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def check_derates(sdc_text):
    """Fail unless the final constraints derate early and late delays by 5%."""
    for side, factor in DERATES.items():
        found = re.findall(rf"^\s*set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", sdc_text, re.M)
        if not found or any(abs(float(value) - factor) > 1e-6 for value in found):
            raise FlowError(f"the final constraints do not derate {side} delays by {factor}")


def check_agreement(slacks, finish_text):
    """Fail unless the flow's own worst setup slack is the worse of the corners."""
    own = metrics(finish_text, "final metrics").get("finish__timing__setup__ws")
    if not isinstance(own, (int, float)) or isinstance(own, bool):
        raise FlowError("the final metrics have no worst setup slack")
    if abs(own - worst(slacks, "setup")) > AGREEMENT_NS:
        raise FlowError(f"the final report's worst setup slack {own:.4f} ns is not that of the corners")


def run_flow():
    """Run the flow script from an empty work folder, and return its CPU minutes."""
    print("flow: running flow/run.sh", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, timeout=FLOW_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow had not finished after {FLOW_MINUTES} minutes") from None
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}), log in {WORK / 'flow.log'}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60


def main():
    cpu_minutes = run_flow()

    # Read the final reports
    route = route_violations(read(REPORTS / "5_route_drc.rpt"), read(LOGS / "5_2_route.json"))
    antenna = antenna_violations(read(LOGS / "5_2_route.json"))
    rules = rule_violations(read(REPORTS / "6_drc.lyrdb"))
    slacks = corner_slacks(read(REPORTS / "6_corners.rpt"))
    check_derates(read(RESULTS / "6_final.sdc"))
    check_agreement(slacks, read(LOGS / "6_report.json"))
    final = metrics(read(LOGS / "6_report.json"), "final metrics")

    # Print the figures
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"rule_violations = {rules['rules']}")
    print(f"density_items = {rules['density']}")
    print(f"violations = {route + antenna + rules['rules']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"cells = {final.get('finish__design__instance__count__stdcell', 'nan')}")
    print(f"cell_area_um2 = {final.get('finish__design__instance__area__stdcell', 'nan')}")
    print(f"die_area_um2 = {final.get('finish__design__die__area', 'nan')}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
