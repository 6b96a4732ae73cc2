#!/usr/bin/env python3
"""armox model bench"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from spice_deck import BenchError, read_values
from spice_deck import run_deck as run_deck_text

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CLOCK = 50e-9
R_LOAD = 10e3




def progress(message):
    sys.stdout.write(f"model: {message}\n")
    sys.stdout.flush()


# ---------------------------------------------------------------- waveforms

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, each vector as (time, value) pairs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    times = []
    columns = [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        times.append(values[0])
        for index in range(len(names)):
            columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise BenchError(f"{path} holds no waveform")
    return Waveform(times, dict(zip(names, columns)))


class Waveform:
    def __init__(self, times, signals):
        self.times = times
        self.signals = signals

    def _index(self, when):
        times = self.times
        if when < times[0] or when > times[-1]:
            raise BenchError(f"{when:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= when:
                low = middle
            else:
                high = middle
        return low

    def at(self, name, when):
        """Value of a signal at a time, linearly interpolated."""
        values = self.signals[name]
        index = self._index(when)
        t0, t1 = self.times[index], self.times[index + 1]
        if t1 == t0:
            return values[index]
        share = (when - t0) / (t1 - t0)
        return values[index] + (values[index + 1] - values[index]) * share

    def mean(self, name, start, stop, points=20):
        return sum(self.at(name, start + (stop - start) * k / (points - 1)) for k in range(points)) / points

    def crossing(self, name, level, start, stop, rising=True):
        """First time in [start, stop] that a signal crosses a level in one direction."""
        values = self.signals[name]
        index = self._index(start)
        while index + 1 < len(self.times) and self.times[index] <= stop:
            a, b = values[index] - level, values[index + 1] - level
            if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
                t0, t1 = self.times[index], self.times[index + 1]
                return t0 + (t1 - t0) * a / (a - b)
            index += 1
        raise BenchError(f"{name} does not cross {level:.4g} V between {start:.4g} and {stop:.4g} s")


def decay_time_constant(wave, name, base, start, stop):
    """Time constant of a signal's decay towards base, from 60% to 15% of its peak in [start, stop],
    or to the window's end where the decay is slower."""
    points = 400
    samples = [(start + (stop - start) * k / points) for k in range(points + 1)]
    values = [wave.at(name, t) - base for t in samples]
    peak_index = max(range(len(values)), key=lambda k: abs(values[k]))
    peak = values[peak_index]
    if peak == 0:
        raise BenchError(f"{name} does not move after {start:.4g} s")
    high = low = None
    for t, v in zip(samples[peak_index:], values[peak_index:]):
        share = v / peak
        if high is None and share <= 0.6:
            high = (t, v)
        if share <= 0.15:
            low = (t, v)
            break
    # a slow decay is fitted to the window's end, once it has fallen to under half
    if low is None and high is not None and 0 < values[-1] / peak < 0.5:
        low = (samples[-1], values[-1])
    if high is None or low is None or low[0] <= high[0]:
        raise BenchError(f"{name} does not settle between {start:.4g} and {stop:.4g} s")
    tau = (low[0] - high[0]) / math.log(high[1] / low[1])
    initial = high[1] * math.exp((high[0] - start) / tau)
    return tau, initial


def regression_slope(xs, ys):
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise BenchError("a regression over a constant")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx


# ---------------------------------------------------------------- fixture

# Times of the fixture deck, benches/model/fixture.sp
AZ1_OPEN = 6.0e-6
AZ2_OPEN = 6.1e-6
SENSOR_OPEN = 6.15e-6
BIT_START = 7.5e-6
BIT_LENGTH = 1.0e-6
FINE_RELEASE = 18.0e-6
FINE_CLOCKS = 1024
WIDE_RELEASE = 76.45e-6
WIDE_CLOCKS = 300
ZERO_AZ1_OPEN = 96.45e-6
ZERO_AZ2_OPEN = 96.55e-6
ZERO_RELEASE = 98.65e-6
ZERO_CLOCKS = 200
TOP_AZ1_OPEN = 113.65e-6
TOP_SENSOR_OPEN = 113.8e-6
TOP_SETTLED = 115.8e-6
FIXTURE_SIGNALS = ["vx", "plate", "ramp", "out1", "out2", "vcm_latch", "cmp", "clk", "vcm"]


