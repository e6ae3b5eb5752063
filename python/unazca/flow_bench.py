import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
DESIGN = "unazca_ctrl"
PERIOD_NS = 1000.0
FLOW_MINUTES = 30
STA_MINUTES = 5
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"

# both ends of the temperature range at each corner, since the slow cells are slower cold at 1.6 V
CORNERS = {"slow": ["ss_n40C_1v60", "ss_100C_1v60"], "fast": ["ff_n40C_1v95", "ff_100C_1v95"]}

# route and design-rule counts from the flow's metrics, by stage, beside KLayout's DRC of the GDS
VIOLATIONS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout"],
}

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def count_violations(metrics, drc_report):
    """Sum of the listed counts, given each stage's metrics as JSON text, and of the DRC markers."""
    total = 0
    for stage, keys in VIOLATIONS.items():
        if stage not in metrics:
            raise ValueError(f"the flow wrote no {stage}")
        values = json.loads(metrics[stage])
        for key in keys:
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise ValueError(f"{stage} has no count {key} (read {value!r})")
            total += value
    return total + count_drc_items(drc_report)


def count_drc_items(text):
    """Markers in a KLayout report database of the whole design, which must have checked rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ValueError(f"the DRC report is not a KLayout report database: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.findtext("top-cell") != DESIGN:
        raise ValueError(f"the DRC report is not a KLayout report database of {DESIGN}")
    if not root.findall("categories/category"):
        raise ValueError("the DRC report lists no rule")
    return len(items.findall("item"))


def worst_slack(text):
    """Worst of setup and hold slack from an OpenSTA log, in ns."""
    found = {}
    for line in text.splitlines():
        match = WORST.match(line.strip())
        if not match:
            continue
        if match[1] in found:
            raise ValueError(f"the log gives the {match[1]} slack twice")
        value = float(match[2])
        if not math.isfinite(value) or abs(value) > PERIOD_NS:
            raise ValueError(f"the {match[1]} slack {match[2]} belongs to no constrained path")
        found[match[1]] = value
    missing = {"max", "min"} - set(found)
    if missing:
        raise ValueError(f"the log has no {' or '.join(sorted(missing))} slack")
    return min(found.values())


def run(command, log, minutes, env):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{command[0]} ran past {minutes} minutes, see {log}")
    if result.returncode:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")

    # never read a result left by an earlier run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", "NUM_CORES=2", "finish", "drc"], work / "flow.log", FLOW_MINUTES, env)


def slack(work, library, results):
    """Worst slack with one Liberty loaded, on the routed netlist and the flow's parasitics."""
    env = dict(os.environ, LIBERTY=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY.format(library)),
               NETLIST=str(results / "6_final.v"), SPEF=str(results / "6_final.spef"),
               SDC=str(ROOT / "flow/constraints.sdc"))
    log = work / f"slack_{library}.log"
    run(["sta", "-no_init", "-exit", str(ROOT / "flow/slack.tcl")], log, STA_MINUTES, env)
    return worst_slack(log.read_text())


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    logs = work / f"logs/sky130hd/{DESIGN}/base"
    results = work / f"results/sky130hd/{DESIGN}/base"
    metrics = {stage: (logs / stage).read_text() for stage in VIOLATIONS if (logs / stage).is_file()}
    drc_report = (work / f"reports/sky130hd/{DESIGN}/base/6_drc.lyrdb").read_text()
    figures = {"violations": count_violations(metrics, drc_report)}
    for corner, libraries in CORNERS.items():
        figures[f"slack_{corner}_ns"] = min(slack(work, library, results) for library in libraries)

    print(f"violations = {figures['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {figures[f'slack_{corner}_ns']:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        sys.exit(1)
