"""Model bench measurements"""

import math
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


def synthetic_fixture(k_r=0.38, tau=40e-9, rho=0.3, v_inj=-0.3e-3, slope=0.19e-3, delay=30e-9):
    """Waveforms of the fixture's sequence for a channel with known parameters."""
    lsb = 1.1e-3
    k_s = 0.30
    weights = [lsb * 2 ** bit for bit in range(8)]
    sensor = 0.35
    held = 0.1
    code = 0x40

    def dac_code(t):
        for bit in range(8):
            start = model.BIT_START + (7 - bit) * model.BIT_LENGTH
            if start <= t < start + model.BIT_LENGTH:
                return 1 << bit
        return code if t >= 16e-6 else 0

    def level(value):
        return sum(w for bit, w in enumerate(weights) if value >> bit & 1)

    def ramp(t):
        value = held
        msb = model.BIT_START
        if msb <= t < msb + model.BIT_LENGTH:
            value += rho * weights[7] / k_r * math.exp(-(t - msb) / tau)
        if model.FINE_RELEASE <= t < 69.2e-6:
            value += slope * (t - model.FINE_RELEASE) / model.CLOCK
        if t >= model.WIDE_RELEASE:
            value += 4 * slope * (t - model.WIDE_RELEASE) / model.CLOCK
        return value

    def vx(t):
        if t < model.AZ1_OPEN:
            return 0.4
        value = 0.4 + v_inj
        if t >= 6.2e-6:
            value -= k_s * sensor
        return value + level(dac_code(t)) + k_r * (ramp(t) - held)

    def out1(t):
        return 0.47 - 70 * (vx(t) - 0.4) if t > model.AZ1_OPEN else 0.42

    times = [k * 5e-9 for k in range(int(92e-6 / 5e-9) + 1)]
    stored = 0.47 - 70 * v_inj
    deficit = 0.4 - (0.4 - k_s * sensor + level(code))
    crossing = model.FINE_RELEASE + deficit / (k_r * slope) * model.CLOCK
    signals = {
        "vx": [vx(t) for t in times],
        "plate": [sensor if t < 6.2e-6 else 0.0 for t in times],
        "ramp": [ramp(t) for t in times],
        # inverting preamp1 stored by preamp2; preamp2 crosses 0.41 V a delay later
        "out1": [out1(t) for t in times],
        "out2": [0.41 - 70 * (out1(t - delay) - stored) if t > 10e-6 else 0.41 for t in times],
        "vcm_latch": [0.41 for t in times],
        "vcm": [0.41 + (1e-3 * math.exp(-(t - 6.2e-6) / 1e-6) if t > 6.2e-6 else 0.0) for t in times],
        "cmp": [1.8 if t > crossing + delay + 2e-9 and ((t % 50e-9) > 26e-9 or t > crossing + 100e-9) else 0.0
                for t in times],
        "clk": [1.8 if (t % 50e-9) < 25e-9 else 0.0 for t in times],
    }
    return model.Waveform(times, signals), crossing


class Waveforms(unittest.TestCase):
    def test_reads_wrdata(self):
        print("model: wrdata columns and interpolation")
        wave = model.read_wrdata(CASES / "two_vectors.dat", ["a", "b"])
        self.assertAlmostEqual(wave.at("a", 1.5e-9), 0.15)
        self.assertAlmostEqual(wave.at("b", 2.5e-9), -2.5)

    def test_garbled_and_missing_wrdata_fail(self):
        print("model: a garbled or missing wrdata file fails")
        with self.assertRaises(model.BenchError):
            model.read_wrdata(CASES / "garbled.dat", ["a", "b"])
        with self.assertRaises(model.BenchError):
            model.read_wrdata(CASES / "absent.dat", ["a", "b"])
        with self.assertRaises(model.BenchError):
            model.read_wrdata(CASES / "two_vectors.dat", ["a"])

    def test_crossing_direction(self):
        print("model: a crossing is found on the asked edge only")
        wave = model.Waveform([0, 1, 2, 3, 4], {"s": [0, 1, 0, 1, 0]})
        self.assertAlmostEqual(wave.crossing("s", 0.25, 0, 4, rising=True), 0.25)
        self.assertAlmostEqual(wave.crossing("s", 0.25, 0, 4, rising=False), 1.75)
        with self.assertRaises(model.BenchError):
            wave.crossing("s", 2.0, 0, 4)
        with self.assertRaises(model.BenchError):
            wave.at("s", 5)

    def test_decay(self):
        print("model: an exponential's time constant and start")
        times = [k * 1e-9 for k in range(1001)]
        wave = model.Waveform(times, {"r": [0.1 + 0.08 * math.exp(-t / 40e-9) for t in times]})
        tau, start = model.decay_time_constant(wave, "r", 0.1, 0, 1e-6)
        self.assertAlmostEqual(tau, 40e-9, delta=0.5e-9)
        self.assertAlmostEqual(start, 0.08, delta=0.002)
        slow = model.Waveform(times, {"r": [0.1 + 0.08 * math.exp(-t / 400e-9) for t in times]})
        tau, start = model.decay_time_constant(slow, "r", 0.1, 0, 1e-6)
        self.assertAlmostEqual(tau, 400e-9, delta=8e-9)
        flat = model.Waveform(times, {"r": [0.1 for t in times]})
        with self.assertRaises(model.BenchError):
            model.decay_time_constant(flat, "r", 0.1, 0, 1e-6)


