from pathlib import Path

from bench import crossed


def write_log(folder, bench, corner, text):
    log = folder / "spec" / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_figures_reads_name_value_lines(tmp_path):
    write_log(tmp_path, "zq", "ss_temp_0", "seed 3 trimmed\npu_ohm = 40.75\npd_ohm = 41.02\nnot a figure = x y\n")
    assert crossed.figures(tmp_path) == {"pu_ohm": "40.75", "pd_ohm": "41.02"}


def test_figures_of_a_run_that_printed_none(tmp_path):
    write_log(tmp_path, "zq", "ss", "Traceback (most recent call last):\nValueError: bad\n")
    assert crossed.figures(tmp_path) == {}
    assert crossed.figures(tmp_path / "missing") == {}


def test_table_marks_a_crossing_without_figures():
    crossings = crossed.CROSSINGS[:2]
    results = {(crossings[0][0], "zq"): {"pu_ohm": "40.1", "odt_ohm": "59.0"}, (crossings[1][0], "zq"): {}}
    text = crossed.table(results, crossings, ["zq"], crossed.SHOWN)
    lines = text.splitlines()
    assert lines[2].startswith("| ss_cold_high (ss, temp=0 vdd=0.735) | pu_ohm 40.1, odt_ohm 59.0")
    assert "no figures" in lines[3]
