#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CONFIG = HERE / "config.mk"
SDC = HERE / "constraint.sdc"
DESIGN = "cal_ctrl"
PLATFORM = "sky130hd"
CORES = 1

FLOW_MINUTES = 25
STA_MINUTES = 1

SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((?:MET|VIOLATED)\)\s*$", re.MULTILINE)

STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -digits 4 -format full_clock_expanded > {setup}
report_checks -path_delay min -group_path_count 5 -digits 4 -format full_clock_expanded > {hold}
"""


class FlowError(Exception):
    pass


# report parsing

def worst_slack(text, what):
    values = SLACK.findall(text)
    if not values:
        raise FlowError(f"no slack found in the {what} report")
    slacks = []
    for value in values:
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack {value!r} in the {what} report is not a number")
        if slack != slack or abs(slack) == float("inf"):
            raise FlowError(f"slack {value!r} in the {what} report is not finite")
        slacks.append(slack)
    return min(slacks)


def metric(text, key, what):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"{what} is not valid JSON ({error})")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{what} has no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} in {what} is not a number: {value!r}")
    return value


def route_violations(text):
    count = metric(text, "detailedroute__route__drc_errors", "the detailed route metrics")
    if count < 0 or count != int(count):
        raise FlowError(f"detailed route reports {count} violations")
    return int(count)


# running the flow

def run(command, log, minutes, cwd, env=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {minutes} min, see {log}")
    if status != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{' '.join(map(str, command))} failed with status {status}, "
                        f"see {log}\n{tail}")


def need(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path)


def corner_libs(env):
    make = ["make", "-s", "-f", str(CONFIG), "--eval",
            "show:\n\t@echo $(SLOW_LIB_FILES)\n\t@echo $(FAST_LIB_FILES)", "show"]
    shown = subprocess.run(make, env=env, capture_output=True, text=True, timeout=60)
    lines = shown.stdout.split()
    if shown.returncode != 0 or len(lines) != 2:
        raise FlowError(f"cannot read the corner Liberty files from {CONFIG}: {shown.stderr}")
    return {"slow": need(lines[0]), "fast": need(lines[1])}


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    need(flow_home / "Makefile")
    need(ROOT / "design/rtl/cal_ctrl.sv")
    libs = corner_libs(env)

    if os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        out = ROOT / "build/flow"
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # stock flow to finish
    make = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    run(make, out / "flow.log", FLOW_MINUTES, work, env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb = need(results / "6_final.odb")
    spef = need(results / "6_final.spef")
    figures = {"route_violations": route_violations(need(logs / "5_2_route.json").read_text())}

    # each corner with parasitics
    for corner, lib in libs.items():
        setup = out / f"setup_{corner}.rpt"
        hold = out / f"hold_{corner}.rpt"
        script = out / f"sta_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(lib=lib, odb=odb, sdc=SDC, spef=spef,
                                            setup=setup, hold=hold))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            out / f"sta_{corner}.log", STA_MINUTES, out)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(need(setup).read_text(), f"{corner} setup")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(need(hold).read_text(), f"{corner} hold")

    final = need(logs / "6_report.json").read_text()
    figures["cell_area_um2"] = metric(final, "finish__design__instance__area", "the final metrics")
    figures["cell_count"] = metric(final, "finish__design__instance__count__stdcell", "the final metrics")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
