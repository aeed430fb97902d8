# Crossings report

import pytest

from design import crossings
from design.crossings import CrossingError, judge, parse, report, study

PRINTED = """drv sf temp=-40.0: drv_wbl0_v=0.46523, drv_wbl1_v=0.37227, drv_v=0.46523, drv_gap_mv=2.2656
row drv, met: 0.465234 V (at most 0.6) at sf temp=-40.0
"""
FAILED = ("drv ss gmin=1e-16 temp=-40.0: the command of bench drv exited with 1: error: a transfer curve "
          "rises by more than its sweep step; see build/x/command.log\n")


def test_the_figures_of_a_result_line_are_read():
    assert parse("drv", "sf", PRINTED) == {"drv_wbl0_v": 0.46523, "drv_wbl1_v": 0.37227, "drv_v": 0.46523,
                                           "drv_gap_mv": 2.2656}


def test_a_result_line_without_conditions_is_read():
    assert parse("drv", "tt", "drv tt: drv_wbl0_v=0.19356, drv_v=0.19356\n") == {"drv_wbl0_v": 0.19356, "drv_v": 0.19356}


@pytest.mark.parametrize("output, message", [(FAILED, "a transfer curve"), ("", "no result line"),
                                             ("drv sf temp=-40.0 drv_v=0.4\n", "no result line")])
def test_a_run_without_figures_fails(output, message):
    with pytest.raises(CrossingError, match=message):
        parse("drv", "ss" if output == FAILED else "sf", output)


@pytest.mark.parametrize("value, bound, verdict", [
    (0.6, "at most 0.6", "met"), (0.6001, "at most 0.6", "missed"),
    (0.25, "at least 0.25", "met"), (0.2499, "at least 0.25", "missed"), (88.0, "none", "")])
def test_bounds_just_inside_and_just_past(value, bound, verdict):
    assert judge(value, bound) == verdict


@pytest.mark.parametrize("lower, text", [(0.4636, "0.4636"), (0.4636 - 0.0049, "0.4587"),
                                         (0.4636 - 0.0051, "0.4585, moved 5.1 mV"),
                                         (0.4636 + 0.0051, "0.4687, moved 5.1 mV"),
                                         ("a transfer curve rises", "no figure (a transfer curve rises)")])
def test_the_gmin_study_marks_a_figure_that_moves_either_way(lower, text):
    assert study(0.4636, lower) == text


def results(cold_sf=0.4636, study_ss=0.3508, gap=1.4):
    benches = {corner: {name: 0.5 for name, *_ in crossings.FIGURES} for corner, _ in crossings.CROSSINGS}
    retention = {}
    for process in crossings.PROCESSES:
        for tag in ("cold", "hot", "nominal"):
            figure = cold_sf if (process, tag) == ("sf", "cold") else 0.35
            retention[(process, tag, "bench")] = {"drv_v": figure}
            retention[(process, tag, "study")] = {"drv_v": figure}
            if process == "sf":
                retention[(process, tag, "bench")]["drv_gap_mv"] = gap if tag == "cold" else 1.6
    retention[("ss", "cold", "study")] = study_ss if isinstance(study_ss, str) else {"drv_v": study_ss}
    return benches, retention


def test_the_report_names_its_run_and_every_crossing():
    text, misses = report("crossings-test", *results(study_ss=0.35))
    assert "crossings-test" in text.splitlines()[0]
    assert "no passive device" in " ".join(text.split())
    assert text.count("0.3500 (met)") == 14 and "0.4636 (met)" in text
    assert misses == []


@pytest.mark.parametrize("cold_sf, study_ss, gap, expected", [
    (0.6001, 0.35, 1.4, "retention voltage at sf"),
    (0.4636, "a transfer curve rises", 1.4, "retention at ss, -40 degC, 1.8 V not free of gmin"),
    (0.4636, 0.3449, 1.4, "retention at ss, -40 degC, 1.8 V not free of gmin"),
    (0.4636, 0.35, 10.1, "sweep against bisection")])
def test_each_kind_of_miss_is_listed(cold_sf, study_ss, gap, expected):
    _, misses = report("crossings-test", *results(cold_sf, study_ss, gap))
    assert len(misses) == 1 and expected in misses[0]
