#!/usr/bin/env python3
# armox power bench

import bisect
import math
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from spice_deck import BenchError, read_values, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "power.sp"
TESTBENCH = ROOT / "benches" / "power" / "armox_ctrl_activity_tb.sv"
FLOW = ROOT / "flow" / "run.sh"

PERIOD = 50e-9
RESET_RELEASE = 2.03e-6
# The latch fires on the falling edge, so its output is settled well before
# the rising edge that reads it.
CMP_LEAD = 2e-9

DECK_FIGURES = ("window_start", "window_end", "zero_code", "step_code", "baseline_code", "analog_uw")


def read_wrdata(path):
    """Time, v(clk) and v(cmp) from wrdata's columns (time, clk, time, cmp)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    times, clock, latch = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number") from None
        if len(values) != 4 or values[0] != values[2]:
            raise BenchError(f"{path}:{number}: expected time, clk, time, cmp")
        if times and values[0] < times[-1]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        times.append(values[0])
        clock.append(values[1])
        latch.append(values[3])
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    return times, clock, latch


def interpolate(times, values, at):
    index = bisect.bisect_right(times, at)
    if index == 0 or index == len(times):
        raise BenchError(f"{at:.4e} s is outside the waveform")
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def sample_cmp(times, clock, latch, vdd, start, end, period=PERIOD, lead=CMP_LEAD):
    """(edge, bit): the latch output a little before each rising clock edge
    whose nominal time k * period lies in (start, end]."""
    threshold = vdd / 2
    samples = []
    for i in range(1, len(times)):
        if not clock[i - 1] < threshold <= clock[i]:
            continue
        crossing = times[i - 1] + (threshold - clock[i - 1]) * (times[i] - times[i - 1]) / (clock[i] - clock[i - 1])
        edge = round(crossing / period)
        if abs(crossing - edge * period) > period / 4:
            raise BenchError(f"the clock rises at {crossing:.4e} s, off its {period:.3e} s grid")
        if not start < edge * period <= end:
            continue
        level = interpolate(times, latch, crossing - lead)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"the latch output is {level:.3f} V before the edge at {crossing:.4e} s")
        samples.append((edge, int(level > threshold)))

    # Check that every edge of the window is there once
    first = math.floor(start / period + 1e-6) + 1
    last = math.floor(end / period + 1e-6)
    if [edge for edge, _ in samples] != list(range(first, last + 1)):
        raise BenchError(f"the clock edges from {first} to {last} are not each found once")
    return samples


def cmp_memory(samples):
    """$readmemb text: the first edge's address, then one bit an edge."""
    return f"@{samples[0][0]:x}\n" + "".join(f"{bit}\n" for _, bit in samples)


_RESULT = re.compile(r"result at (\d+) ps: code (\d+), baseline (\d+), range ([01]), ovr ([01]), udr ([01])$")


def read_results(text):
    """The results that the gate-level testbench printed, in order."""
    results = []
    for line in text.splitlines():
        if not line.startswith("result at"):
            continue
        match = _RESULT.match(line.strip())
        if not match:
            raise BenchError(f"unreadable result: {line.strip()}")
        results.append({"time": int(match[1]) * 1e-12, "code": int(match[2]), "baseline": int(match[3]),
                        "range": int(match[4]), "ovr": int(match[5]), "udr": int(match[6])})
    return results


def check_replay(results, figures, period=PERIOD):
    """Raise unless the gate-level run gave the transistor run's two results."""
    if len(results) < 2:
        raise BenchError(f"the gate-level run gave {len(results)} results, not 2")
    zero, step = results[0], results[1]
    expected = [(zero["code"], figures["zero_code"], "zero-change code"),
                (step["code"], figures["step_code"], "+50 mV code"),
                (zero["baseline"], figures["baseline_code"], "baseline code"),
                (step["baseline"], figures["baseline_code"], "baseline code of the +50 mV conversion")]
    for gates, transistors, name in expected:
        if gates != round(transistors):
            raise BenchError(f"{name}: {gates} at gate level, {transistors:g} on transistors")
    if any(result[flag] for result in (zero, step) for flag in ("range", "ovr", "udr")):
        raise BenchError("the gate-level results show the wide range or a flag")
    if abs(step["time"] - figures["window_end"]) > period / 2:
        raise BenchError(f"the +50 mV result came at {step['time']:.4e} s at gate level, "
                         f"{figures['window_end']:.4e} s on transistors")


