#!/usr/bin/env python3
# Routed control logic: slack and violations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "armox_ctrl.sdc"
DESIGN = "armox_ctrl"
CORNERS = ("slow", "fast")

# The slack is OpenSTA's own, one corner a session as sign-off times it: the
# routed netlist and the flow's SPEF, one corner's Liberty, then the committed
# SDC with its derate. The SPEF is read again after the SDC because a load
# set after the parasitics is timed wrongly until they are read anew.
STA_SCRIPT = """\
{liberty}
read_verilog {{{netlist}}}
link_design {design}
read_spef {{{spef}}}
set ::clock_tree_built 1
read_sdc {{{sdc}}}
read_spef {{{spef}}}
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class ReportError(Exception):
    pass


def parse_liberty(log):
    """Map each corner to the Liberty files the flow read for it."""
    found = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", log, re.M):
        found.setdefault(corner, [])
        if path not in found[corner]:
            found[corner].append(path)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ReportError(f"the flow's log names no Liberty for {', '.join(missing)}")
    return {corner: found[corner] for corner in CORNERS}


def parse_slack(report):
    """Return (setup, hold) from one session's report_worst_slack lines, in ns."""
    slack = {}
    for line in report.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise ReportError(f"unreadable slack line: {line.strip()}")
        side, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"unreadable slack line: {line.strip()}") from None
        # OpenSTA reports 1e30 or INF where nothing is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"no constrained path: {line.strip()}")
        if side in slack:
            raise ReportError(f"two {side} slack lines")
        slack[side] = value
    for side in ("max", "min"):
        if side not in slack:
            raise ReportError(f"no {side} slack line")
    return slack["max"], slack["min"]


def worst(by_corner):
    """Return the least setup and the least hold slack over the corners."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise ReportError(f"no slack at {', '.join(missing)}")
    setup = min(by_corner[corner][0] for corner in CORNERS)
    hold = min(by_corner[corner][1] for corner in CORNERS)
    return setup, hold


def parse_route(log, drc_report):
    """Count routing DRC and antenna violations after the last detailed route."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not drc:
        raise ReportError("the route log has no final violation count")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not antenna:
        raise ReportError("the route log has no antenna check")
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if markers != int(drc[-1]):
        raise ReportError(f"the DRC report lists {markers} violations, the log {drc[-1]}")
    return int(drc[-1]) + int(antenna[-1])


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def run_flow(out):
    """Run the flow into out, pass its progress on, and return the netlist and SPEF."""
    paths = {}
    process = subprocess.Popen([str(RUN), str(out)], cwd=ROOT, stdout=subprocess.PIPE, text=True)
    for line in process.stdout:
        print(line.rstrip(), flush=True)
        match = re.fullmatch(r"(netlist|spef): (\S+)", line.strip())
        if match:
            paths[match.group(1)] = Path(match.group(2))
    if process.wait() != 0:
        raise ReportError(f"flow/run.sh failed (exit {process.returncode}), see {out}/flow.log")
    for kind in ("netlist", "spef"):
        if kind not in paths:
            raise ReportError(f"flow/run.sh named no {kind}")
        read(paths[kind])
    return paths["netlist"], paths["spef"]


def time_corner(out, corner, libraries, netlist, spef):
    script = out / f"sta_{corner}.tcl"
    log = out / f"sta_{corner}.log"
    liberty = "\n".join(f"read_liberty {{{path}}}" for path in libraries)
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, spef=spef,
                                        sdc=SDC, design=DESIGN))
    with open(log, "w") as handle:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise ReportError(f"OpenSTA failed at {corner}, see {log}")
    return parse_slack(text)


def main():
    parser = argparse.ArgumentParser(description="Route armox_ctrl and print its slack and violations")
    parser.add_argument("--out", help="run folder when signoff gives none")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or args.out
    if not folder:
        parser.error("no $SIGNOFF_DIR and no --out")
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        print("flow.py: running the stock flow", flush=True)
        netlist, spef = run_flow(out / "orfs")
        logs = out / "orfs" / "logs" / "sky130hd" / DESIGN / "base"
        reports = out / "orfs" / "reports" / "sky130hd" / DESIGN / "base"

        # Time each corner on its own
        libraries = parse_liberty(read(logs / "6_report.log"))
        by_corner = {}
        for corner in CORNERS:
            print(f"flow.py: timing at {corner}", flush=True)
            by_corner[corner] = time_corner(out, corner, libraries[corner], netlist, spef)
            print(f"flow.py: {corner} setup {by_corner[corner][0]:.4f} ns, "
                  f"hold {by_corner[corner][1]:.4f} ns", flush=True)
        setup, hold = worst(by_corner)

        # Count what the router and the antenna check left
        print("flow.py: reading the route reports", flush=True)
        violations = parse_route(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    except (ReportError, OSError, subprocess.SubprocessError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