class Fixture(unittest.TestCase):
    def test_known_channel(self):
        print("model: the fixture's parameters of a known channel")
        wave, crossing = synthetic_fixture()
        found = model.fixture_parameters(wave, 0.38)
        self.assertAlmostEqual(found["v_inj"], -0.3e-3, delta=0.02e-3)
        self.assertAlmostEqual(found["tau_rn_ns"], 40, delta=2)
        self.assertAlmostEqual(found["rho"], 0.3, delta=0.02)
        self.assertAlmostEqual(found["t_latch_ns"], 30, delta=3)
        self.assertAlmostEqual(found["fine_start"][4] - found["fine_start"][0], 4 * 0.19e-3, delta=1e-6)
        self.assertAlmostEqual(found["wide_start"][4] - found["wide_start"][0], 16 * 0.19e-3, delta=4e-6)
        for level, rate in found["fine_rate"]:
            self.assertAlmostEqual(rate, 0.19e-3, delta=1e-7)
        for level, rate in found["wide_rate"]:
            self.assertAlmostEqual(rate, 0.76e-3, delta=4e-7)
        levels = [level for level, _ in found["fine_rate"]]
        self.assertEqual(levels, sorted(levels))
        self.assertLess(levels[0], -0.03)
        self.assertGreater(levels[-1], 0.0)
        # the latch's output, read 2 ns before a rising edge, is high once that edge comes
        # 32 ns after the crossing; the code counts edges from the release less one
        edge = math.floor((crossing - model.FINE_RELEASE + 34e-9) / model.CLOCK) + 1
        self.assertEqual(found["fixture_code"], edge - 1)
        self.assertAlmostEqual(found["tau_trip_ns"], 1000, delta=20)

    def test_comparator_that_never_trips_fails(self):
        print("model: a fixture whose comparator never trips fails")
        wave, _ = synthetic_fixture(slope=-0.19e-3)
        with self.assertRaises(model.BenchError):
            model.fixture_parameters(wave, 0.38)

    def test_ratios(self):
        print("model: ratios at the trip point, and a DAC out of binary order fails")
        figures = {"k_s": 0.29, "k_r": 0.378}
        figures.update({f"dac_weight_{bit}": 1.12e-3 * 2 ** bit for bit in range(8)})
        found = model.ratio_parameters(figures)
        self.assertEqual(found["dac_weight"][7], 1.12e-3 * 128)
        figures["dac_weight_3"] *= 2
        with self.assertRaises(model.BenchError):
            model.ratio_parameters(figures)
        del figures["k_r"]
        with self.assertRaises(model.BenchError):
            model.ratio_parameters(figures)


class ZeroLevels(unittest.TestCase):
    def wave(self, k_s, v_open, top=0.95):
        weights = [1.12e-3 * 2 ** bit for bit in range(8)]

        def level(code):
            return sum(w for bit, w in enumerate(weights) if code >> bit & 1)
        times = [k * 10e-9 for k in range(int(117e-6 / 10e-9))]
        vx, plate = [], []
        for t in times:
            if t < model.ZERO_AZ1_OPEN + 200e-9:
                vx.append(0.41)
                plate.append(0.35)
            elif t < model.TOP_AZ1_OPEN - 200e-9:
                vx.append(0.41 + v_open - k_s * 0.35 + level(0x5A))
                plate.append(0.0)
            elif t < model.TOP_AZ1_OPEN:
                vx.append(0.41)
                plate.append(top)
            else:
                vx.append(0.41 + v_open - k_s * top + level(0xF6) if t > model.TOP_SENSOR_OPEN else 0.41)
                plate.append(top if t < model.TOP_SENSOR_OPEN else 0.0)
        return model.Waveform(times, {"vx": vx, "plate": plate}), {"dac_weight": weights, "k_s": 0.29}

    def test_known_channel(self):
        print("model: k_s and the AZ step from the two zero-change cycles")
        wave, ratios = self.wave(0.2925, -0.12e-3)
        k_s, v_open = model.zero_levels(wave, ratios)
        self.assertAlmostEqual(k_s, 0.2925, delta=1e-6)
        self.assertAlmostEqual(v_open, -0.12e-3, delta=1e-7)

    def test_cycles_too_close_fail(self):
        print("model: zero-change cycles at one sensor level fail")
        wave, ratios = self.wave(0.2925, -0.12e-3, top=0.36)
        with self.assertRaises(model.BenchError):
            model.zero_levels(wave, ratios)

    def test_far_from_ac_fails(self):
        print("model: a k_s far from the AC ratio fails")
        wave, ratios = self.wave(0.35, 0.0)
        with self.assertRaises(model.BenchError):
            model.zero_levels(wave, ratios)


