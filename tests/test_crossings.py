# Crossings report

import pytest

from design import crossings
from design.crossings import CrossingError, judge, parse, report, settle, study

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


def hold_figures(figure=0.35, short=None, step=3.418):
    return {"drv_hold_v": figure, "drv_hold_fine_v": figure, "drv_hold_short_v": figure if short is None else short, "drv_hold_s": 10000.0,
            "drv_hold_short_s": 1000.0, "drv_hold_gap_mv": 0.0, "drv_hold_step_mv": step}


def results(cold_sf=0.4636, study_hot_ss=0.2401, gap=1.4, hold=None, hold_lower=None):
    benches = {corner: {name: 0.5 for name, *_ in crossings.FIGURES} for corner, _ in crossings.CROSSINGS}
    retention = {}
    for process in crossings.PROCESSES:
        for tag in ("cold", "hot", "nominal"):
            figure = cold_sf if (process, tag) == ("sf", "cold") else 0.35
            retention[(process, tag, "bench")] = {"drv_v": figure, "drv_gap_mv": gap if (process, tag) == ("fs", "cold") else 1.6}
            retention[(process, tag, "study")] = {"drv_v": figure}
        retention[(process, "hold", "bench")] = hold_figures(cold_sf if process == "sf" else 0.35)
        retention[(process, "hold", "study")] = hold_figures(cold_sf if process == "sf" else 0.35)
    retention[("ss", "hot", "bench")]["drv_v"] = 0.2401
    retention[("ss", "hot", "study")] = study_hot_ss if isinstance(study_hot_ss, str) else {"drv_v": study_hot_ss}
    if hold is not None:
        retention[("ss", "hold", "bench")] = hold
    if hold_lower is not None:
        retention[("ss", "hold", "study")] = hold_lower
    return benches, retention, write_results()


def write_results(pulse=None, drop=None):
    """Write figures at every crossing; pulse maps a crossing's corner to its write_pulse."""
    writes = {}
    for corner, (name, _) in crossings.WRITE_CROSSINGS:
        figures = {figure: 0.2 for figure in crossings.WRITE_FIGURES}
        figures.update(access_level_v=1.0, qb_current_ua=20.0, qb_fall_hand_ns=0.15, write1_worst_column=0,
                       write0_worst_column=5)
        if pulse and (corner, name) in pulse:
            figures["write_pulse_ns"] = pulse[(corner, name)]
        if drop:
            figures.pop(drop)
        writes[(corner, name)] = figures
    return writes


def test_the_report_names_its_run_and_every_crossing():
    text, misses = report("crossings-test", *results())
    assert "crossings-test" in text.splitlines()[0]
    assert "no passive device" in " ".join(text.split())
    assert text.count("0.3500 (met)") == 17 and "0.4636 (met)" in text
    assert "Hold transient at -40 degC" in text and "10000 s" in text
    assert misses == []


@pytest.mark.parametrize("cold_sf, study_hot_ss, gap, expected", [
    (0.6001, 0.2401, 1.4, "retention voltage at sf"),
    (0.4636, "a transfer curve rises", 1.4, "retention at ss, 125 degC, 1.62 V not free of gmin"),
    (0.4636, 0.2350, 1.4, "retention at ss, 125 degC, 1.62 V not free of gmin"),
    (0.4636, 0.2401, 10.1, "sweep against bisection, at fs, -40 degC")])
def test_each_kind_of_miss_is_listed(cold_sf, study_hot_ss, gap, expected):
    _, misses = report("crossings-test", *results(cold_sf, study_hot_ss, gap))
    print(misses)
    if cold_sf > 0.6:
        # the hold transient at sf gives the same figure and misses the limit too
        assert len(misses) == 2 and expected in misses[0] and "by hold transient at sf" in misses[1]
    else:
        assert len(misses) == 1 and expected in misses[0]


@pytest.mark.parametrize("hold, hold_lower, expected", [
    (hold_figures(0.35, short=0.35 - 0.0035), None, "the hold is too short"),
    (None, hold_figures(0.35 - 0.0035), "moves with gmin"),
    (None, hold_figures(0.35, short=0.35 + 0.0035), "hold is too short"),
    (None, "the transient stopped", "no figure at gmin"),
    (hold_figures(0.3601), hold_figures(0.3601), "10.1 mV above the DC figure")])
def test_a_cold_dc_figure_that_the_hold_does_not_settle_is_a_miss(hold, hold_lower, expected):
    _, misses = report("crossings-test", *results(hold=hold, hold_lower=hold_lower))
    print(misses)
    assert len(misses) == 1 and "retention at ss, -40 degC, 1.8 V" in misses[0] and expected in misses[0]


# the hold transient against the DC figure

@pytest.mark.parametrize("figure, settled", [(0.3599, True), (0.3601, False), (0.2500, True)])
def test_the_dc_figure_stands_up_to_10_mv_under_the_hold_transient(figure, settled):
    assert settle(0.35, hold_figures(figure), hold_figures(figure))[0] == settled


# one bisection step, 3.418 mV, and the rounding of the printed figures
INSIDE = 0.003418 + crossings.PRINTED - 1e-6
PAST = 0.003418 + crossings.PRINTED + 1e-6


@pytest.mark.parametrize("short, settled", [(0.35 - INSIDE, True), (0.35 - PAST, False),
                                            (0.35 + INSIDE, True), (0.35 + PAST, False)])
def test_a_short_hold_within_one_bisection_step_either_way(short, settled):
    assert settle(0.35, hold_figures(0.35, short), hold_figures(0.35))[0] == settled