START_CLOCKS = 4


def rate_table(wave, k_r, release, clocks, bin_volts):
    """The ramp's start, one value a clock, and its rate in volts a clock against VX. VX is
    written as k_r times the ramp node's distance from where VX crossed its AZ level, which is
    exact at the trip point."""
    held = wave.at("ramp", release - 10e-9)
    start = [wave.at("ramp", release + n * CLOCK) - held for n in range(START_CLOCKS + 1)]
    vx_az = wave.mean("vx", AZ1_OPEN - 100e-9, AZ1_OPEN - 10e-9)
    end = release + (clocks - 1) * CLOCK
    crossed = wave.crossing("vx", vx_az, release, end, rising=True)
    ramp_crossed = wave.at("ramp", crossed)
    bins = {}
    for n in range(START_CLOCKS + 1, clocks - 1):
        when = release + n * CLOCK
        rate = (wave.at("ramp", when + CLOCK) - wave.at("ramp", when - CLOCK)) / 2
        level = k_r * (wave.at("ramp", when) - ramp_crossed)
        bins.setdefault(round(level / bin_volts), []).append((level, rate))
    table = []
    for key in sorted(bins):
        points = bins[key]
        table.append((sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points)))
    if len(table) < 2 or table[0][0] > -0.015:
        raise BenchError("the ramp did not sweep VX from far below its trip point")
    return start, table, crossed


def zero_levels(wave, ratios):
    """k_s and VX's step at the opening of AZ, fitted so that the charge equation gives the
    fixture's VX in its two zero-change cycles, at 0.35 V and 0.95 V, where VX settles next
    to its trip point. The AC ratios keep the DAC's weights."""
    weights = ratios["dac_weight"]
    points = []
    for az1, sensor_open, settled, code in ((ZERO_AZ1_OPEN, ZERO_AZ1_OPEN + 150e-9, ZERO_RELEASE - 10e-9, 0x5A),
                                            (TOP_AZ1_OPEN, TOP_SENSOR_OPEN, TOP_SETTLED, 0xF6)):
        vx_az = wave.mean("vx", az1 - 100e-9, az1 - 10e-9)
        sample = wave.at("plate", sensor_open - 10e-9)
        level = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        points.append((sample, wave.at("vx", settled) - vx_az - level))
    (low, low_vx), (high, high_vx) = points
    if high - low < 0.4:
        raise BenchError(f"the zero-change cycles sampled {low:.3f} V and {high:.3f} V")
    k_s = -(high_vx - low_vx) / (high - low)
    if abs(k_s / ratios["k_s"] - 1) > 0.02:
        raise BenchError(f"k_s from the zero-change cycles is {k_s:.4f}, against {ratios['k_s']:.4f} in AC")
    return k_s, low_vx + k_s * low


