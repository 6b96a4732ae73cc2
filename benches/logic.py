#!/usr/bin/env python3
"""Run the control logic's testbenches in Icarus and print their figures."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "armox_ctrl.sv"
MODEL = ROOT / "model" / "armox_model.sv"
PARAMS = ROOT / "model" / "armox_tt.params"
BENCH = ROOT / "benches" / "logic" / "armox_ctrl_tb.sv"
RESET = ROOT / "benches" / "logic" / "armox_ctrl_reset_tb.sv"

# These bounds only catch a hung tool, since a whole run takes a few seconds.
COMPILE_SECONDS = 120
RUN_SECONDS = 300

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    pass


def final_figure(text, name, marker):
    """The figure on the log's last line, which must agree with the marker lines counted above it."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if lines and FINISH.match(lines[-1]):
        lines.pop()
    if not lines:
        raise BenchError(f"the log is empty, no '{name} = N'")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1])
    if not match:
        raise BenchError(f"the last line is '{lines[-1]}', not '{name} = N'")
    if sum(line.startswith(f"{name} =") for line in lines) != 1:
        raise BenchError(f"the log holds more than one '{name} =' line")
    value = int(match[1])
    listed = sum(line.startswith(marker) for line in lines)
    if listed != value:
        raise BenchError(f"{name} = {value}, but {listed} lines start with '{marker}'")
    return value


def failures(text):
    return final_figure(text, "failures", "FAIL")


def unknowns(text):
    return final_figure(text, "unknowns", "unknown:")


def run(command, log, seconds, what):
    """Run one tool, keep its output in log, and return that output."""
    print(f"logic: {what}", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} took more than {seconds} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise BenchError(f"{what} failed with exit code {done.returncode}:\n{tail}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="working folder for a manual run (default: $SIGNOFF_DIR)")
    folder = parser.parse_args().out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no working folder: set SIGNOFF_DIR or give --out")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    for source in (RTL, MODEL, PARAMS, BENCH, RESET):
        if not source.is_file():
            raise BenchError(f"{source.relative_to(ROOT)} is missing")

    # Compile both benches
    bench_image = folder / "armox_ctrl_tb.vvp"
    reset_image = folder / "armox_ctrl_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(bench_image), str(BENCH), str(RTL), str(MODEL)],
        folder / "compile_tb.log", COMPILE_SECONDS, "compiling the bench around the model")
    run(["iverilog", "-g2012", "-o", str(reset_image), str(RESET), str(RTL)],
        folder / "compile_reset.log", COMPILE_SECONDS, "compiling the reset test")

    # Run them and read their last lines
    bench_log = run(["vvp", "-n", str(bench_image), f"+model_params={PARAMS}"],
                    folder / "armox_ctrl_tb.log", RUN_SECONDS, "running the bench around the model")
    for line in bench_log.splitlines():
        print(f"  {line}")
    failed = failures(bench_log)
    print(f"logic: the bench counted {failed} failed checks", flush=True)

    reset_log = run(["vvp", "-n", str(reset_image)],
                    folder / "armox_ctrl_reset_tb.log", RUN_SECONDS, "running the reset test")
    for line in reset_log.splitlines():
        print(f"  {line}")
    unknown = unknowns(reset_log)
    print(f"logic: {unknown} output bits unknown after reset", flush=True)

    print(f"failures = {failed}")
    print(f"unknowns = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
