"""Flow bench report parsing"""

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


class Slack(unittest.TestCase):

    def test_known_slack(self):
        print("flow: worst setup and hold slack read from OpenSTA's report, not from its paths")
        self.assertEqual(flow.parse_slack(case("sta_slow.log")), (8.5983, 0.5783))
        self.assertEqual(flow.parse_slack(case("sta_fast.log")), (9.4215, 0.1078))

    def test_negative_slack_keeps_its_sign(self):
        print("flow: a violated hold reads negative")
        self.assertEqual(flow.parse_slack(case("sta_violated.log")), (3.25, -0.042))

    def test_worst_in_either_order(self):
        print("flow: the least setup and the least hold are taken, whichever corner holds them")
        slow = flow.parse_slack(case("sta_slow.log"))
        fast = flow.parse_slack(case("sta_fast.log"))
        # Setup is worst at slow and hold at fast, then the other way round
        self.assertEqual(flow.worst({"slow": slow, "fast": fast}), (8.5983, 0.1078))
        self.assertEqual(flow.worst({"slow": fast, "fast": slow}), (8.5983, 0.1078))
        self.assertEqual(flow.worst({"fast": (1.0, 0.3), "slow": (2.0, 0.2)}), (1.0, 0.2))
        self.assertEqual(flow.worst({"fast": (2.0, 0.2), "slow": (1.0, 0.3)}), (1.0, 0.2))

    def test_bad_slack_reports_raise(self):
        print("flow: a missing, garbled or unconstrained slack line raises")
        for name in ("sta_no_hold.log", "sta_garbled.log", "sta_unconstrained.log"):
            with self.subTest(name=name), self.assertRaises(flow.ReportError):
                flow.parse_slack(case(name))
        with self.assertRaises(flow.ReportError):
            flow.parse_slack("")
        with self.assertRaises(flow.ReportError):
            flow.parse_slack(case("sta_slow.log") + "worst slack max 1.0000\n")

    def test_missing_corner_raises(self):
        print("flow: slack from one corner only raises")
        with self.assertRaises(flow.ReportError):
            flow.worst({"slow": (1.0, 0.2)})


class Liberty(unittest.TestCase):

    def test_corners_from_the_log(self):
        print("flow: each corner is timed with the Liberty the flow read for it")
        libraries = flow.parse_liberty(case("report_head.log"))
        self.assertEqual(list(libraries), ["slow", "fast"])
        self.assertTrue(libraries["slow"][0].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib"))
        self.assertTrue(libraries["fast"][0].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib"))

    def test_missing_corner_raises(self):
        print("flow: a log without the fast corner raises")
        with self.assertRaises(flow.ReportError):
            flow.parse_liberty(case("report_head_slow_only.log"))


class Route(unittest.TestCase):

    def test_clean_route(self):
        print("flow: a clean route counts 0, though an early iteration had 89")
        self.assertEqual(flow.parse_route(case("route_clean.log"), case("drc_clean.rpt")), 0)

    def test_known_count(self):
        print("flow: the last DRC count plus the last antenna net count")
        # 2 shorts and 1 net; the earlier counts (186, 4) and the pins (3) stay out
        self.assertEqual(flow.parse_route(case("route_dirty.log"), case("drc_dirty.rpt")), 3)

    def test_bad_route_reports_raise(self):
        print("flow: no antenna check, no DRC count or a report that disagrees raises")
        with self.assertRaises(flow.ReportError):
            flow.parse_route(case("route_no_antenna.log"), case("drc_clean.rpt"))
        with self.assertRaises(flow.ReportError):
            flow.parse_route("", case("drc_clean.rpt"))
        with self.assertRaises(flow.ReportError):
            flow.parse_route(case("route_dirty.log"), case("drc_clean.rpt"))

    def test_missing_file_raises(self):
        print("flow: a missing report raises")
        with self.assertRaises(flow.ReportError):
            flow.read(CASES / "5_route_drc.rpt")


if __name__ == "__main__":
    unittest.main()
