#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
LOGS = WORK / "logs/sky130hd/ninob_cal/base"
REPORTS = WORK / "reports/sky130hd/ninob_cal/base"
POWER = WORK / "power"
SUPPLY_V = 1.8


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def run_flow():
    log = WORK / "report_make.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as out:
        status = subprocess.call(["make", "--no-print-directory", "-f", "flow/flow.mk", "flow"],
                                 stdout=out, stderr=subprocess.STDOUT, env=env)
    if status:
        tail = log.read_text().splitlines()[-30:]
        raise ReportError("make flow failed ({}), last lines of {}:\n{}".format(status, log, "\n".join(tail)))


def check_final_corners():
    # the final report must have timed both corners with the derated SDC
    log = read(LOGS / "6_report.log")
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", log, re.M):
            raise ReportError(f"6_report.log read no Liberty for the {corner} corner")
    sdc = re.search(r"^read_sdc (\S+)", log, re.M)
    if not sdc:
        raise ReportError("6_report.log read no SDC")
    text = read(Path(sdc.group(1)))
    for side, factor in (("early", 0.95), ("late", 1.05)):
        found = re.search(rf"^set_timing_derate -{side} (\S+)\s*$", text, re.M)
        if not found or abs(float(found.group(1)) - factor) > 1e-6:
            raise ReportError(f"{sdc.group(1)} has no {side} derate of {factor}")


def slacks():
    # worst over both corners, from the final report's metrics (6_report.json)
    metrics = json.loads(read(LOGS / "6_report.json"))
    found = {}
    for name, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        if not isinstance(metrics.get(key), (int, float)):
            raise ReportError(f"6_report.json has no number for {key}")
        found[name] = float(metrics[key])
    return found


def route_violations():
    # the detailed router's last count (5_2_route.log), which its report 5_route_drc.rpt must repeat
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(LOGS / "5_2_route.log"))
    if not counts:
        raise ReportError("5_2_route.log holds no violation count")
    listed = len(re.findall(r"^\s*violation type:", read(REPORTS / "5_route_drc.rpt"), re.M))
    if listed != int(counts[-1]):
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the router's log {counts[-1]}")
    return listed


def final_drc_violations():
    # KLayout's run of the platform deck on 6_final.gds (make drc, 6_drc_count.rpt)
    read(REPORTS / "6_drc.lyrdb")
    text = read(REPORTS / "6_drc_count.rpt").strip()
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"6_drc_count.rpt holds {text!r}, not a count")
    return int(text)


def total_power_uw(window):
    # report_power at tt_025C_1v80 with this window's VCD (power/cal.rpt, power/done.rpt)
    log = read(POWER / "power.log")
    unannotated = re.findall(r"^unannotated\s+(\d+)", log, re.M)
    if len(unannotated) != 2 or any(int(count) for count in unannotated):
        raise ReportError("power.log shows pins without simulated activity")
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", read(POWER / f"{window}.rpt"), re.M)
    if not total:
        raise ReportError(f"power/{window}.rpt has no total")
    return float(total.group(1)) * 1e6


def main():
    try:
        run_flow()
        check_final_corners()
        slack = slacks()
        drc = route_violations() + final_drc_violations()
        power = {window: total_power_uw(window) for window in ("cal", "done")}
    except (ReportError, ValueError, OSError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slack['setup']:.4f}")
    print(f"hold_slack_ns = {slack['hold']:.4f}")
    print(f"drc_violations = {drc}")
    for window in ("cal", "done"):
        print(f"controller_power_{window}_uw = {power[window]:.4f}")
        print(f"controller_current_{window}_ua = {power[window] / SUPPLY_V:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