class Preamp(unittest.TestCase):
    def test_limit_reproduces_recovery(self):
        print("model: preamp1's limit recovers in the measured time")
        figures = {"gain_db": 40.0, "tau_ns": 400.0, "recovery_ns": 2000.0, "end_overdrive_mv": -0.5,
                   "lsb_vx_uv": 1100.0}
        found = model.preamp_parameters(figures)
        self.assertAlmostEqual(found["gain"], 100.0)
        band = 100 * 0.1 * 1.1e-3
        target = 100 * -0.5e-3
        self.assertAlmostEqual((found["v_clip"] - target) * math.exp(-2000 / 400), band)

    def test_missing_figure_fails(self):
        print("model: a preamp run without its recovery fails")
        with self.assertRaises(model.BenchError):
            model.preamp_parameters({"gain_db": 40.0, "tau_ns": 400.0})


class Trip(unittest.TestCase):
    def setUp(self):
        # VX held, then 1 mV below its AZ level from the release, then ramping up
        step = 5e-9
        times = [k * step for k in range(int(12e-6 / step))]

        def vx(t):
            if t < 2e-6:
                return 0.4
            if t < 4e-6:
                return 0.399
            return 0.399 + 1500 * (t - 4e-6)
        self.wave = model.Waveform(times, {"vx": [vx(t) for t in times]})
        self.cycle = (2e-6, 2.1e-6, 4e-6, 11e-6)
        self.parameters = {"tau_pre_ns": 400.0, "tau_trip_ns": 1000.0, "gain": 95.0, "v_clip": 0.5}

    def test_lower_trip_crosses_earlier(self):
        print("model: a lower trip level crosses earlier")
        early = model.preamp_crossing(self.wave, self.cycle, self.parameters, -0.5e-3, -0.5e-3)
        late = model.preamp_crossing(self.wave, self.cycle, self.parameters, 0.5e-3, 0.5e-3)
        self.assertLess(early, late)
        self.assertGreater(late - early, 0.3e-6)

    def test_solve_round_trip(self):
        print("model: the trip level that gave a crossing is found again")
        target = model.preamp_crossing(self.wave, self.cycle, self.parameters, -0.2e-3, -0.6e-3)
        firing = model.solve_trip(self.wave, self.cycle, self.parameters, target, lambda level: (-0.2e-3, level))
        self.assertAlmostEqual(firing, -0.6e-3, delta=2e-6)
        idle = model.solve_trip(self.wave, self.cycle, self.parameters, target, lambda level: (level, -0.6e-3),
                                -2.1e-3, 0.9e-3)
        self.assertAlmostEqual(idle, -0.2e-3, delta=2e-6)

    def test_unreachable_crossing_fails(self):
        print("model: a crossing no trip level within 5 mV gives fails")
        with self.assertRaises(model.BenchError):
            model.solve_trip(self.wave, self.cycle, self.parameters, 20e-6, lambda level: (level, level))


class Logs(unittest.TestCase):
    def test_figures(self):
        print("model: figures from a log")
        text = (CASES / "step50.log").read_text()
        figures = model.read_values(text, ("zero_codes", "step_codes"))
        self.assertEqual(figures["zero_codes"], 21)
        self.assertEqual(figures["step_codes"], 198)
        with self.assertRaises(model.BenchError):
            model.read_values("step_codes = nan-ish\n", ("step_codes",))
        with self.assertRaises(model.BenchError):
            model.read_values(text, ("zero_codes", "agree_codes"))

    def test_results(self):
        print("model: the sweep's result lines")
        results = model.parse_results("result track 0.350000 21 90 0 0 0\nresult convert 0.4 219 90 0 0 0\n")
        self.assertEqual([r["code"] for r in results], [21, 219])
        with self.assertRaises(model.BenchError):
            model.parse_results("result track 0.35 21 90\n")
        with self.assertRaises(model.BenchError):
            model.parse_results("result track 0.35 21 ninety 0 0 0\n")


class Linearity(unittest.TestCase):
    def test_bow_both_ways(self):
        print("model: INL of a bowed transfer, bowed either way")
        changes = [k / 10 for k in range(11)]
        for sign in (1, -1):
            codes = [100 * x + sign * 4 * x * (1 - x) for x in changes]
            errors = model.inl(changes, codes)
            middle = errors[5]
            ends = errors[0]
            self.assertAlmostEqual(middle - ends, sign * 1.0, delta=1e-9)
            if sign > 0:
                self.assertEqual(max(errors), middle)
            else:
                self.assertEqual(min(errors), middle)

    def test_straight_line(self):
        print("model: a straight transfer has no INL")
        errors = model.inl([0, 1, 2, 3], [5, 7, 9, 11])
        self.assertTrue(all(abs(e) < 1e-12 for e in errors))
        with self.assertRaises(model.BenchError):
            model.inl([0, 1], [0, 1])


if __name__ == "__main__":
    unittest.main()
