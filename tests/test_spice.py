import numpy as np
import pytest

from matched_strobe import spice


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_table_columns_by_name(tmp_path):
    path = write(tmp_path, "time v(a) i(vdd)\n0 0.1 -1e-3\n1e-9 0.2 -2e-3\n2e-9 0.7 -3e-3\n")
    table = spice.read_table(path, stop=2e-9)
    assert table["v(a)"].tolist() == [0.1, 0.2, 0.7]
    assert table["i(vdd)"][1] == -2e-3


def test_repeated_time_keeps_later_sample(tmp_path):
    path = write(tmp_path, "time v(a)\n0 0\n1e-9 0.3\n1e-9 0.4\n2e-9 0.5\n")
    table = spice.read_table(path)
    assert table["time"].tolist() == [0, 1e-9, 2e-9]
    assert table["v(a)"].tolist() == [0, 0.4, 0.5]


def test_short_analysis_fails(tmp_path):
    path = write(tmp_path, "time v(a)\n0 0\n1e-9 0.3\n")
    with pytest.raises(spice.SimulationError, match="ended"):
        spice.read_table(path, stop=2e-9)


def test_stop_rounded_to_six_figures_reads(tmp_path):
    stop = 3.3079629e-9
    path = write(tmp_path, f"time v(a)\n0 0\n{float(f'{stop:.6g}'):.10e} 0.3\n")
    assert spice.read_table(path, stop=stop)["v(a)"][-1] == 0.3
    short = write(tmp_path, f"time v(a)\n0 0\n{stop * (1 - 1e-4):.10e} 0.3\n")
    with pytest.raises(spice.SimulationError, match="ended"):
        spice.read_table(short, stop=stop)


@pytest.mark.parametrize("text", ["", "time v(a) v(a)\n0 1 2\n1 1 2\n", "time v(a)\n0 1 2\n1 1 2\n", "time v(a)\n0 1\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt")


def test_measures_reads_log_lines():
    found = spice.measures("tpd                 =  7.882445e-12 targ=  2.8e-10\nnothing here\nx = -3\n")
    assert found == {"tpd": 7.882445e-12, "x": -3.0}


def test_failed_run_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nR1 a 0\n.end\n", tmp_path, "broken")


def test_cpu_of_a_busy_child_is_its_own():
    import subprocess
    import sys
    busy = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\nwhile time.process_time() < end: pass"])
    idle = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(0.6)"])
    code_busy, cpu_busy = spice.wait_with_cpu(busy)
    code_idle, cpu_idle = spice.wait_with_cpu(idle)
    assert code_busy == 0 and code_idle == 0
    # known answer: about 0.6 s of CPU against almost none, so a factor of 2 or a swap shows
    assert 0.5 < cpu_busy < 1.0
    assert cpu_idle < 0.2


def test_timed_out_child_is_no_result():
    import subprocess
    import sys
    slow = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(5)"])
    code, _ = spice.wait_with_cpu(slow, timeout_s=0.3)
    assert code is None


def test_cpu_files_add_up(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "x.cpu").write_text("1.5\n")
    (tmp_path / "y.cpu").write_text("2.25\n")
    assert spice.cpu_seconds(tmp_path) == (3.75, 2)


def test_garbled_cpu_file_fails(tmp_path):
    (tmp_path / "x.cpu").write_text("n/a\n")
    with pytest.raises(ValueError):
        spice.cpu_seconds(tmp_path)


RC_DECK = """* rc step
.include {part}
V1 a 0 PWL(0 0 1n 1)
X1 a b rc
.control
set wr_singlescale
set wr_vecnames
tran 10p 5n
wrdata {table} v(b)
.endc
.end
"""
RC_PART = ".subckt rc a b\nR1 a b {ohms}\nC1 b 0 1p\n.ends\n"


def rc_folder(root, where, ohms=1000):
    part = root / where / "rc.sp"
    part.parent.mkdir(parents=True, exist_ok=True)
    part.write_text(RC_PART.format(ohms=ohms))
    return RC_DECK.format(part=part, table="rc.txt")


def test_a_run_simulates_merged_copies_and_counts_the_design(tmp_path):
    deck = rc_folder(tmp_path, "part").replace("X1 a b rc", "X1 a b rc\nX2 a b rc\nX3 a b rc")
    spice.run(deck, tmp_path / "run", "rc")
    written = (tmp_path / "run" / "rc.sp").read_text()
    assert "m=3" in written and "X2" not in written
    assert spice.devices(tmp_path) == {"elements": 6, "elements_simulated": 2, "transistors": 0,
                                       "transistors_simulated": 0}
    # three 1 kohm and 1 pF sections in parallel keep the 1 ns time constant
    table = spice.read_table(tmp_path / "run" / "rc.txt", stop=5e-9)
    assert abs(np.interp(2e-9, table["time"], table["v(b)"]) - (1 - (1 - np.exp(-1)) * np.exp(-1))) < 0.01


def test_a_run_with_a_missing_include_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n.include nowhere.sp\nX1 a b rc\n.end\n", tmp_path, "missing")


def test_a_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nR1 a 0\n.end\n", tmp_path, "broken")
