import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from coctile import ngspice
from coctile.corners import ROOT

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraints.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
POWER = ROOT / "flow" / "power.tcl"
DESIGN = "coctile_logic"
CORNERS = ("slow", "fast")
ROW = re.compile(r"^(\S+)(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((?:MET|VIOLATED)\)$")
HEADERS = (re.compile(r"^(max_delay/setup|min_delay/hold) group \S.*$"),
           re.compile(r"^Required\s+Actual$"),
           re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
           re.compile(r"^-+$"))
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$", re.M)
ROUTED = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.M)
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$", re.M)


class FlowError(Exception):
    pass


def section(text, name):
    """The lines between 'section NAME' and 'end NAME' of the timing session's output."""
    match = re.search(rf"^section {name}\n(.*?)^end {name}$", text, re.M | re.S)
    if not match:
        raise FlowError(f"no {name} section in the timing report")
    return match[1]


def worst_slack(block, name):
    """The lowest slack over the worst endpoints of every path group; every line must be a header or a row."""
    slacks = []
    for line in block.splitlines():
        line = line.strip()
        if not line or any(header.match(line) for header in HEADERS):
            continue
        row = ROW.match(line)
        if not row:
            raise FlowError(f"unparsed line in the {name} section: {line!r}")
        slacks.append(float(row[4]))
    if not slacks:
        raise FlowError(f"no endpoint in the {name} section")
    return min(slacks)


def route_violations(log):
    """The detailed router's last violation count, from a run that completed."""
    counts = VIOLATIONS.findall(log)
    if not counts or not ROUTED.search(log):
        raise FlowError("the detailed router's log has no final violation count")
    return int(counts[-1])


def total_power(block):
    """The total power in W of the power section's Total line."""
    found = TOTAL.findall(block)
    if len(found) != 1:
        raise FlowError(f"the power section holds {len(found)} Total lines, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError:
        raise FlowError(f"unparsed Total line in the power section: {found[0]}") from None
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power section's Total line does not add up: {found[0]}")
    return total


def printed(name, text):
    """A make variable of the flow as its print- target gives it."""
    match = re.search(rf"^{name}: (.*)$", text, re.M)
    if not match or not match[1].split():
        raise FlowError(f"the flow does not define {name}")
    return match[1].split()


def make(work, *targets, **options):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME does not name the flow")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    return subprocess.run(command, cwd=work, text=True, **options)


def run_flow(work):
    log = work / "flow.log"
    with log.open("w") as stream:
        result = make(work, "finish", stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"the flow stopped with exit code {result.returncode}:\n{tail}")


def time_corner(work, corner, variables):
    results = work / "results" / "asap7" / DESIGN / "base"
    environment = dict(os.environ, TIMING_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
                       TIMING_ODB=str(results / "6_final.odb"), TIMING_RCX_RULES=variables["RCX_RULES"][0],
                       TIMING_SPEF=str(work / f"timing_{corner}.spef"), TIMING_SDC=str(SDC))
    if not (results / "6_final.odb").exists():
        raise FlowError("the flow left no 6_final.odb")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(TIMING)], cwd=work, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"timing_{corner}.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"the timing session at {corner} stopped: {text.strip()[-400:]}")
    return {check: worst_slack(section(text, check), f"{corner} {check}") for check in ("setup", "hold")}


def standby_power(work, variables):
    """The routed logic's supply power in W in standby at the typical Liberty, with the reference running."""
    results = work / "results" / "asap7" / DESIGN / "base"
    spef = work / "timing_slow.spef"
    if not spef.exists():
        raise FlowError("the timing session left no parasitics for the power session")
    environment = dict(os.environ, POWER_LIBERTY=" ".join(variables["TC_NLDM_LIB_FILES"]),
                       POWER_ODB=str(results / "6_final.odb"), POWER_SPEF=str(spef),
                       POWER_SDC=str(results / "6_final.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(POWER)], cwd=work, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / "power.log").write_text(text)
    if result.returncode != 0:
        raise FlowError(f"the power session stopped: {text.strip()[-400:]}")
    return total_power(section(text, "power"))


def main():
    parser = argparse.ArgumentParser(description="The control logic through the stock OpenROAD flow on asap7, "
                                                 "then its routed slack at the slow and fast corner, 5% derate")
    parser.add_argument("--routed", action="store_true", help="time the routed design of the last run again")
    arguments = parser.parse_args()
    work = ngspice.runs("flow")
    start, clock = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    try:
        if not arguments.routed:
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir(parents=True)
            run_flow(work)
        flow_used = resource.getrusage(resource.RUSAGE_CHILDREN)
        flow_wall = time.monotonic() - clock
        names = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "TC_NLDM_LIB_FILES", "RCX_RULES")
        listing = make(work, *(f"print-{name}" for name in names), capture_output=True)
        variables = {name: printed(name, listing.stdout) for name in names}
        route_log = work / "logs" / "asap7" / DESIGN / "base" / "5_2_route.log"
        if not route_log.exists():
            raise FlowError("the flow left no detailed-route log")
        figures = {"route_violations": route_violations(route_log.read_text())}
        for corner in CORNERS:
            slacks = time_corner(work, corner, variables)
            figures[f"setup_slack_{corner}_ps"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ps"] = slacks["hold"]
        figures["standby_power_uw"] = standby_power(work, variables) * 1e6
    except FileNotFoundError as error:
        print(f"error: missing tool: {error.filename}")
        sys.exit(1)
    except FlowError as error:
        print(f"error: {error}")
        sys.exit(1)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = lambda usage: usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime
    for name in ("setup_slack_slow_ps", "hold_slack_slow_ps", "setup_slack_fast_ps", "hold_slack_fast_ps"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"standby_power_uw = {figures['standby_power_uw']:.2f}")
    if not arguments.routed:
        print(f"flow_cpu_minutes = {cpu(flow_used) / 60:.2f}")
        print(f"flow_wall_minutes = {flow_wall / 60:.2f}")
    print(f"cpu_minutes = {cpu(used) / 60:.2f}")
    print(f"wall_minutes = {(time.monotonic() - clock) / 60:.2f}")


if __name__ == "__main__":
    main()
