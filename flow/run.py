#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py  okapi_logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flow import reports  # noqa: E402

FLOW_DIR  = ROOT / "flow"
WORK      = ROOT / "build" / "flow"
PLATFORM  = "ihp-sg13g2"
DESIGN    = "okapi_logic"
CORNERS   = ("slow", "fast")
TARGETS   = ("finish", "drc")
MAX_CORES = 2


class FlowError(RuntimeError):
    pass


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------------------
# The stock flow
# ---------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    makefile = Path(home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile}: the stock flow's Makefile is missing")
    return Path(home)


def make_command(home, work, cores):
    return ["make", "-f", str(home / "Makefile"),
            f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
            f"FLOW_HOME={home}",
            f"WORK_HOME={work}",
            f"NUM_CORES={cores}",
            *TARGETS]


def run_flow(work, cores):
    """A fresh run of the stock flow in work, which it empties first."""
    home = flow_home()
    if shutil.which("make") is None:
        raise FlowError("make not found")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # make runs from the work folder, so that nothing lands in FLOW_HOME. A caller's make
    # flags are dropped, because the stock flow's targets do not build in parallel and a
    # jobserver handed down from `make -j` would run them so.
    log = work / "flow.log"
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with log.open("w") as stream:
        result = subprocess.run(make_command(home, work, cores), cwd=work, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"the flow stopped with exit {result.returncode}, log {log}")


# ---------------------------------------------------------------------------
# Figures from the flow's reports
# ---------------------------------------------------------------------------

def collect(work):
    """Every figure of a finished run under work; raises ReportError on any gap."""
    step = f"{PLATFORM}/{DESIGN}/base"
    report_dir = work / "reports" / step
    log_dir = work / "logs" / step
    figures = {}

    # DRC: router, then the deck on the final GDS
    route_log = reports.read_text(log_dir / "5_2_route.log")
    route = reports.route_violations(reports.read_text(report_dir / "5_route_drc.rpt"))
    if route != reports.route_log_violations(route_log):
        raise reports.ReportError(f"route DRC report lists {route} violations, "
                                  "its log counts otherwise")
    layout, density = reports.klayout_markers(reports.read_text(report_dir / "6_drc.lyrdb"))
    figures["drc_errors"] = route + layout

    # Antennas after routing
    nets = reports.antenna_log_nets(route_log)
    listed = reports.antenna_report_nets(reports.read_text(report_dir / "drt_antennas.log"))
    if nets != listed:
        raise reports.ReportError(f"antenna report lists {listed} nets, its log {nets}")
    figures["antenna_violations"] = nets

    # Slack at each corner, the worst judged
    setup, hold = {}, {}
    for corner in CORNERS:
        path = report_dir / f"6_finish_{corner}.rpt"
        text = reports.read_text(path)
        setup[corner] = reports.worst_slack(text, corner, "max", where=str(path))
        hold[corner] = reports.worst_slack(text, corner, "min", where=str(path))
    figures["setup_slack_ns"] = reports.worst_of(setup)[1]
    figures["hold_slack_ns"] = reports.worst_of(hold)[1]

    # Extras
    figures["route_drc_errors"] = route
    figures["gds_drc_errors"] = layout
    figures["density_errors"] = density
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]

    metrics_path = log_dir / "6_report.json"
    metrics = reports.read_text(metrics_path)
    figures["cell_count"] = reports.metric(
        metrics, "finish__design__instance__count__stdcell", str(metrics_path))
    figures["area_um2"] = reports.metric(
        metrics, "finish__design__instance__area__stdcell", str(metrics_path))
    figures["die_area_um2"] = reports.metric(
        metrics, "finish__design__die__area", str(metrics_path))
    return figures


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def parse_args(argv):
    parser = argparse.ArgumentParser(description="okapi_logic through the stock OpenROAD flow")
    parser.add_argument("--work", type=Path, default=WORK, help="run folder (emptied first)")
    parser.add_argument("--cores", type=int, default=MAX_CORES,
                        help=f"threads for the flow, at most {MAX_CORES}")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args(argv)
    if not 1 <= args.cores <= MAX_CORES:
        parser.error(f"--cores must be 1 to {MAX_CORES}")
    return args


def main(argv=None):
    args = parse_args(argv)
    work = args.work.resolve()
    start_cpu, start_wall = cpu_seconds(), time.monotonic()

    try:
        if not args.reports_only:
            run_flow(work, args.cores)
        figures = collect(work)
    except (FlowError, reports.ReportError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    show(figures)
    if not args.reports_only:
        show({"cpu_flow_s": cpu_seconds() - start_cpu,
              "wall_flow_s": time.monotonic() - start_wall})
    return 0


if __name__ == "__main__":
    sys.exit(main())
