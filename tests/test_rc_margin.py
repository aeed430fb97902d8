# RC margin run: the figures of the C and RC runs side by side

import pytest

from design import rc_margin
from design.rc_margin import MarginError, table, values

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, rows):
    path.write_text(HEADER + "".join(f"{row},{where},{value},{unit},layout\n" for row, where, value, unit in rows))
    return path


def all_figures(scale=1.0):
    """Every row of every run, the RC runs scale times the C runs."""
    figures = {}
    for bench, corner in rc_margin.RUNS:
        for parasitics, factor in (("c", 1.0), ("rc", scale)):
            figures[(bench, corner, parasitics)] = {row: (0.5 * factor, "ns") for row in rc_margin.ROWS[bench]}
    return figures


def test_the_values_of_a_corner_are_read(tmp_path):
    path = write_values(tmp_path / "values.csv", [("read_delay", "ss", 1.05135, "ns"), ("read_delay", "tt", 0.8, "ns"),
                                                  ("q_recovery", "ss", 1.868, "ns")])
    assert values(path, ["read_delay", "q_recovery"], "ss") == {"read_delay": (1.05135, "ns"), "q_recovery": (1.868, "ns")}


def test_a_row_missing_at_the_corner_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("read_delay", "tt", 0.8, "ns")])
    with pytest.raises(MarginError, match="gives no read_delay at ss"):
        values(path, ["read_delay"], "ss")


def test_a_row_given_twice_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", [("read_delay", "ss", 1.0, "ns"), ("read_delay", "ss", 1.1, "ns")])
    with pytest.raises(MarginError, match="holds read_delay at ss twice"):
        values(path, ["read_delay"], "ss")


@pytest.mark.parametrize("text", ["row,where,value\nread_delay,ss\n", HEADER + "read_delay,ss,fast,ns,layout\n"])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MarginError, match="is garbled"):
        values(path, ["read_delay"], "ss")


def test_a_run_without_values_fails(tmp_path):
    with pytest.raises(MarginError, match="is missing: the run gave no figures"):
        values(tmp_path / "values.csv", ["read_delay"], "ss")


def test_the_table_gives_rc_over_c_for_every_row():
    lines = table(all_figures(1.057))
    assert len(lines) == sum(len(rc_margin.ROWS[bench]) for bench, _ in rc_margin.RUNS)
    assert lines[0] == ["read", "ss", "read_delay", "0.5", "0.5285", "ns", "1.0570"]


def test_the_ratio_is_rc_over_c_not_c_over_rc():
    figures = all_figures()
    figures[("write", "fs", "rc")]["write_pulse"] = (0.42, "ns")
    figures[("write", "fs", "c")]["write_pulse"] = (0.40, "ns")
    line = next(line for line in table(figures) if line[:3] == ["write", "fs", "write_pulse"])
    assert line[-1] == "1.0500"


def test_unequal_units_or_a_zero_c_figure_fail():
    figures = all_figures()
    figures[("read", "ss", "rc")]["q_recovery"] = (1.8, "ps")
    with pytest.raises(MarginError, match="in ns with C and in ps with RC"):
        table(figures)
    for parasitics, value in (("c", 0.0), ("rc", float("nan")), ("rc", -0.1)):
        figures = all_figures()
        figures[("write", "ss", parasitics)]["write0_pulse"] = (value, "ns")
        with pytest.raises(MarginError, match="not a positive figure"):
            table(figures)


def test_a_missing_build_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(rc_margin, "ROOT", tmp_path)
    with pytest.raises(MarginError, match="build/gds/rf8x8.gds is missing: run make gds first"):
        rc_margin.digest(rc_margin.BUILD)


def test_a_run_that_missed_a_limit_still_gives_its_figures():
    rc_margin.check_exit(("write", "fs", "rc"), 1, "row write_pulse, missed: 0.51 ns (at most 0.5) at fs\n")
    rc_margin.check_exit(("read", "ss", "c"), 0, "row read_delay, met: 0.99 ns (at most 1.5) at ss\n")


@pytest.mark.parametrize("status, output, message", [
    (1, "row read_delay, met: 0.99 ns (at most 1.5) at ss\n", "exited with 1 and no row missed"),
    (2, "error: the configuration can't be read\n", "exited with 2"),
    (1, "row write_pulse, not measured: 1 of 1 runs gave no value\n", "not measured"),
    (0, "row write_pulse, not measured: 1 of 1 runs gave no value\n", "not measured"),
])
def test_a_failed_or_unmeasured_run_stops_the_margin_run(status, output, message):
    with pytest.raises(MarginError, match=message):
        rc_margin.check_exit(("write", "ss", "rc"), status, output)
