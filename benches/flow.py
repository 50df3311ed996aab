# ---------------------------------------------------------------------------
# flow.py  trim search through the stock sky130hd flow
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from bugle_tick import flow_reports  # noqa: E402

DESIGN  = "bt_trim_search"
FLOW    = ROOT / "flow" / DESIGN
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBS    = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RULES   = PDK / "libs.tech" / "openlane"
VARIANT = Path("sky130hd") / DESIGN / "base"


def run(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def required(path):
    if not path.is_file():
        raise FileNotFoundError(f"the flow left no {path}")
    return path.read_text(errors="replace")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    work = folder / "orfs"
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

    # stock flow, from synthesis to the final report
    began = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         "finish"], folder / "flow.log")
    minutes = (time.monotonic() - began) / 60.0

    logs = work / "logs" / VARIANT
    reports = work / "reports" / VARIANT
    results = work / "results" / VARIANT

    # routing violations, from the router's log and its report
    drc = flow_reports.route_violations(required(logs / "5_2_route.log"))
    listed = flow_reports.drc_report_violations(required(reports / "5_route_drc.rpt"))
    if listed != drc:
        raise RuntimeError(f"the route log counts {drc} violations and its report lists {listed}")

    # antennas and slack on the final database
    environment = dict(os.environ,
                       BT_ODB=str(results / "6_final.odb"),
                       BT_SDC=str(FLOW / "constraint.sdc"),
                       BT_SLOW_LIB=str(LIBS / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
                       BT_FAST_LIB=str(LIBS / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
                       BT_MAX_RULES=str(RULES / "rules.openrcx.sky130A.max.calibre"),
                       BT_MIN_RULES=str(RULES / "rules.openrcx.sky130A.min.calibre"),
                       BT_WORK=str(folder))
    required(results / "6_final.odb")
    text = run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], folder / "sta.log",
               env=environment)
    antennas = flow_reports.antenna_violations(text)
    found = flow_reports.slacks(text)
    slack, (check, corner) = flow_reports.worst_slack(found)

    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antennas}")
    for (name, where), value in sorted(found.items()):
        print(f"{name}_{where}_ns = {value:.4f}")
    print(f"flow_minutes = {minutes:.2f}")
    print(f"worst slack: {check} at the {corner} corner")
    print(f"violations = {drc + antennas}")
    print(f"slack_ns = {slack:.4f}")


if __name__ == "__main__":
    main()
