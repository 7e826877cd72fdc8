from pathlib import Path

import pytest

from sahclk import flow

CASES = Path(__file__).parent / "cases" / "flow"


def test_corner_slack_reads_each_corner_by_name():
    # Figures in ps so that a 1 ps slip shows at any tolerance
    for name in ("corner_slack.rpt", "corner_slack_fast_first.rpt"):
        slack = flow.corner_slack(CASES / name)
        assert list(slack) == ["slow", "cold", "fast"]
        assert [round(value * 1e3) for value in slack["slow"]] == [1234, 150], name
        assert [round(value * 1e3) for value in slack["cold"]] == [876, 210], name
        assert [round(value * 1e3) for value in slack["fast"]] == [5678, 42], name


def test_slow_rows_take_the_worse_temperature_for_each_check():
    # Cold has the worse setup and hot the worse hold in one case, the other way round in the other
    assert [round(value * 1e3) for value in flow.slowest(flow.corner_slack(CASES / "corner_slack.rpt"))] == [876, 150]
    assert [round(value * 1e3) for value in flow.slowest(flow.corner_slack(CASES / "corner_slack_hot_worse.rpt"))] == [500, 90]


@pytest.mark.parametrize("name", ["corner_slack_no_fast.rpt", "corner_slack_no_cold.rpt", "corner_slack_garbled.rpt",
                                  "corner_slack_unconstrained.rpt", "corner_slack_twice.rpt", "absent.rpt"])
def test_corner_slack_fails_on_a_bad_report(name):
    with pytest.raises(flow.FlowReportError):
        flow.corner_slack(CASES / name)


def test_corner_power_reads_the_total_of_each_corner():
    for name in ("finish.rpt", "finish_fast_first.rpt"):
        power = flow.corner_power(CASES / name)
        # In uW; the other section's Total line (0.999 W) must not be read
        assert round(power["slow"] * 1e6) == 1010, name
        assert round(power["cold"] * 1e6) == 870, name
        assert round(power["fast"] * 1e6) == 1490, name


@pytest.mark.parametrize("name", ["finish_no_power.rpt", "finish_no_fast.rpt", "finish_garbled.rpt", "absent.rpt"])
def test_corner_power_fails_on_a_bad_report(name):
    with pytest.raises(flow.FlowReportError):
        flow.corner_power(CASES / name)


def test_route_violations_counts():
    assert flow.route_violations(CASES / "route_clean.json") == 0
    assert flow.route_violations(CASES / "route_three.json") == 3
    assert flow.route_violations(CASES / "route_two_antennas.json") == 2


@pytest.mark.parametrize("name", ["route_no_count.json", "route_no_antenna_count.json", "route_null.json", "route_fraction.json",
                                  "route_truncated.json", "absent.json"])
def test_route_violations_fail_on_a_bad_metric(name):
    with pytest.raises(flow.FlowReportError):
        flow.route_violations(CASES / name)


def test_bench_reads_a_whole_work_folder(tmp_path):
    import importlib.util

    spec = importlib.util.spec_from_file_location("flow_bench", Path(__file__).parents[1] / "benches" / "flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    reports, logs = tmp_path / "reports" / bench.DESIGN, tmp_path / "logs" / bench.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text((CASES / "corner_slack_fast_first.rpt").read_text())
    (reports / "6_finish.rpt").write_text((CASES / "finish.rpt").read_text())
    (logs / "5_2_route.json").write_text((CASES / "route_three.json").read_text())
    (logs / "6_report.json").write_text('{"finish__design__instance__area": 14686.6, '
                                        '"finish__design__instance__count__stdcell": 1984}')
    figures = bench.figures(tmp_path)
    assert figures["route_violations"] == 3
    assert round(figures["setup_slack_slow_ns"] * 1e3) == 876
    assert round(figures["hold_slack_slow_ns"] * 1e3) == 150
    assert round(figures["setup_slack_slow_library_ns"] * 1e3) == 1234
    assert round(figures["hold_slack_fast_ns"] * 1e3) == 42
    assert round(figures["logic_power_fast_mw"] * 1e3) == 1490
    assert figures["logic_cells"] == 1984
    (logs / "6_report.json").write_text('{"finish__design__instance__area": 14686.6}')
    with pytest.raises(flow.FlowReportError):
        bench.figures(tmp_path)
