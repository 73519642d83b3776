import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bench import flow

CASES = Path(__file__).parent / "cases"


def slow_report():
    return (CASES / "flow_timing_slow.rpt").read_text()


def test_known_report_gives_its_slacks_in_ns():
    figures = flow.corner_figures(slow_report(), "slow")
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.01318)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.02289)


def test_known_report_gives_its_derate():
    # late 320.148 / 304.903 and early 165.572 / 174.287 are both 5%
    assert flow.derate_pct(slow_report()) == pytest.approx(5.0, abs=0.01)


def test_time_unit_scales_the_slack():
    text = slow_report().replace(" time 1ps", " time 1ns")
    assert flow.worst_slack_ns(text, "max") == pytest.approx(13.18)


def test_report_of_the_other_corner_is_refused():
    with pytest.raises(flow.ReportError):
        flow.corner_figures(slow_report(), "fast")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max", "worst slack mx"),
    lambda text: text.replace("worst slack min 22.89", "worst slack min INF"),
    lambda text: text.replace(" time 1ps", " time 1ms"),
    lambda text: text.replace("derate early", "derate erly"),
    lambda text: text.replace("derate late", "derate early"),
    lambda text: text + "worst slack max 12.00\n",
    lambda text: text[:len(text) // 3],
])
def test_garbled_report_raises(garble):
    with pytest.raises(flow.ReportError):
        flow.corner_figures(garble(slow_report()), "slow")


def derate_lines(late, early):
    return (f"derate late arrival {100 * late:.3f} plain 100.000 from a/CLK to b/D\n"
            f"derate early arrival {100 * early:.3f} plain 100.000 from c/CLK to d/D\n")


def test_derate_takes_the_smaller_side_in_either_order():
    assert flow.derate_pct(derate_lines(1.05, 0.98)) == pytest.approx(2.0)
    assert flow.derate_pct(derate_lines(1.02, 0.95)) == pytest.approx(2.0)


def test_swapped_derate_is_negative():
    assert flow.derate_pct(derate_lines(0.95, 1.05)) == pytest.approx(-5.0)


def test_route_violations_take_the_larger_count_in_either_order():
    drc = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n"
    log = "[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 1.\n"
    assert flow.route_violations(drc, log) == 2
    assert flow.route_violations("", log) == 1
    assert flow.route_violations("", "Number of violations = 0.\n") == 0


def test_route_log_without_a_count_raises():
    with pytest.raises(flow.ReportError):
        flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_missing_reports_raise(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read_figures(tmp_path)
    with pytest.raises(flow.ReportError):
        flow.read_report(tmp_path / "timing_slow.rpt")


def write_run(folder, fast_derate_late):
    reports = folder / "reports" / flow.DESIGN
    logs = folder / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    slow = slow_report()
    fast = (slow.replace("corner slow", "corner fast").replace("worst slack max 13.18", "worst slack max 120.75")
            .replace("worst slack min 22.89", "worst slack min -13.72")
            .replace("arrival 320.148 plain 304.903", f"arrival {304.903 * fast_derate_late:.3f} plain 304.903"))
    (reports / "timing_slow.rpt").write_text(slow)
    (reports / "timing_fast.rpt").write_text(fast)
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    return reports


def test_whole_run_gives_every_figure(tmp_path):
    write_run(tmp_path, 1.05)
    figures = flow.read_figures(tmp_path)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.01318)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.12075)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.02289)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.01372)
    assert figures["route_violations"] == 0
    assert figures["derate_pct"] == pytest.approx(5.0, abs=0.01)


def test_whole_run_takes_the_smaller_derate_of_either_corner(tmp_path):
    write_run(tmp_path / "fast_low", 1.02)
    assert flow.read_figures(tmp_path / "fast_low")["derate_pct"] == pytest.approx(2.0, abs=0.01)
    reports = write_run(tmp_path / "slow_low", 1.05)
    slow = reports / "timing_slow.rpt"
    slow.write_text(slow.read_text().replace("arrival 320.148", "arrival 311.001"))
    assert flow.read_figures(tmp_path / "slow_low")["derate_pct"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("name", ["timing_fast.rpt", "5_route_drc.rpt"])
def test_run_with_a_report_missing_raises(tmp_path, name):
    reports = write_run(tmp_path, 1.05)
    (reports / name).unlink()
    with pytest.raises(flow.ReportError):
        flow.read_figures(tmp_path)


def fake_flow(tmp_path, monkeypatch, body, minutes):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setattr(flow, "FLOW_MINUTES", minutes)


def test_failing_flow_raises(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "exit 3\n", 1)
    with pytest.raises(flow.ReportError, match="exited with 3"):
        flow.run_flow(tmp_path / "work", 1)


def test_flow_past_its_time_is_stopped_with_its_children(tmp_path, monkeypatch):
    marker = tmp_path / "late"
    fake_flow(tmp_path, monkeypatch, f"(sleep 2; touch {marker}) &\nsleep 5\n", 0.5 / 60)
    with pytest.raises(flow.ReportError, match="ran past"):
        flow.run_flow(tmp_path / "work", 1)
    time.sleep(2.5)
    assert not marker.exists()


# burns 0.4 CPU-s whatever the machine's load, so the known answer holds on a busy CI machine
BURN = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\n"
BUSY = f"{sys.executable} -c '{BURN}'\n"


def test_flow_cpu_counts_a_busy_child_and_grandchild(tmp_path, monkeypatch):
    # the script runs one burner itself and one through a second shell: 0.8 CPU-s, or 0.4 with the grandchild lost
    fake_flow(tmp_path, monkeypatch, BUSY + f"sh -c \"{BUSY.strip()}\"\n", 1)
    cpu = flow.run_flow(tmp_path / "work", 1)
    assert 0.7 < cpu < 1.2


def test_idle_flow_takes_no_cpu(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "sleep 1\n", 1)
    assert flow.run_flow(tmp_path / "work", 1) < 0.2


def test_flow_killed_by_a_signal_raises(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, BUSY + "kill -9 $$\n", 1)
    with pytest.raises(flow.ReportError, match="exited with -9"):
        flow.run_flow(tmp_path / "work", 1)


def test_stopped_flow_reports_its_cpu(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "while :; do :; done\n", 1 / 60)
    with pytest.raises(flow.ReportError, match=r"ran past 0\.0166\d* minutes \((?!0\.0 )\d+\.\d CPU-s\)"):
        flow.run_flow(tmp_path / "work", 1)
