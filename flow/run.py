#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.flow_figures import FigureError, read_cell_count, read_route_violations, read_slack  # noqa: E402

DESIGN = "aurtide_cal"
PLATFORM = "sky130hd"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TIME_LIMIT_S = 280


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FigureError(f"{name} does not name a folder")
    return Path(value)


def run(command, log, env, timeout):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, timeout=timeout)
    if done.returncode != 0:
        raise FigureError(f"{command[0]} exited with {done.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Take the search logic through the stock OpenROAD flow.")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    try:
        flow_home = environment("FLOW_HOME")
        pdk_root = environment("PDK_ROOT")
        for tool in ("make", "openroad", "yosys"):
            if not shutil.which(tool):
                raise FigureError(f"missing tool {tool}")

        # Every run starts from an empty folder, so no figure is left over.
        work = Path(arguments.work).resolve()
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        # yosys's abc keeps its scratch files in TMPDIR, so it is pointed at /tmp.
        env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(arguments.cores))

        # STOCK FLOW
        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
             f"PDK_ROOT={pdk_root}", "finish"], work / "flow.log", env, TIME_LIMIT_S)

        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        # SLACK, ONE CORNER A SESSION
        slack = {}
        for corner, lib in CORNER_LIBS.items():
            corner_env = dict(env, CORNER_LIB=str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / lib),
                              FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                              FLOW_SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"))
            log = work / f"slack_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(arguments.cores),
                 str(ROOT / "flow" / "slack.tcl")], log, corner_env, 60)
            slack[corner] = read_slack(log)

        violations = read_route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
        cells = read_cell_count(reports / "synth_stat.txt")
    except (FigureError, OSError, subprocess.TimeoutExpired) as error:
        # signoff reads name=value lines on stderr as figures, so a message
        # must not carry an equals sign.
        print(f"flow: {error}".replace("=", " is "), file=sys.stderr)
        return 1

    for corner in CORNER_LIBS:
        for kind in ("setup", "hold", "gate_setup", "gate_hold"):
            print(f"{kind}_slack_{corner}_ns = {slack[corner][kind]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {cells}")
    print(f"flow_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