def fixture_parameters(wave, k_r):
    """The model's AZ, ramp and latch parameters from the fixture's waveforms."""
    parameters = {}
    vx_az = wave.mean("vx", AZ1_OPEN - 100e-9, AZ1_OPEN - 10e-9)
    vx_open = wave.at("vx", SENSOR_OPEN - 10e-9)
    parameters["v_inj"] = vx_open - vx_az

    # ramp node's settling after the MSB step, with VX floating
    vx_ground = wave.at("vx", BIT_START - 10e-9)
    msb_step = wave.at("vx", BIT_START + BIT_LENGTH - 10e-9) - vx_ground
    ramp_held = wave.at("ramp", BIT_START - 10e-9)
    tau, kick = decay_time_constant(wave, "ramp", ramp_held, BIT_START, BIT_START + BIT_LENGTH - 10e-9)
    parameters["tau_rn_ns"] = tau * 1e9
    parameters["rho"] = k_r * kick / msb_step

    # ramp shapes
    parameters["fine_start"], parameters["fine_rate"], crossed = rate_table(
        wave, k_r, FINE_RELEASE, FINE_CLOCKS, 1e-3)
    parameters["wide_start"], parameters["wide_rate"], _ = rate_table(
        wave, k_r, WIDE_RELEASE, WIDE_CLOCKS, 4e-3)

    # preamp1's output as preamp2's AZ stores it, after the AZ switch's own step
    out1_az = wave.mean("out1", AZ1_OPEN - 100e-9, AZ1_OPEN - 10e-9)
    out1_stored = wave.at("out1", AZ2_OPEN - 2e-9)
    parameters["out1_stored"] = out1_stored - out1_az

    # preamp2 and the latch: from preamp1's output crossing the level that preamp2's AZ
    # stored, to preamp2's output crossing the latch's reference
    late = crossed + 5e-6
    rising1 = wave.at("out1", late) > out1_stored
    t_out1 = wave.crossing("out1", out1_stored, crossed - 1e-6, late, rising1)
    reference = wave.at("vcm_latch", t_out1)
    rising2 = wave.at("out2", late) > reference
    t_out2 = wave.crossing("out2", reference, t_out1 - 0.5e-6, late, rising2)
    parameters["t_latch_ns"] = max(0.0, (t_out2 - t_out1) * 1e9)

    # vcm's settling, from its step when the sensor's plate is grounded
    vcm_az = wave.mean("vcm", AZ1_OPEN - 100e-9, AZ1_OPEN - 10e-9)
    early = wave.at("vcm", 6.4e-6) - vcm_az
    late = wave.at("vcm", BIT_START - 50e-9) - vcm_az
    if early * late <= 0 or abs(late) >= abs(early):
        raise BenchError(f"vcm does not settle after the plate step ({early * 1e3:.3f}, {late * 1e3:.3f} mV)")
    parameters["tau_trip_ns"] = (BIT_START - 50e-9 - 6.4e-6) / math.log(early / late) * 1e9

    # the fixture's own code, counted as the logic counts it
    threshold = 0.5 * max(wave.signals["clk"])
    edge = 1
    while edge < FINE_CLOCKS:
        when = FINE_RELEASE + edge * CLOCK + 2e-9
        if wave.at("cmp", when - 4e-9) > threshold:
            break
        edge += 1
    parameters["fixture_code"] = edge - 1
    return parameters


RATIO_FIGURES = ("k_s", "k_r") + tuple(f"dac_weight_{bit}" for bit in range(8))
PREAMP_FIGURES = ("gain_db", "tau_ns", "recovery_ns", "end_overdrive_mv", "lsb_vx_uv")


def ratio_parameters(figures):
    """k_s, k_r and the DAC's bit weights at the trip point, from the ratios run."""
    missing = [name for name in RATIO_FIGURES if name not in figures]
    if missing:
        raise BenchError(f"the ratios run printed no {', '.join(missing)}")
    if not (0 < figures["k_s"] < 1 and 0 < figures["k_r"] < 1):
        raise BenchError("the ratios run printed a k_s or k_r outside 0 to 1")
    weights = [figures[f"dac_weight_{bit}"] for bit in range(8)]
    for bit in range(1, 8):
        if not 1.8 < weights[bit] / weights[bit - 1] < 2.2:
            raise BenchError(f"DAC bit {bit} weighs {weights[bit] / weights[bit - 1]:.3f} of bit {bit - 1}")
    return {"k_s": figures["k_s"], "k_r": figures["k_r"], "dac_weight": weights}


def preamp_parameters(figures):
    """Preamp1's gain, pole and output limit, the limit set so that the model recovers from
    the MSB trial exactly as the preamp bench measured it."""
    for name in PREAMP_FIGURES:
        if name not in figures:
            raise BenchError(f"the preamp run printed no {name}")
    gain = 10 ** (figures["gain_db"] / 20)
    tau = figures["tau_ns"]
    if gain <= 1 or tau <= 0 or figures["recovery_ns"] <= 0:
        raise BenchError("the preamp run printed a gain, pole or recovery out of range")
    band = gain * 0.1 * figures["lsb_vx_uv"] * 1e-6
    target = gain * figures["end_overdrive_mv"] * 1e-3
    limit = target + band * math.exp(figures["recovery_ns"] / tau)
    return {"gain": gain, "tau_pre_ns": tau, "v_clip": limit}


