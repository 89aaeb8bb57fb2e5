import os
import subprocess
import sys

import pytest

from meas import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(__file__))
SLOW = os.path.join(CASES, "flow_timing_slow.log")
FAST = os.path.join(CASES, "flow_timing_fast.log")


def case(name):
    return os.path.join(CASES, name)


def arguments(timing=(SLOW, FAST), route_drc="flow_route_drc.rpt", route_log="flow_route.log", drc="flow_drc_count.rpt"):
    return ["--timing", *timing, "--route-drc", case(route_drc), "--route-log", case(route_log), "--drc", case(drc)]


def run(options):
    return subprocess.run([sys.executable, "-m", "meas.flow", *options], cwd=ROOT, capture_output=True, text=True)


def edited(tmp_path, source, old, new):
    text = open(source).read()
    assert old in text
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new))
    return str(path)


def test_known_reports():
    result = flow.figures([SLOW, FAST], case("flow_route_drc.rpt"), case("flow_route.log"), case("flow_drc_count.rpt"))
    assert result["setup_slack_ns"] == pytest.approx(118.8842)
    assert result["hold_slack_ns"] == pytest.approx(-0.0420)
    assert result["setup_slack_fast_ns"] == pytest.approx(122.7564)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3465)
    assert result["routing_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["drc_violations"] == 5
    assert result["electrical_violations"] == 3
    assert result["violations"] == 11
    assert result["cells"] == 172
    assert result["die_width_um"] == pytest.approx(76.315)


def test_worst_slack_in_either_corner_and_either_order(tmp_path):
    fast = edited(tmp_path, FAST, "setup_slack_ns 122.7564", "setup_slack_ns 3.5000")
    for timing in ((SLOW, fast), (fast, SLOW)):
        result = flow.figures(list(timing), case("flow_route_drc.rpt"), case("flow_route.log"), case("flow_drc_count.rpt"))
        assert result["setup_slack_ns"] == pytest.approx(3.5)
        assert result["hold_slack_ns"] == pytest.approx(-0.042)
    slow = edited(tmp_path, SLOW, "hold_slack_ns 0.3465", "hold_slack_ns -0.2000")
    for timing in ((slow, FAST), (FAST, slow)):
        result = flow.figures(list(timing), case("flow_route_drc.rpt"), case("flow_route.log"), case("flow_drc_count.rpt"))
        assert result["setup_slack_ns"] == pytest.approx(118.8842)
        assert result["hold_slack_ns"] == pytest.approx(-0.2)


def test_prints_figures():
    done = run(arguments())
    assert done.returncode == 0, done.stderr
    assert "setup_slack_ns = 118.8842" in done.stdout
    assert "hold_slack_ns = -0.0420" in done.stdout
    assert "violations = 11" in done.stdout.splitlines()


def test_empty_route_report_is_no_violation(tmp_path):
    empty = tmp_path / "route_drc.rpt"
    empty.write_text("")
    assert flow.route_drc(empty.read_text(), str(empty)) == 0


def test_missing_report_fails():
    for options in (arguments(timing=(SLOW,)), arguments(route_drc="no_such.rpt"), arguments(route_log="no_such.log"),
                    arguments(drc="no_such.rpt"), arguments(timing=(SLOW, case("no_such.log")))):
        done = run(options)
        assert done.returncode != 0
        assert "=" not in done.stdout


def test_missing_section_fails(tmp_path):
    for old, new in (("hold_slack_ns 0.3465\n", ""), ("end corner slow\n", ""), ("\ncorner slow\n", "\n"),
                     ("cells 172\n", "")):
        with pytest.raises(flow.BadReport):
            flow.figures([edited(tmp_path, SLOW, old, new), FAST], case("flow_route_drc.rpt"), case("flow_route.log"),
                         case("flow_drc_count.rpt"))


def test_same_corner_twice_fails():
    with pytest.raises(flow.BadReport):
        flow.figures([SLOW, SLOW], case("flow_route_drc.rpt"), case("flow_route.log"), case("flow_drc_count.rpt"))


def test_garbled_figures_fail(tmp_path):
    for source, old, new in ((SLOW, "setup_slack_ns 118.8842", "setup_slack_ns 118.88x"),
                             (SLOW, "setup_slack_ns 118.8842", "setup_slack_ns nan"),
                             (FAST, "max_slew_violations 1", "max_slew_violations 0.5"),
                             (FAST, "die_um 76.315 76.315", "die_um 76.315")):
        other = FAST if source == SLOW else SLOW
        with pytest.raises(flow.BadReport):
            flow.figures([edited(tmp_path, source, old, new), other], case("flow_route_drc.rpt"), case("flow_route.log"),
                         case("flow_drc_count.rpt"))
    with pytest.raises(flow.BadReport):
        flow.route_drc("violation type: Short\ngarbage line\n", "route")
    with pytest.raises(flow.BadReport):
        flow.antennas("[INFO ANT-0002] Found 1 net violations.\n", "route")
    with pytest.raises(flow.BadReport):
        flow.drc_count("", "drc")
    with pytest.raises(flow.BadReport):
        flow.drc_count("5 6\n", "drc")
    with pytest.raises(flow.BadReport):
        flow.drc_count("-1\n", "drc")
