"""Trim search through the OpenROAD flow"""

import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN, PLATFORM = "trim_search", "sky130hd"
# Run the flow on one core, because signoff counts this bench as one of its parallel runs and CI's
# budget counts core-seconds. On 2 cores the flow took 143 s of CPU for 97 s of wall time.
MAX_CORES = 1

# Detailed route's metrics
# Detailed route writes its DRC count after its last pass, the passes after antenna repair
# included, and check_antennas' count at its end.
ROUTE_KEYS = {
    "drc": "detailedroute__route__drc_errors",
    "antenna": "detailedroute__antenna__violating__nets",
}
# Final report's metrics
FINAL_KEYS = {
    "max_slew": "finish__timing__drv__max_slew",
    "max_cap": "finish__timing__drv__max_cap",
    "max_fanout": "finish__timing__drv__max_fanout",
    "setup": "finish__timing__setup__ws",   # OpenSTA's worst slack over all corners
    "hold": "finish__timing__hold__ws",
}
# OpenSTA reports a slack of 1e30 where no path is constrained, so the SDC missed the design.
UNCONSTRAINED = 1e29


class FlowError(RuntimeError):
    pass


def read_metrics(path):
    """The metrics of one flow step: {name: value} from its JSON file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return data


def number(metrics, key, where):
    """A metric's value: a finite int or float, never a string, a boolean or a missing key."""
    if key not in metrics:
        raise FlowError(f"{where}: metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where}: metric {key} is {value!r}, not a number")
    return value


def count(metrics, key, where):
    value = number(metrics, key, where)
    if value < 0 or value != int(value):
        raise FlowError(f"{where}: metric {key} is {value!r}, not a count")
    return int(value)


def figures(route, final):
    """The three figures from detailed route's and the final report's metrics, and the parts of
    the violation count."""
    parts = {name: count(route, key, "detailed route") for name, key in ROUTE_KEYS.items()}
    for name in ("max_slew", "max_cap", "max_fanout"):
        parts[name] = count(final, FINAL_KEYS[name], "final report")
    slack = {name: number(final, FINAL_KEYS[name], "final report") for name in ("setup", "hold")}
    for name, value in slack.items():
        if abs(value) >= UNCONSTRAINED:
            raise FlowError(f"final report: {name} slack {value!r}: no constrained path")
    return {"violations": sum(parts.values()), "setup_slack_ns": slack["setup"],
            "hold_slack_ns": slack["hold"]}, parts


def cores():
    """The cores that nproc counts (this process's affinity), at most MAX_CORES."""
    return max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))


def run_flow(work):
    """make -f $FLOW_HOME/Makefile on the design's configuration, in an emptied WORK folder."""
    # check the tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")

    # empty the work folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Set TMPDIR to /tmp, because Yosys's abc hangs with a long TMPDIR where TERM is unset.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(pathlib.Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores()}"]
    log = work / "make.log"
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow failed (make exit {done.returncode}); {log} ends:\n" + "\n".join(tail))
    return work / "logs" / PLATFORM / DESIGN / "base"


def main(argv):
    if argv:
        print("usage: python3 -m moire.flow   (SIGNOFF_DIR: where to work; default build/flow)",
              file=sys.stderr)
        return 2
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    began = time.monotonic()
    try:
        logs = run_flow(out.resolve() / "orfs")
        result, parts = figures(read_metrics(logs / "5_2_route.json"),
                                read_metrics(logs / "6_report.json"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - began:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} s CPU "
          f"on {cores()} cores; violations: " + ", ".join(f"{k} {v}" for k, v in parts.items()),
          file=sys.stderr)
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