@pytest.mark.parametrize("lower, settled", [(0.35 - INSIDE, True), (0.35 - PAST, False), (0.35 + PAST, False)])
def test_a_hold_transient_that_moves_with_gmin_settles_nothing(lower, settled):
    assert settle(0.35, hold_figures(0.35), hold_figures(lower))[0] == settled


@pytest.mark.parametrize("hold", ["the bench failed", {"drv_hold_v": 0.35}])
def test_a_missing_or_garbled_hold_result_fails(hold):
    with pytest.raises(CrossingError):
        settle(0.35, hold, hold_figures(0.35))
    with pytest.raises(CrossingError):
        settle(0.35, hold_figures(0.35), hold if isinstance(hold, dict) else {"drv_hold_v": 0.35})


def test_the_hold_result_line_is_read():
    line = ("drv_hold ss temp=-40.0: drv_hold_v=0.279, drv_hold_fine_v=0.279, drv_hold_short_v=0.279, drv_hold_s=10000, "
            "drv_hold_short_s=1000, drv_hold_gap_mv=0, drv_hold_step_mv=3.418\n")
    figures = parse("drv_hold", "ss", line)
    assert figures["drv_hold_v"] == 0.279 and figures["drv_hold_s"] == 10000
    assert settle(0.3508, figures, figures) == (True, "the DC figure stands, 71.8 mV above the hold transient")


# the array write

FS_COLD = ("fs", "-40 degC, 1.62 V")
SS_HOT = ("ss", "125 degC, 1.62 V")


@pytest.mark.parametrize("pulse, listed", [(0.5, False), (0.5001, True)])
def test_a_write_pulse_just_inside_and_just_past_the_limit(pulse, listed):
    benches, retention, _ = results()
    text, misses = report("crossings-test", benches, retention, write_results({FS_COLD: pulse}))
    assert "Array write" in text and "fs, -40 degC, 1.62 V" in text
    assert misses == (["write_pulse at fs, -40 degC, 1.62 V: 0.5001 ns, limit 0.5 ns"] if listed else [])


def test_every_crossing_over_the_limit_is_listed_in_order():
    benches, retention, _ = results()
    _, misses = report("crossings-test", benches, retention, write_results({FS_COLD: 3.6, SS_HOT: 0.6}))
    assert [miss.split(":")[0] for miss in misses] == ["write_pulse at ss, 125 degC, 1.62 V",
                                                      "write_pulse at fs, -40 degC, 1.62 V"]


@pytest.mark.parametrize("drop", ["write_pulse_ns", "write_pulse_quiet_ns", "write1_worst_column", "qb_fall_hand_ns"])
def test_a_write_run_missing_a_figure_fails(drop):
    benches, retention, _ = results()
    with pytest.raises(CrossingError, match=f"no {drop}"):
        report("crossings-test", benches, retention, write_results(drop=drop))


def test_a_crossing_without_a_write_run_fails():
    benches, retention, writes = results()
    del writes[FS_COLD]
    with pytest.raises(CrossingError, match="no run"):
        report("crossings-test", benches, retention, writes)


def test_the_write_result_line_at_a_crossing_is_read():
    line = ("write fs temp=-40.0 vdd=1.62: write_pulse_ns=3.6484, write1_pulse_ns=3.6484, write0_pulse_ns=0.098242, "
            "write_interval_ps=7.8125, w0_release_ns=1.0762, qb_fall_ns=2.5251, write_step_ps=10\n")
    assert parse("write", "fs", line)["write_pulse_ns"] == 3.6484


def test_the_crossing_tags_differ():
    tags = [crossings.crossing_tag(options) for _, (_, options) in crossings.WRITE_CROSSINGS]
    assert tags == ["temp-40", "temp125_vdd1p62", "temp125_vdd1p62", "temp-40_vdd1p62"]


def test_a_crossing_without_a_hand_estimate_is_reported_with_its_reason():
    benches, retention, writes = results()
    for figure in crossings.HAND_FIGURES:
        del writes[FS_COLD][figure]
    writes[FS_COLD]["hand"] = "the current from QB is -0.629 uA with Q at 0.776 V: the pull-down does not win"
    text, misses = report("crossings-test", benches, retention, writes)
    assert "none (see below)" in text and "- fs, -40 degC, 1.62 V: the current from QB is -0.629 uA" in text
    assert misses == []


def test_a_failed_write_bench_at_a_crossing_fails(monkeypatch):
    def run(run_name, bench, corner, options, tag, config):
        if bench == "write" and corner == "fs":
            raise CrossingError("write at fs: the command of bench write exited with 1: error: no pulse writes")
        return {"write_pulse_ns": 0.2} if bench == "write" else {"qb_fall_hand_ns": 0.1}
    monkeypatch.setattr(crossings, "run_bench", run)
    with pytest.raises(CrossingError, match="no pulse writes"):
        crossings.write_runs("crossings-test", 2)


def test_a_failed_hand_estimate_at_a_crossing_keeps_its_reason(monkeypatch):
    def run(run_name, bench, corner, options, tag, config):
        if bench == "write_hand" and corner == "fs":
            raise CrossingError("write_hand at fs: the post of bench write_hand exited with 1: error: the current "
                                "from QB is -0.629 uA; see build/x/post.log")
        return {"write_pulse_ns": 0.2} if bench == "write" else {"qb_fall_hand_ns": 0.1}
    monkeypatch.setattr(crossings, "run_bench", run)
    writes = crossings.write_runs("crossings-test", 2)
    assert writes[FS_COLD]["hand"] == "the current from QB is -0.629 uA"
    assert writes[FS_COLD]["write_pulse_ns"] == 0.2