def preamp_crossing(wave, cycle, parameters, idle, firing):
    """First time after a cycle's release that the model's preamp1, driven by the fixture's
    own VX, passes what preamp2 stored: the model's equations on the transistors' VX."""
    az1, az2, release, stop = cycle
    vx_az = wave.mean("vx", az1 - 100e-9, az1 - 10e-9)
    step = 2.5e-9
    pole = 1 - math.exp(-step / (parameters["tau_pre_ns"] * 1e-9))
    settle = 1 - math.exp(-step / (parameters["tau_trip_ns"] * 1e-9))
    gain, limit = parameters["gain"], parameters["v_clip"]
    out1, trip, stored, t = 0.0, idle, None, az1
    while t < stop:
        t += step
        trip += ((firing if t > release else idle) - trip) * settle
        before = out1
        out1 += (max(-limit, min(limit, gain * (wave.at("vx", t) - vx_az - trip))) - out1) * pole
        if stored is None and t >= az2:
            stored = out1
        if t > release and out1 > stored:
            if before > stored:
                return t
            return t - step * (out1 - stored) / (out1 - before)
    return None


def transistor_crossing(wave, cycle):
    """When the fixture's preamp1 output passed the level that preamp2's AZ stored."""
    az1, az2, release, stop = cycle
    stored = wave.at("out1", az2 - 2e-9)
    rising = wave.at("out1", stop) > stored
    return wave.crossing("out1", stored, release, stop, rising)


def solve_trip(wave, cycle, parameters, target, level_of, low=-2e-3, high=2e-3):
    """The trip level at which the model's preamp1 crosses at the target time: scanning
    upwards in 0.1 mV steps, the first level past an early crossing whose crossing comes
    late, then bisection. Far below the trip point the stored AZ step turns the dependence
    round, so the scan starts past that."""
    def late(level):
        crossed = preamp_crossing(wave, cycle, parameters, *level_of(level))
        return crossed is None or crossed > target

    steps = int(round((high - low) / 1e-4))
    below = None
    for k in range(steps + 1):
        level = low + k * 1e-4
        if not late(level):
            below = level
        elif below is not None:
            break
    else:
        raise BenchError("no trip level scanned gives the fixture's crossing")
    low, high = below, below + 1e-4
    for _ in range(24):
        middle = (low + high) / 2
        if late(middle):
            high = middle
        else:
            low = middle
    level = (low + high) / 2
    crossed = preamp_crossing(wave, cycle, parameters, *level_of(level))
    if crossed is None or abs(crossed - target) > 5e-9:
        raise BenchError("no trip level within 2 mV reproduces the fixture's crossing")
    return level


def trip_levels(wave, parameters):
    """The trip level with the latch firing, from the long fine ramp, and with the latch idle,
    from the zero-change cycle, whose ramp crosses within a microsecond of its release."""
    long_ramp = (AZ1_OPEN, AZ2_OPEN, FINE_RELEASE, FINE_RELEASE + (FINE_CLOCKS - 1) * CLOCK)
    zero = (ZERO_AZ1_OPEN, ZERO_AZ2_OPEN, ZERO_RELEASE, ZERO_RELEASE + (ZERO_CLOCKS - 1) * CLOCK)
    long_target = transistor_crossing(wave, long_ramp)
    zero_target = transistor_crossing(wave, zero)
    idle = firing = 0.0
    for _ in range(3):
        firing = solve_trip(wave, long_ramp, parameters, long_target, lambda level: (idle, level))
        idle = solve_trip(wave, zero, parameters, zero_target, lambda level: (level, firing),
                          firing - 1.5e-3, firing + 1.5e-3)
    return idle, firing


def write_parameters(path, parameters, corner):
    lines = [f"# armox model parameters at {corner}, written by benches/model.py from its block runs"]
    for name in ("k_s", "k_r", "v_inj", "v_trip", "v_trip_idle", "tau_trip_ns", "rho", "tau_rn_ns", "gain", "tau_pre_ns", "v_clip",
                 "t_latch_ns"):
        lines.append(f"{name} {parameters[name]:.6e}")
    for bit, weight in enumerate(parameters["dac_weight"]):
        lines.append(f"dac_weight {bit} {weight:.6e}")
    for name in ("fine_start", "wide_start"):
        for clocks, value in enumerate(parameters[name]):
            lines.append(f"{name} {clocks} {value:.6e}")
    for name in ("fine_rate", "wide_rate"):
        for level, rate in parameters[name]:
            lines.append(f"{name} {level:.6e} {rate:.6e}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- ngspice

def run_deck(name, body_path, work, includes):
    """Run one deck with the given includes after its title; return its folder and log."""
    text = run_deck_text(body_path, ROOT, includes)
    deck = re.sub(r"^\.control\s*$", ".control\nset num_threads=1", text, count=1, flags=re.MULTILINE)
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    progress(f"{name}: ngspice")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=3600)
    output = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", output, re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    progress(f"{name}: done")
    return folder, output


