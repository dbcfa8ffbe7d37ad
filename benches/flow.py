import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from dilvex.errors import DilvexError  # noqa: E402
from dilvex.flow_report import corner_slack, flow_variables, read_report, route_violations  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "build" / "flow" / "timing"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FOLDERS = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]


def flow_settings():
    names = FOLDERS + list(CORNERS.values())
    printed = subprocess.run(["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
                              *(f"print-{name}" for name in names)],
                             cwd=ROOT / "build" / "flow", capture_output=True, text=True)
    if printed.returncode != 0:
        sys.exit(f"flow: the flow's settings could not be read\n{printed.stderr}")
    return flow_variables(printed.stdout, names)


def timing_report(corner, liberty, results):
    if len(liberty.split()) != 1:
        sys.exit(f"flow: the {corner} corner has {liberty!r}, one Liberty file expected")
    environment = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_SDC=str(ROOT / "flow" / "trim_decoder.sdc"),
                       FLOW_ODB=str(Path(results) / "6_final.odb"), FLOW_SPEF=str(Path(results) / "6_final.spef"))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(environment[name]).is_file():
            sys.exit(f"flow: the flow wrote no {environment[name]}")
    report = TIMING / f"{corner}.rpt"
    with open(report, "w") as output:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               str(ROOT / "flow" / "corner_slack.tcl")],
                              env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"flow: timing at the {corner} corner failed (exit {done.returncode}), see {report}")
    return read_report(report)


def main():
    built = subprocess.run(["make", "-s", "flow"], cwd=ROOT, capture_output=True, text=True)
    if built.returncode != 0:
        sys.exit(f"flow: the stock flow failed\n{built.stdout}{built.stderr}")

    settings = flow_settings()
    TIMING.mkdir(parents=True, exist_ok=True)
    try:
        violations = route_violations(read_report(Path(settings["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                      read_report(Path(settings["LOG_DIR"]) / "5_2_route.log"))
        slacks = {corner: corner_slack(timing_report(corner, settings[variable], settings["RESULTS_DIR"]))
                  for corner, variable in CORNERS.items()}
    except DilvexError as error:
        sys.exit(f"flow: {error}")

    print(f"route_violations = {violations}")
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.4f}")


main()
