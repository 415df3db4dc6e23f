import json
import os
import subprocess
import time

from decks import run_bench

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = "flow/config.mk"
DESIGN = "ihp-sg13g2/offset_search/base"
FAST_LIB = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")
FAST_VDD = 1.32


def metric(path, name):
    with open(path) as file:
        metrics = json.load(file)
    if name not in metrics:
        raise KeyError(f"{name} is not in {path}")
    return float(metrics[name])


def total_power(path):
    """Total power in W from an OpenSTA power report."""
    with open(path) as file:
        for line in file:
            fields = line.split()
            if fields and fields[0] == "Total" and len(fields) >= 5:
                return float(fields[4])
    raise ValueError(f"{path} has no total power")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    work = os.path.join(folder, "orfs")
    os.makedirs(work, exist_ok=True)

    # FLOW
    # FLOW_HOME is read-only, so make runs in the run folder.
    command = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), f"FLOW_HOME={FLOW_HOME}",
               f"DESIGN_CONFIG={os.path.abspath(CONFIG)}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    start = time.monotonic()
    with open(os.path.join(folder, "flow.log"), "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        raise RuntimeError(f"the flow stopped with exit {result.returncode}, see flow.log")

    # REPORTS
    logs = os.path.join(work, "logs", DESIGN)
    with open(os.path.join(work, "results", DESIGN, "6_final.sdc")) as file:
        if "set_timing_derate" not in file.read():
            raise ValueError("the final SDC has lost its derates")
    setup = metric(os.path.join(logs, "6_report.json"), "finish__timing__setup__ws")
    hold = metric(os.path.join(logs, "6_report.json"), "finish__timing__hold__ws")
    violations = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    with open(os.path.join(work, "reports", DESIGN, "5_route_drc.rpt")) as file:
        listed = sum(1 for line in file if "violation type" in line)
    if listed != violations:
        raise ValueError(f"the router's report lists {listed} violations and its metrics {violations:g}")

    # POWER-DOWN CURRENT
    report = os.path.join(folder, "powerdown_power.rpt")
    environment = dict(os.environ, FAST_LIB=FAST_LIB, RESULTS=os.path.join(work, "results", DESIGN), REPORT=report)
    with open(os.path.join(folder, "power.log"), "w") as log:
        result = subprocess.run(["openroad", "-exit", "-no_init", os.path.abspath("flow/powerdown_power.tcl")],
                                cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"the power report stopped with exit {result.returncode}, see power.log")
    powerdown_ua = total_power(report) / FAST_VDD * 1e6

    print(f"setup_slack_ns = {setup:.4g}")
    print(f"hold_slack_ns = {hold:.4g}")
    print(f"worst_slack_ns = {min(setup, hold):.4g}")
    print(f"route_violations = {int(violations)}")
    print(f"logic_powerdown_ua = {powerdown_ua:.4g}")
    print(f"flow_minutes = {minutes:.3g}")


if __name__ == "__main__":
    run_bench(main)
