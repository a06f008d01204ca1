# Stock flow of auris_ctrl
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from .measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "auris_ctrl"
CORES = 3
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

VIOLATION = re.compile(r"^violation type:\s*\S")
DETAIL = re.compile(r"^(srcs:|bbox\s*=)")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\d+)")
SLACK = re.compile(r"^(setup|hold)_slack\s*=\s*(\S+)\s*$")

# One corner a session, as the parasitics were extracted, with the derates set again so that
# the figures do not rest on the constraint file alone.
TIMING = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
"""


def route_violations(path, log):
    """Violations left in the detailed router's report, checked against the router's log.

    The report is empty when no violation is left, so the last count in the log must agree
    with it, and a missing, garbled or cut report fails.
    """
    path = pathlib.Path(path)
    log = pathlib.Path(log)
    for required in (path, log):
        if not required.is_file():
            raise MeasureError(f"{required}: missing")

    count = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if VIOLATION.match(line):
            count += 1
        elif not (count and DETAIL.match(line)):
            raise MeasureError(f"{path}:{number}: unread line {line!r}")

    counts = ROUTER_COUNT.findall(log.read_text(errors="replace"))
    if not counts:
        raise MeasureError(f"{log}: no violation count from the detailed router")
    if int(counts[-1]) != count:
        raise MeasureError(f"{path} lists {count} violations, the router's log {counts[-1]}")
    return count


def corner_slacks(text):
    """Worst setup and hold slack in ns from the log of one timing session."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise MeasureError(f"{kind} slack printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"{kind} slack {value!r} is not a number") from None
        # OpenSTA gives an unconstrained design a slack of 1e30
        if not math.isfinite(slack) or abs(slack) >= 1e6:
            raise MeasureError(f"{kind} slack {value} shows no constrained path")
        found[kind] = slack
    missing = [kind for kind in ("setup", "hold") if kind not in found]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} slack in the timing log")
    return found["setup"], found["hold"]


def run(command, log, **options):
    # keep every tool's output beside the results
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise MeasureError(f"{command[0]} failed, see {log}:\n" + "\n".join(tail))


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not hold the stock flow")

    # clear an earlier run so that make repeats every step
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)

    # run make from the work folder, so that no tool writes into the flow's own tree
    command = [
        "make", "-C", str(work), "-f", str(pathlib.Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
    ]
    run(command, work / "flow.log")
    return work / "results" / PLATFORM / DESIGN / "base"


def time_corner(work, results, corner):
    platform = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    inputs = {
        "liberty": platform / "lib" / LIBERTY[corner],
        "odb": results / "6_final.odb",
        "sdc": SDC,
        "spef": results / "6_final.spef",
    }
    for path in inputs.values():
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(**inputs))
    log = work / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)], log)
    return corner_slacks(log.read_text(errors="replace"))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of auris_ctrl and its figures")
    parser.add_argument("work", nargs="?", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args(arguments)
    work = pathlib.Path(options.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        print(f"flow: {DESIGN} on {PLATFORM} in {work} with {CORES} cores", flush=True)
        start = time.monotonic()
        results = run_flow(work)
        print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        figures = {
            "route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        }
        for corner in LIBERTY:
            print(f"flow: timing at the {corner} corner alone", flush=True)
            setup, hold = time_corner(work, results, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