def vcd_span(path):
    """The first and last times of a VCD, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    scale, first, last = None, None, None
    with path.open() as vcd:
        text = vcd.read(4096)
        match = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us)\s+\$end", text)
        if not match:
            raise BenchError(f"{path} has no timescale")
        scale = int(match[1]) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match[2]]
        vcd.seek(0)
        for line in vcd:
            if line.startswith("#"):
                stamp = int(line[1:])
                first = stamp if first is None else first
                last = stamp
    if first is None:
        raise BenchError(f"{path} has no time stamp")
    return first * scale, last * scale


_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$")


def read_total_power(text):
    """The design's total from report_power, in watts."""
    if not re.search(r"Power \(Watts\)", text):
        raise BenchError("report_power's table is missing")
    totals = [match for match in map(_TOTAL.match, text.splitlines()) if match]
    if len(totals) != 1:
        raise BenchError(f"report_power shows {len(totals)} Total lines")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    except ValueError:
        raise BenchError(f"report_power's Total line is garbled: {totals[0][0]}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise BenchError(f"report_power's parts do not add up to its total {total:g} W")
    return total


def run(command, log, minutes, **options):
    """Run a command with its output in a log; raise if it fails."""
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=minutes * 60, **options)
    text = Path(log).read_text()
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}; see {log}\n" + "\n".join(text.splitlines()[-10:]))
    return text


def flow_outputs(text):
    """The routed netlist, SPEF and SDC that flow/run.sh printed."""
    found = dict(re.findall(r"^(netlist|spef): (\S+)$", text, re.M))
    if set(found) != {"netlist", "spef"}:
        raise BenchError("flow/run.sh printed no netlist or SPEF path")
    paths = {name: Path(path) for name, path in found.items()}
    paths["sdc"] = paths["netlist"].with_suffix(".sdc")
    for path in paths.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"{path} is missing")
    return paths


