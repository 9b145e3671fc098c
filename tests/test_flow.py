# ----------------------------------------------------------------------------
# test_flow.py  routed violations and slacks from flow reports
# ----------------------------------------------------------------------------
import json

import pytest

from tinycapratio import flow


def drc_line(number):
    return f"[INFO DRT-0199]   Number of violations = {number}."


def antenna_line(number):
    return f"[INFO ANT-0002] Found {number} net violations."


def drc_entry(index):
    return f"violation type: Short\n  srcs: net{index} net{index + 1}\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


def write_route(folder, log_lines, entries, drc_errors, antenna_nets, metrics=None):
    (folder / "5_2_route.log").write_text("\n".join(log_lines) + "\n")
    (folder / "5_route_drc.rpt").write_text("".join(drc_entry(index) for index in range(entries)))
    if metrics is None:
        metrics = {flow.DRC_METRIC: drc_errors, flow.ANTENNA_METRIC: antenna_nets}
    (folder / "5_2_route.json").write_text(json.dumps(metrics))
    return [folder / "5_2_route.log", folder / "5_route_drc.rpt", folder / "5_2_route.json"]


def write_final(folder, cells=594, taps=133, area=9864.46):
    path = folder / "6_report.json"
    path.write_text(json.dumps({flow.CELLS_METRIC: cells, flow.TAPS_METRIC: taps, flow.CORE_METRIC: area}))
    return path


def arguments(paths, setup, hold):
    route_log, drc_report, metrics = paths
    final = write_final(route_log.parent)
    return ["--route-log", str(route_log), "--drc-report", str(drc_report), "--metrics", str(metrics),
            "--final-metrics", str(final), "--setup", str(setup), "--hold", str(hold)]


def write_timing(folder, name, *lines):
    path = folder / name
    path.write_text("Startpoint: rst_n (input port clocked by clk)\n" + "\n".join(lines) + "\n")
    return path


# Known answers

def test_last_iteration_and_antenna_add_up(tmp_path):
    paths = write_route(tmp_path, [drc_line(151), drc_line(106), antenna_line(4), drc_line(3), antenna_line(2)],
                        entries=3, drc_errors=3, antenna_nets=2)
    assert flow.route_violations(*paths) == (3, 2)


@pytest.mark.parametrize("first, second", [(7, 2), (2, 7)])
def test_last_count_wins_in_either_order(tmp_path, first, second):
    paths = write_route(tmp_path, [drc_line(first), drc_line(second), antenna_line(first), antenna_line(second)],
                        entries=second, drc_errors=second, antenna_nets=second)
    assert flow.route_violations(*paths) == (second, second)


def test_clean_route_prints_figures(tmp_path, capsys):
    paths = write_route(tmp_path, [drc_line(56), drc_line(0), antenna_line(0)], entries=0, drc_errors=0, antenna_nets=0)
    setup = write_timing(tmp_path, "slow.log", "worst slack max -0.170")
    hold = write_timing(tmp_path, "fast.log", "worst slack min 0.159")
    assert flow.main(arguments(paths, setup, hold)) == 0
    printed = capsys.readouterr().out
    assert "violations = 0\n" in printed
    assert "setup_slack_ns = -0.170\n" in printed
    assert "hold_slack_ns = 0.159\n" in printed
    assert "461 cells and 133 taps on 9864 um2 of core" in printed


@pytest.mark.parametrize("cells, taps, area, words", [
    (594, "133", 9864.46, "not a count"),
    (594, 133, None, "not a size"),
    (100, 133, 9864.46, "133 taps among 100 cells"),
])
def test_unreadable_size_fails(tmp_path, cells, taps, area, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.layout_size(write_final(tmp_path, cells, taps, area))


def test_setup_and_hold_lines_are_not_swapped(tmp_path):
    log = write_timing(tmp_path, "both.log", "worst slack min 0.250", "worst slack max 1.500")
    assert flow.worst_slack(log, "max") == 1.5
    assert flow.worst_slack(log, "min") == 0.25


# Reports that cannot be read

def test_missing_drc_report_fails(tmp_path):
    paths = write_route(tmp_path, [drc_line(0), antenna_line(0)], entries=0, drc_errors=0, antenna_nets=0)
    paths[1].unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_violations(*paths)


@pytest.mark.parametrize("lines, words", [
    ([antenna_line(0)], "violation count"),
    ([drc_line(0)], "antenna check"),
    ([drc_line("many"), antenna_line(0)], "cannot read the count"),
])
def test_route_log_without_counts_fails(tmp_path, lines, words):
    paths = write_route(tmp_path, lines, entries=0, drc_errors=0, antenna_nets=0)
    with pytest.raises(flow.FlowError, match=words):
        flow.route_violations(*paths)


@pytest.mark.parametrize("entries, metrics, words", [
    (2, None, "DRC counts disagree"),
    (0, {flow.DRC_METRIC: 0}, "no detailedroute__antenna"),
    (0, {flow.DRC_METRIC: "0", flow.ANTENNA_METRIC: 0}, "not a count"),
    (0, {flow.DRC_METRIC: 0, flow.ANTENNA_METRIC: 1}, "antenna counts disagree"),
])
def test_disagreeing_reports_fail(tmp_path, entries, metrics, words):
    paths = write_route(tmp_path, [drc_line(0), antenna_line(0)], entries=entries, drc_errors=0, antenna_nets=0,
                        metrics=metrics)
    with pytest.raises(flow.FlowError, match=words):
        flow.route_violations(*paths)


def test_garbled_metrics_fail(tmp_path):
    paths = write_route(tmp_path, [drc_line(0), antenna_line(0)], entries=0, drc_errors=0, antenna_nets=0)
    paths[2].write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.route_violations(*paths)


@pytest.mark.parametrize("lines, words", [
    ((), "0 lines"),
    (("worst slack min 0.1",), "0 lines"),
    (("worst slack max 0.1", "worst slack max 0.2"), "2 lines"),
    (("worst slack max abc",), "cannot read the slack"),
    (("worst slack max INF",), "no path was timed"),
    (("worst slack max 1e+30",), "no path was timed"),
])
def test_unreadable_slack_fails(tmp_path, lines, words):
    log = write_timing(tmp_path, "slow.log", *lines)
    with pytest.raises(flow.FlowError, match=words):
        flow.worst_slack(log, "max")


def test_missing_timing_log_exits_nonzero(tmp_path, capsys):
    paths = write_route(tmp_path, [drc_line(0), antenna_line(0)], entries=0, drc_errors=0, antenna_nets=0)
    hold = write_timing(tmp_path, "fast.log", "worst slack min 0.159")
    assert flow.main(arguments(paths, tmp_path / "slow.log", hold)) == 1
    assert "cannot read" in capsys.readouterr().err
