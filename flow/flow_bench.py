"""Flow bench of ludra_judge: runs the stock OpenROAD flow in $SIGNOFF_DIR and reads its reports."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DESIGN = "ludra_judge"


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def section(text, title, next_title):
    """The lines of a report_metrics section, between its title and the next one."""
    match = re.search(rf"{re.escape(title)}\n-+\n(.*?)\n=+\n[^\n]*{re.escape(next_title)}", text, re.DOTALL)
    if not match:
        fail(f"no section '{title}' in 6_finish.rpt")
    return match.group(1)


def slacks(text, title, next_title):
    found = [float(value) for value in re.findall(r"(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)",
                                                  section(text, title, next_title))]
    if not found:
        fail(f"no slack in '{title}'")
    return found


def last_count(log, pattern, what):
    found = re.findall(pattern, log)
    if not found:
        fail(f"no {what} in 5_2_route.log")
    return int(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}"]
    # Under `make -j8 typical` the outer make's jobserver would reach the stock flow's make through
    # MAKEFLAGS and run its steps in parallel, which its rules do not allow for.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(folder / "flow.log", "w") as log:
        ran = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if ran.returncode != 0:
        fail(f"make exited with {ran.returncode} (flow.log)")

    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    # routing DRC: the detailed router's report, which lists one entry a violation
    drc_report = read(reports / "5_route_drc.rpt")
    drc = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    route_log = read(logs / "5_2_route.log")
    drc_log = last_count(route_log, r"Number of violations = (\d+)", "violation count")
    if drc_log != drc:
        fail(f"route log counts {drc_log} DRC violations, its report {drc}")

    # antennas: nets that check_antennas finds after the router's repair
    read(reports / "drt_antennas.log")
    antenna = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna count")

    # slacks: worst path of each group over both corners
    finish = read(reports / "6_finish.rpt")
    for corner in ("slow", "fast"):
        if f"Corner: {corner}" not in finish:
            fail(f"6_finish.rpt has no {corner} corner")
    worst_setup = re.search(r"worst slack max (-?\d+\.\d+)", finish)
    if not worst_setup:
        fail("no worst setup slack in 6_finish.rpt")
    setup = min([float(worst_setup.group(1))] +
                slacks(finish, "finish report_checks -path_delay max", "report_checks -unconstrained"))
    hold = min(slacks(finish, "finish report_checks -path_delay min", "report_checks -path_delay max"))

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