# ---------------------------------------------------------------- the model's runs

def sensor_volts(supply, r_sensor):
    return supply * R_LOAD / (R_LOAD + r_sensor)


def run_model(name, work, parameters_path, lines):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    sequence = folder / "sequence.txt"
    sequence.write_text("\n".join(lines) + "\n")
    binary = work / "sweep.vvp"
    progress(f"{name}: model, {len(lines)} lines")
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters_path}", f"+sequence={sequence}"],
                          cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "done" not in done.stdout.splitlines():
        raise BenchError(f"{name}: the model's run failed, see {folder / 'run.log'}")
    return parse_results(done.stdout)


def parse_results(text):
    """The model sweep's result lines: kind, volts, code, baseline, range, ovr, udr."""
    results = []
    for line in text.splitlines():
        if not line.startswith("result "):
            continue
        fields = line.split()
        if len(fields) != 8 or fields[1] not in ("track", "convert"):
            raise BenchError(f"cannot read '{line}'")
        try:
            volts = float(fields[2])
            code, baseline, wide, ovr, udr = (int(field) for field in fields[3:])
        except ValueError:
            raise BenchError(f"cannot read '{line}'") from None
        results.append({"kind": fields[1], "volts": volts, "code": code, "baseline": baseline,
                        "wide": wide, "ovr": ovr, "udr": udr})
    return results


