import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rivulet_logic.sdc"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "rivulet_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2
# OpenSTA reports a slack of 1e30 where nothing is timed
UNTIMED = 1e20
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations", "fanout_violations")
LAYOUT_FIGURES = ("antenna_violations", "placement_violations", "unrouted_nets", "cell_count", "fill_count",
                  "cell_area_um2", "die_area_um2")
DERATE = re.compile(r"^set_timing_derate\b(.*?)\s([0-9.]+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    return Path(home)


def make(work, target, log):
    command = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", target]
    environment = os.environ | {"TMPDIR": "/tmp"}
    with open(log, "w") as output:
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if run.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-40:])
        raise FlowError(f"make {target} exited with {run.returncode}, see {log}\n{tail}")


def variable(work, name):
    command = ["make", "-s", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"print-{name}"]
    run = subprocess.run(command, capture_output=True, text=True, check=True)
    found = re.search(rf"^{name}\s*[:=]\s*(.*)$", run.stdout, re.MULTILINE)
    if not found or not found.group(1).split():
        raise FlowError(f"the flow defines no {name}")
    return found.group(1).split()


def figures(text, names, where):
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{where} printed {len(values)} values of {name}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{where} printed {name} = {values[0]}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED:
            raise FlowError(f"{where} printed {name} = {values[0]}, so nothing was timed")
        found[name] = value
    return found


def report(work, results, corner, layout):
    environment = os.environ | {
        "REPORT_LIBERTY": " ".join(variable(work, f"{corner.upper()}_LIB_FILES")),
        "REPORT_RESULTS": str(results),
        "REPORT_SDC": str(SDC),
        "REPORT_LAYOUT": "1" if layout else "0",
    }
    log = work / f"report_{corner}.log"
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT)],
                         capture_output=True, text=True, env=environment)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\[ERROR", run.stdout, re.MULTILINE):
        raise FlowError(f"the {corner} report failed, see {log}")
    return figures(run.stdout, TIMING_FIGURES + (LAYOUT_FIGURES if layout else ()), f"the {corner} report")


def routing_violations(reports):
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"the detailed router wrote no {drc.name}")
    return len(re.findall(r"^\s*violation type", drc.read_text(), re.MULTILINE | re.IGNORECASE))


def derate(results):
    sdc = results / "6_final.sdc"
    if not sdc.is_file():
        raise FlowError(f"the flow wrote no {sdc.name}")
    early, late = [], []
    for options, factor in DERATE.findall(sdc.read_text()):
        (early if "-early" in options else late if "-late" in options else []).append(float(factor))
    if not early or not late:
        raise FlowError(f"{sdc.name} holds no early and late derate")
    return 100 * min(min(1 - factor for factor in early), min(factor - 1 for factor in late))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rivulet.flow")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--folder", type=Path, default=default)
    options = parser.parse_args(argv)

    work = options.folder.resolve()
    start = time.monotonic()
    try:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        make(work, "finish", work / "make.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        corners = {corner: report(work, results, corner, corner == CORNERS[0]) for corner in CORNERS}
        routing = routing_violations(reports)
        derate_pct = derate(results)
    except (FlowError, subprocess.CalledProcessError) as error:
        sys.exit(f"flow failed: {error}")

    layout = corners[CORNERS[0]]
    electrical = sum(corners[corner][name] for corner in CORNERS
                     for name in ("slew_violations", "capacitance_violations", "fanout_violations"))
    violations = routing + layout["antenna_violations"] + layout["placement_violations"] + layout["unrouted_nets"]
    violations += electrical
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {min(corners[corner]['setup_slack_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(corners[corner]['hold_slack_ns'] for corner in CORNERS):.4f}")
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {layout['antenna_violations']:.0f}")
    print(f"placement_violations = {layout['placement_violations']:.0f}")
    print(f"unrouted_nets = {layout['unrouted_nets']:.0f}")
    print(f"electrical_violations = {electrical:.0f}")
    print(f"violations = {violations:.0f}")
    print(f"derate_pct = {derate_pct:.1f}")
    print(f"cell_count = {layout['cell_count']:.0f}")
    print(f"cell_area_um2 = {layout['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {layout['die_area_um2']:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()
