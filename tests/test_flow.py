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


def synth_reading(early="0.9500", late="1.0500"):
    text = (CASES / "flow_derate_synth.sdc").read_text()
    return text.replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")


def with_derates(*lines):
    text = synth_reading()
    return text.replace("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n", "".join(lines))


def test_reading_at_five_percent_goes_on():
    derates = flow.derates_in_force(synth_reading())
    assert derates == {"early": pytest.approx(5.0), "late": pytest.approx(5.0)}
    assert flow.derate_shortfall(derates) is None


@pytest.mark.parametrize("early, late, short", [("0.9510", "1.0500", "early"), ("0.9500", "1.0490", "late")])
def test_reading_at_four_point_nine_stops(early, late, short):
    derates = flow.derates_in_force(synth_reading(early, late))
    assert derates[short] == pytest.approx(4.9)
    shortfall = flow.derate_shortfall(derates)
    assert f"the {short} derate is 4.90%" in shortfall
    assert shortfall.count("derate is") == 1


def test_swapped_reading_stops_on_both():
    derates = flow.derates_in_force(synth_reading("1.0500", "0.9500"))
    assert derates == {"early": pytest.approx(-5.0), "late": pytest.approx(-5.0)}
    assert "late derate is -5.00% and the early derate is -5.00%" in flow.derate_shortfall(derates)


def test_reading_keeps_early_and_late_apart_in_either_order():
    assert flow.derates_in_force(synth_reading("0.9700", "1.0500")) == {"early": pytest.approx(3.0),
                                                                        "late": pytest.approx(5.0)}
    assert flow.derates_in_force(synth_reading("0.9500", "1.0300")) == {"early": pytest.approx(5.0),
                                                                        "late": pytest.approx(3.0)}


def test_split_reading_takes_its_smallest_factor():
    text = with_derates("set_timing_derate -cell_delay -early 0.9500\n",
                        "set_timing_derate -net_delay -early 0.9500\n",
                        "set_timing_derate -cell_delay -late 1.0500\n",
                        "set_timing_derate -net_delay -clock -rise -late 1.0200\n",
                        "set_timing_derate -net_delay -clock -fall -late 1.0500\n",
                        "set_timing_derate -net_delay -late -data 1.0500\n")
    assert flow.derates_in_force(text) == {"early": pytest.approx(5.0), "late": pytest.approx(2.0)}


def test_delay_left_without_a_derate_reads_zero():
    text = with_derates("set_timing_derate -early 0.9500\n", "set_timing_derate -cell_delay -late 1.0500\n")
    assert flow.derates_in_force(text)["late"] == pytest.approx(0.0)
    assert flow.derates_in_force(with_derates())["early"] == pytest.approx(0.0)


def test_derate_on_some_cells_counts_and_a_check_derate_does_not():
    on_cells = synth_reading() + "set_timing_derate -cell_delay -late 1.0100 [get_cells {u1 \\\n  u2}]\n"
    assert flow.derates_in_force(on_cells)["late"] == pytest.approx(1.0)
    check = synth_reading() + "set_timing_derate -cell_check -early 1.1000\n"
    assert flow.derates_in_force(check)["early"] == pytest.approx(5.0)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("# Created by write_sdc", "# Created by hand"),
    lambda text: text.replace("current_design ms_top", ""),
    lambda text: text.replace("-early 0.9500", "-erly 0.9500"),
    lambda text: text.replace("-early 0.9500", "-early"),
    lambda text: text.replace("-early 0.9500", "-early 0.95OO"),
    lambda text: text.replace("-early 0.9500", "-rise 0.9500"),
    lambda text: text.replace("-early 0.9500", "-early -late 0.9500"),
    lambda text: "",
])
def test_garbled_reading_raises(garble):
    with pytest.raises(flow.ReportError):
        flow.derates_in_force(garble(synth_reading()))


def test_missing_reading_raises(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.read_derates(tmp_path)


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


def staged_flow(tmp_path, monkeypatch, reading):
    """A work folder with finished layout reports and a fake run.sh that writes the synthesis reading."""
    work = tmp_path / "work"
    reports = write_run(work, 1.05)
    source = tmp_path / "derate_synth.sdc"
    source.write_text(reading)
    steps = tmp_path / "steps"
    fake_flow(tmp_path, monkeypatch, f'echo "$2" >> {steps}\n[ "$2" != synth ] || cp {source} {reports}/\n', 1)
    monkeypatch.setattr(flow, "check_tools", lambda: None)
    monkeypatch.setattr(sys, "argv", ["flow.py", "--folder", str(work)])
    return steps


def test_short_derate_stops_the_bench_before_the_layout(tmp_path, monkeypatch, capsys):
    steps = staged_flow(tmp_path, monkeypatch, synth_reading("1.0500", "0.9500"))
    assert flow.main() == 0
    printed = capsys.readouterr().out
    assert steps.read_text().split() == ["synth"]
    assert "derate_pct = -5.00\n" in printed
    assert "stopped before the floorplan" in printed
    assert "setup_slack_slow_ns" not in printed and "route_violations" not in printed


def test_five_percent_derate_goes_on_to_every_figure(tmp_path, monkeypatch, capsys):
    steps = staged_flow(tmp_path, monkeypatch, synth_reading())
    assert flow.main() == 0
    printed = capsys.readouterr().out
    assert steps.read_text().split() == ["synth", "layout"]
    assert printed.count("derate_pct = 5.00\n") == 2
    assert "setup_slack_slow_ns = 0.0132\n" in printed and "route_violations = 0\n" in printed
    assert "stopped" not in printed


def test_garbled_synthesis_reading_is_an_error(tmp_path, monkeypatch):
    steps = staged_flow(tmp_path, monkeypatch, "set_timing_derate -early 0.9500\n")
    with pytest.raises(flow.ReportError):
        flow.main()
    assert steps.read_text().split() == ["synth"]
