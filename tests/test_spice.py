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


def test_deck_key_follows_content_not_paths(tmp_path):
    first, second = rc_folder(tmp_path, "one"), rc_folder(tmp_path, "two")
    slower = rc_folder(tmp_path, "three", ohms=2000)
    assert spice.deck_key(first, tmp_path) == spice.deck_key(second, tmp_path)
    assert spice.deck_key(first, tmp_path) != spice.deck_key(slower, tmp_path)
    assert spice.deck_key(first, tmp_path) != spice.deck_key(first.replace("5n", "6n"), tmp_path)


def test_deck_key_of_a_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.deck_key(".include nowhere.sp\n.end\n", tmp_path)


LIBRARY = """.subckt leaf a b
R1 a b {ohms}
.ends
.subckt middle a b
X1 a b leaf
.ends
.subckt spare a b
R1 a b {spare}
.ends
"""


def library_deck(root, ohms=1000, spare=5):
    library = root / "library.sp"
    library.write_text(LIBRARY.format(ohms=ohms, spare=spare))
    return f"* deck\n.include {library}\nV1 a 0 1\nX1 a 0 middle\n.end\n"


def test_deck_key_ignores_unused_cells(tmp_path):
    first = spice.deck_key(library_deck(tmp_path), tmp_path)
    assert spice.deck_key(library_deck(tmp_path, spare=7), tmp_path) == first
    # a cell two levels down counts
    assert spice.deck_key(library_deck(tmp_path, ohms=2000), tmp_path) != first


def test_deck_key_ignores_comments(tmp_path):
    deck = library_deck(tmp_path)
    library = tmp_path / "library.sp"
    first = spice.deck_key(deck, tmp_path)
    library.write_text("* The cells of bench lane\n" + library.read_text())
    assert spice.deck_key(deck, tmp_path) == first
    assert spice.deck_key(deck.replace("* deck", "* another title\n\n* note"), tmp_path) == first


def test_deck_key_counts_lines_outside_cells(tmp_path):
    deck = library_deck(tmp_path)
    assert spice.deck_key(deck.replace("V1 a 0 1", "V1 a 0 2"), tmp_path) != spice.deck_key(deck, tmp_path)
    assert spice.deck_key(deck.replace(".end", ".option klu\n.end"), tmp_path) != spice.deck_key(deck, tmp_path)


def test_deck_key_ignores_sourcepath(tmp_path, monkeypatch):
    deck = library_deck(tmp_path)
    startup = tmp_path / "startup"
    startup.mkdir()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(startup))
    keys = []
    for text in ("set num_threads=1\nsetcs sourcepath = ( /one )\n", "set num_threads=1\nsetcs sourcepath = ( /two )\n",
                 "set num_threads=2\nsetcs sourcepath = ( /two )\n"):
        (startup / ".spiceinit").write_text(text)
        keys.append(spice.deck_key(deck, tmp_path))
    assert keys[0] == keys[1] != keys[2]


def test_shared_deck_runs_once(tmp_path):
    import concurrent.futures
    cache = tmp_path / "cache"
    decks = [rc_folder(tmp_path, f"bench{index}") for index in range(2)]
    with spice.shared_results(cache), concurrent.futures.ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda index: spice.run(decks[index], tmp_path / f"run{index}", "rc"), range(2)))
    reused = [(tmp_path / f"run{index}" / "rc.reused").exists() for index in range(2)]
    assert sorted(reused) == [False, True]
    tables = [spice.read_table(tmp_path / f"run{index}" / "rc.txt", stop=5e-9) for index in range(2)]
    assert np.array_equal(tables[0]["v(b)"], tables[1]["v(b)"])
    cpu = sorted(float((tmp_path / f"run{index}" / "rc.cpu").read_text()) for index in range(2))
    assert cpu[0] == 0.0 and cpu[1] > 0.0


def test_shared_changed_deck_runs_again(tmp_path):
    cache = tmp_path / "cache"
    with spice.shared_results(cache):
        spice.run(rc_folder(tmp_path, "one"), tmp_path / "run0", "rc")
        spice.run(rc_folder(tmp_path, "two", ohms=3000), tmp_path / "run1", "rc")
    assert not (tmp_path / "run1" / "rc.reused").exists()
    slow = spice.read_table(tmp_path / "run1" / "rc.txt")
    fast = spice.read_table(tmp_path / "run0" / "rc.txt")
    # three times the time constant: v(b) at 2 ns is lower
    assert np.interp(2e-9, slow["time"], slow["v(b)"]) < np.interp(2e-9, fast["time"], fast["v(b)"]) - 0.05


def test_shared_failed_deck_is_not_kept(tmp_path):
    cache = tmp_path / "cache"
    with spice.shared_results(cache):
        for index in range(2):
            with pytest.raises(spice.SimulationError):
                spice.run("* broken\nR1 a 0\n.end\n", tmp_path / f"run{index}", "broken")
    assert not any((tmp_path / f"run{index}" / "broken.reused").exists() for index in range(2))