def main():
    started = time.monotonic()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        pdk = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)

    # Start the channel in ngspice and the flow, one core each
    print("power: running the channel in ngspice and the logic's flow", flush=True)
    deck = folder / "power_run.sp"
    deck.write_text(run_deck(DECK, ROOT, [header, netlist]))
    analog_log = open(folder / "power_run.log", "w")
    flow_log = open(folder / "flow.out", "w")
    analog = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=analog_log, stderr=subprocess.STDOUT,
                              start_new_session=True)
    flow = subprocess.Popen(["bash", str(FLOW), str(folder / "flow")], cwd=ROOT, stdout=flow_log,
                            stderr=subprocess.STDOUT, env=dict(os.environ, NUM_CORES="1"), start_new_session=True)
    processes = {"ngspice": analog, "flow": flow}
    codes = {}
    try:
        while len(codes) < len(processes):
            for name, process in processes.items():
                if name not in codes and process.poll() is not None:
                    codes[name] = process.returncode
                    print(f"power: {name} done at {time.monotonic() - started:.0f} s, exit {codes[name]}", flush=True)
            if time.monotonic() - started > 25 * 60:
                raise BenchError("ngspice or the flow ran past 25 minutes")
            time.sleep(2)
    finally:
        # Stop the flow's own children too on a failure
        for process in processes.values():
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
        analog_log.close()
        flow_log.close()
    analog_code, flow_code = codes["ngspice"], codes["flow"]

    # Check the transistor run
    analog_text = (folder / "power_run.log").read_text()
    errors = [line for line in analog_text.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line)]
    if analog_code != 0 or errors:
        raise BenchError(f"ngspice failed (exit {analog_code}): " + "; ".join(errors[:3]))
    figures = read_values(analog_text, DECK_FIGURES)
    print(f"power: transistors: window {figures['window_start'] * 1e6:.3f} to {figures['window_end'] * 1e6:.3f} us, "
          f"codes {figures['zero_code']:g} and {figures['step_code']:g}, baseline {figures['baseline_code']:g}", flush=True)
    if flow_code != 0:
        raise BenchError("flow/run.sh failed: " + " ".join((folder / "flow.out").read_text().splitlines()[-3:]))
    routed = flow_outputs((folder / "flow.out").read_text())

    # Replay the latch output on the routed netlist
    times, clock, latch = read_wrdata(folder / "cmp_clock.txt")
    samples = sample_cmp(times, clock, latch, vdd, RESET_RELEASE, figures["window_end"])
    (folder / "cmp_edges.mem").write_text(cmp_memory(samples))
    print(f"power: replaying {len(samples)} clock edges at gate level", flush=True)
    models = pdk / "verilog"
    start_ps = round(figures["window_start"] * 1e12)
    end_ps = round(figures["window_end"] * 1e12)
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "armox_ctrl_activity_tb",
         "-o", "activity.vvp", str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"),
         str(routed["netlist"]), str(TESTBENCH)], folder / "iverilog.log", 5, cwd=folder)
    replay = run(["vvp", "-n", "activity.vvp", "+cmp=cmp_edges.mem", "+vcd=activity.vcd",
                  f"+start_ps={start_ps}", f"+end_ps={end_ps}"], folder / "vvp.log", 10, cwd=folder)
    if re.search(r"^(Error|ERROR|FATAL)", replay, re.M):
        raise BenchError("the gate-level testbench failed; see vvp.log")
    results = read_results(replay)
    check_replay(results, figures)
    print(f"power: gate level: codes {results[0]['code']} and {results[1]['code']}, "
          f"baseline {results[0]['baseline']}, as on transistors", flush=True)
    first, last = vcd_span(folder / "activity.vcd")
    if abs(first - figures["window_start"]) > 1e-9 or abs(last - figures["window_end"]) > 1e-9:
        raise BenchError(f"the VCD spans {first:.4e} to {last:.4e} s, not the window")

    # Take the routed logic's power at tt over that activity
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {pdk / 'lib' / 'sky130_fd_sc_hd__tt_025C_1v80.lib'}",
        f"read_verilog {routed['netlist']}",
        "link_design armox_ctrl",
        f"read_sdc {routed['sdc']}",
        f"read_spef {routed['spef']}",
        "read_vcd -scope armox_ctrl_activity_tb/dut activity.vcd",
        "report_power -digits 4",
        "exit",
    ]) + "\n")
    report = run(["sta", "-no_init", "-no_splash", "-exit", script.name], folder / "sta.log", 5, cwd=folder)
    annotated = re.search(r"Annotated (\d+) pin activities", report)
    if not annotated or int(annotated[1]) == 0:
        raise BenchError("OpenSTA annotated no activity from the VCD; see sta.log")
    warnings = [line for line in report.splitlines() if re.search(r"Error|vcd period|no vcd transitions", line)]
    if warnings:
        raise BenchError("OpenSTA: " + "; ".join(warnings[:3]))
    logic_uw = read_total_power(report) * 1e6
    print(f"power: OpenSTA annotated {annotated[1]} pins", flush=True)

    analog_uw = figures["analog_uw"]
    print(f"power: done in {time.monotonic() - started:.0f} s")
    print(f"analog_uw = {analog_uw:.2f}")
    print(f"logic_uw = {logic_uw:.2f}")
    print(f"power_uw = {analog_uw + logic_uw:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"power: Error: {error}", file=sys.stderr)
        sys.exit(1)
