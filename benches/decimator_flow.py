"""sinc2 decimator through the OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time

from cpu_time import own_seconds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
CONSTRAINTS = os.path.join(FLOW, "constraint.sdc")
TIMING_SCRIPT = os.path.join(FLOW, "timing.tcl")

DESIGN = os.path.join("sky130hd", "sinc2", "base")
STAGE_FOLDERS = ["logs", "objects", "reports", "results"]
CORNERS = ["slow", "fast"]


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def corner_libraries(config_text, pdk_root):
    """Liberty file of each corner, from the flow configuration."""
    libraries = {}
    for corner in CORNERS:
        found = re.findall(rf"^export {corner.upper()}_LIB_FILES\s*=\s*(\S+)\s*$", config_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the configuration sets {corner.upper()}_LIB_FILES {len(found)} times, expected once")
        libraries[corner] = found[0].replace("$(PDK_ROOT)", pdk_root)
    return libraries


def count_drc(text):
    """Violations in a detailed-routing DRC report, which is empty when clean."""
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0:
        raise FlowError("the routing DRC report holds no violation entry that can be read")
    return count


def count_antenna(log_text, report_text):
    """Net and pin antenna violations of the last check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log_text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log_text)
    if not nets or not pins:
        raise FlowError("the routing log holds no antenna check")
    count = int(nets[-1]) + int(pins[-1])
    if count == 0 and report_text.strip():
        raise FlowError("the antenna report lists entries while the log counts none")
    return count


def parse_slack(text):
    """Worst setup and hold slack in ns from one timing run."""
    if "timing report complete" not in text:
        raise FlowError("the timing run did not finish")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"worst {kind} slack printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack {found[0]} is not a number")
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {found[0]}, so no path was timed")
        slacks.append(value)
    return tuple(slacks)


def check_constraints(text):
    """Fail on anything that check_setup lists, such as an unconstrained endpoint."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if found is None:
        raise FlowError("the timing run printed no constraint check")
    if found.group(1).strip():
        raise FlowError(f"check_setup lists: {found.group(1).strip().splitlines()[0]}")


def worst(slacks):
    """Smallest slack over the corners."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks.values())


def require_tools():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not os.path.isdir(os.environ[name]):
            raise FlowError(f"{name} does not name a folder")
    for path in (CONFIG, CONSTRAINTS, TIMING_SCRIPT):
        if not os.path.isfile(path):
            raise FlowError(f"{path}: no such file")


def run_flow(work):
    """Run the stock flow from synthesis to the final layout."""
    for name in STAGE_FOLDERS:
        shutil.rmtree(os.path.join(work, name), ignore_errors=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    print(f"running the flow in {work}", flush=True)
    start = time.time()
    with open(os.path.join(work, "flow.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {work}/flow.log")
    print(f"flow finished in {time.time() - start:.0f} s", flush=True)


def time_corner(work, corner, library):
    """Worst setup and hold slack at one corner, with only its library loaded."""
    results = os.path.join(work, "results", DESIGN)
    environment = dict(os.environ,
                       SORBIT_ODB=os.path.join(results, "6_final.odb"),
                       SORBIT_SPEF=os.path.join(results, "6_final.spef"),
                       SORBIT_LIB=library,
                       SORBIT_SDC=CONSTRAINTS)
    for name in ("SORBIT_ODB", "SORBIT_SPEF", "SORBIT_LIB"):
        if not os.path.isfile(environment[name]):
            raise FlowError(f"{environment[name]}: no such file")
    result = subprocess.run(["openroad", "-exit", "-no_init", TIMING_SCRIPT],
                            env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(work, f"timing_{corner}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise FlowError(f"the timing run at {corner} exited with {result.returncode}")
    for line in output.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FlowError(f"the timing run at {corner} reported: {line}")
    check_constraints(output)
    return parse_slack(output)


def main(argv):
    if len(argv) > 1:
        work = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "flow")
    else:
        print("error: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    try:
        require_tools()
        libraries = corner_libraries(read_text(CONFIG), os.environ["PDK_ROOT"])
        run_flow(work)

        reports = os.path.join(work, "reports", DESIGN)
        logs = os.path.join(work, "logs", DESIGN)
        drc = count_drc(read_text(os.path.join(reports, "5_route_drc.rpt")))
        antenna = count_antenna(read_text(os.path.join(logs, "5_2_route.log")),
                                read_text(os.path.join(reports, "drt_antennas.log")))
        print(f"routing DRC violations: {drc}, antenna violations: {antenna}", flush=True)

        setup = {}
        hold = {}
        for corner in CORNERS:
            setup[corner], hold[corner] = time_corner(work, corner, libraries[corner])
            print(f"{corner} corner: worst setup slack {setup[corner]:.3f} ns, "
                  f"worst hold slack {hold[corner]:.3f} ns", flush=True)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {worst(setup):.4f}")
    print(f"hold_slack_ns = {worst(hold):.4f}")
    return 0


if __name__ == "__main__":
    code = main(sys.argv)

    # CPU time of the bench and its tools, for the sign-off's list of long simulations
    print(f"decimator_flow: {own_seconds():.1f} CPU seconds in all, its tools included")
    sys.exit(code)
