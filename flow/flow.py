import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "calibration"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def work_folder():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    return (base / "flow").resolve()


def stage_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def run_flow(work, jobs):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The platform's DRC deck asks for four threads, so a run-time copy takes the flow's count.
    deck = Path(flow_home, "platforms", PLATFORM, "drc", f"{PLATFORM}.lydrc").read_text()
    deck, changed = re.subn(r"^threads\(\d+\)", f"threads({jobs})", deck, flags=re.MULTILINE)
    if changed != 1:
        raise FlowError("no thread count found in the platform's DRC deck")
    (work / "drc.lydrc").write_text(deck)

    # The flow writes only under WORK_HOME and the folder that it starts in.
    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={jobs}", f"KLAYOUT_DRC_FILE={work / 'drc.lydrc'}",
               "finish", "drc"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit {result.returncode}, see {work / 'flow.log'}")


# REPORTS
def read_metrics(logs, stage):
    path = logs / f"{stage}.json"
    if not path.is_file():
        raise FlowError(f"no metrics from stage {stage}")
    return json.loads(path.read_text())


def count_metric(metrics, key):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"metric {key} is {value!r}, not a count")
    return value


def route_violations(logs, reports):
    route = read_metrics(logs, "5_2_route")
    final = read_metrics(logs, "6_report")
    counts = {
        "route_drc": count_metric(route, "detailedroute__route__drc_errors"),
        "antenna_nets": count_metric(route, "detailedroute__antenna__violating__nets"),
        "max_slew": count_metric(final, "finish__timing__drv__max_slew"),
        "max_cap": count_metric(final, "finish__timing__drv__max_cap"),
        "max_fanout": count_metric(final, "finish__timing__drv__max_fanout"),
    }
    counts["klayout_drc"] = klayout_violations(reports / "6_drc_count.rpt")
    return counts


def klayout_violations(path):
    if not path.is_file():
        raise FlowError(f"no KLayout DRC count in {path}")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"unreadable KLayout DRC count: {text!r}")
    return int(text)


def corner_slacks(path):
    """Worst setup (max) and hold (min) slack over the path groups of each corner, in ns."""
    if not path.is_file():
        raise FlowError(f"no corner slack report in {path}")
    slacks = {}
    label = None
    for line in path.read_text().splitlines():
        heading = re.fullmatch(r"corner (\w+) (max|min)", line.strip())
        if heading:
            label = heading.groups()
            continue
        group = re.fullmatch(r"(\S+)\s+(-?\d+\.\d+)", line.strip())
        if group and label:
            slacks[label] = min(slacks.get(label, float("inf")), float(group.group(2)))
    expected = {(corner, check) for corner in CORNERS for check in ("max", "min")}
    if set(slacks) != expected:
        raise FlowError(f"corner slack report holds {sorted(slacks)}, expected {sorted(expected)}")
    return slacks


def summary(violations, slacks):
    return {
        "violations": sum(violations.values()),
        "setup_slack_ns": min(slacks[corner, "max"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "min"] for corner in CORNERS),
    }


def main():
    jobs = int(os.environ.get("FLOW_JOBS", "1"))
    work = work_folder()
    try:
        run_flow(work, jobs)
        folders = stage_folders(work)
        violations = route_violations(folders["logs"], folders["reports"])
        slacks = corner_slacks(folders["reports"] / "corner_slack.rpt")
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, count in violations.items():
        print(f"{name}_violations = {count}")
    for (corner, check), slack in sorted(slacks.items()):
        kind = "setup" if check == "max" else "hold"
        print(f"{kind}_slack_{corner}_ns = {slack:.4f}")
    figures = summary(violations, slacks)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