def inl(changes, codes):
    """Integral non-linearity in LSB against the least-squares line, one value a point."""
    if len(changes) != len(codes) or len(changes) < 3:
        raise BenchError("an INL needs three points or more")
    slope = regression_slope(changes, codes)
    mean_x = sum(changes) / len(changes)
    mean_y = sum(codes) / len(codes)
    return [(code - (mean_y + slope * (change - mean_x))) for change, code in zip(changes, codes)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder when run by hand")
    args = parser.parse_args()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or args.out or "build/model").resolve()
    work.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if not header or not netlist or not os.path.isfile(header) or not os.path.isfile(netlist):
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells' netlist")
    supply = float(os.environ.get("SIGNOFF_VSENS", "nan"))
    if not supply > 0:
        raise BenchError("SIGNOFF_VSENS, the sensor's supply, is not set")

    # Compile the model's bench while the block runs start
    progress("compiling the model")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(work / "sweep.vvp"),
                           str(BENCHES / "model" / "armox_sweep_tb.sv"), str(ROOT / "rtl" / "armox_ctrl.sv"),
                           str(ROOT / "model" / "armox_model.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")

    # Block runs and the transistor run, side by side
    # The fixture and the ratios run instantiate armox_analog, which is no listed cell
    analog = [header, netlist, ROOT / "spice" / "armox_analog.spice"]
    decks = {"fixture": (BENCHES / "model" / "fixture.sp", analog),
             "ratios": (BENCHES / "model" / "ratios.sp", analog),
             "preamp": (BENCHES / "preamp.sp", [header, netlist]),
             "step50": (BENCHES / "model" / "step50.sp", [header, netlist])}
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {name: pool.submit(run_deck, name, path, work, includes)
                for name, (path, includes) in decks.items()}
        runs = {name: job.result() for name, job in jobs.items()}

    parameters = ratio_parameters(read_values(runs["ratios"][1], RATIO_FIGURES))
    wave = read_wrdata(runs["fixture"][0] / "fixture.dat", FIXTURE_SIGNALS)
    parameters.update(fixture_parameters(wave, parameters["k_r"]))
    parameters["k_s_ac"] = parameters["k_s"]
    parameters["k_s"], parameters["v_inj"] = zero_levels(wave, parameters)
    parameters.update(preamp_parameters(read_values(runs["preamp"][1], PREAMP_FIGURES)))
    parameters["v_trip_idle"], parameters["v_trip"] = trip_levels(wave, parameters)
    parameters_path = work / f"armox_{corner}.params"
    write_parameters(parameters_path, parameters, corner)
    transistor = read_values(runs["step50"][1], ("zero_codes", "step_codes", "baseline_code"))
    for name in ("zero_codes", "step_codes", "baseline_code"):
        if name not in transistor:
            raise BenchError(f"the transistor run printed no {name}")

    # The +50 mV step and the wide +200 mV step, as the transistor benches run them
    baseline = sensor_volts(supply, 41.43e3)
    step = run_model("step", work, parameters_path,
                     [f"track {baseline:.6f}", f"convert {sensor_volts(supply, 35.0e3):.6f} 0",
                      f"convert {baseline:.6f} 1", f"convert {sensor_volts(supply, 22.73e3):.6f} 1"])
    if len(step) != 4 or any(r["ovr"] or r["udr"] for r in step):
        raise BenchError("the model's step run gave a flagged or missing result")
    model_step = step[1]["code"] - step[0]["code"]
    model_wide = step[3]["code"] - step[2]["code"]

    # Tracking residue over 96 baselines
    baselines = [0.13 + (0.95 - 0.13) * k / 95 for k in range(96)]
    residue = run_model("residue", work, parameters_path, [f"track {v:.6f}" for v in baselines])
    if len(residue) != 96:
        raise BenchError(f"the residue sweep gave {len(residue)} results for 96 baselines")

    # Fine-range INL over the full ramp: 33 levels from 4% to 94% of the corner's own full
    # scale, each the mean of eight codes an eighth of an LSB apart
    rates = [rate for _, rate in parameters["fine_rate"]]
    lsb = parameters["k_r"] * sum(rates) / len(rates) / parameters["k_s"]
    levels = [(40 + 28.75 * k) * lsb for k in range(33)]
    lines = [f"track {baseline:.6f}"]
    for level in levels:
        for dither in range(8):
            lines.append(f"convert {baseline + level + (dither - 3.5) / 8 * lsb:.7f} 0")
    sweep = run_model("inl", work, parameters_path, lines)
    if len(sweep) != 1 + 8 * len(levels) or any(r["ovr"] or r["udr"] for r in sweep[1:]):
        raise BenchError("the INL sweep gave a flagged or missing result")
    means = [sum(r["code"] for r in sweep[1 + 8 * k: 9 + 8 * k]) / 8 for k in range(len(levels))]
    errors = inl(levels, means)

    # Print the parameters, then the figures
    print(f"model parameters at {corner}, from the block runs:")
    print(f"  k_s at the trip point in AC {parameters['k_s_ac']:.5g}")
    for name in ("k_s", "k_r", "v_inj", "v_trip", "v_trip_idle", "tau_trip_ns", "rho", "tau_rn_ns", "gain", "tau_pre_ns", "v_clip",
                 "t_latch_ns"):
        print(f"  {name} {parameters[name]:.5g}")
    print(f"  dac_weight (mV at VX) {' '.join(f'{w * 1e3:.4f}' for w in parameters['dac_weight'])}")
    fine_slope = sum(rate for _, rate in parameters["fine_rate"]) / len(parameters["fine_rate"])
    wide_slope = sum(rate for _, rate in parameters["wide_rate"]) / len(parameters["wide_rate"])
    print(f"  ramp rate {fine_slope * 1e6:.2f} uV a clock fine, {wide_slope * 1e6:.2f} wide (means over VX)")
    print(f"  fixture's own code {parameters['fixture_code']}")
    print(f"transistors: zero {transistor['zero_codes']:.0f}, step {transistor['step_codes']:.0f}, "
          f"baseline code {transistor['baseline_code']:.0f}")
    print(f"model: zero {step[0]['code']}, step {model_step}, baseline code {step[0]['baseline']}, "
          f"wide zero {step[2]['code']}, wide step {model_wide}")
    for result in residue:
        print(f"residue_codes = {result['code']}")
    print(f"inl_lsb = {max(errors):.3f}")
    print(f"inl_lsb = {min(errors):.3f}")
    print(f"agree_codes = {model_step - transistor['step_codes']:.0f}")
    print(f"model_step_codes = {model_step}")
    print(f"model_wide_step_codes = {model_wide}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
