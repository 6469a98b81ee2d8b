# =============================================================================
#  test_flow.py      flow figures from made-up work folders
# =============================================================================
import json
from pathlib import Path

import pytest

from felpre import flow

CASES = Path(__file__).parent / "cases"
RULE = "=" * 74
LINE = "-" * 74


def path_text(slack, corner):
    return (f"Startpoint: a\nEndpoint: b\nPath Group: clk\nPath Type: min\nCorner: {corner}\n\n"
            f"{LINE}\n                                 {slack:5.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


def finish_report(setup, holds):
    parts = [("finish report_worst_slack", f"worst slack max {setup:.2f}\n"),
             ("finish report_checks -path_delay min", "".join(path_text(slack, corner) for slack, corner in holds)),
             ("finish report_checks -path_delay max", path_text(setup, "slow"))]
    for corner in flow.CORNERS:
        parts.append((f"finish {corner} report_checks -path_delay max", path_text(setup + (corner != "slow") * 2.0, corner)))
        parts.append((f"finish {corner} report_checks -path_delay min",
                      "".join(path_text(slack, where) for slack, where in holds if where == corner)))
    return "".join(f"\n{RULE}\n{title}\n{LINE}\n{body}" for title, body in parts)


def work_folder(root, setup=77.2158, hold=0.157462, drc=0, antenna=0, slew=0, holds=None, drop=None, listed=None, report=None):
    logs, reports = flow.folders(root)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}
    final = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold, "finish__timing__drv__max_slew": slew,
             "finish__timing__drv__max_cap": 0, "finish__timing__drv__max_fanout": 0}
    for metrics in (route, final):
        metrics.pop(drop, None)
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))
    entries = drc if listed is None else listed
    (reports / "5_route_drc.rpt").write_text("".join(f"violation type: Short\n\tsrcs: net{index} net{index + 1}\n" for index in range(entries)))
    holds = holds if holds is not None else [(round(hold, 2), "fast"), (0.21, "fast"), (0.34, "slow")]
    text = finish_report(setup, holds) if report is None else (CASES / report).read_text()
    (reports / "6_finish.rpt").write_text(text)
    return root


def test_known_answer(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == 77.2158
    assert values["hold_slack_ns"] == 0.157462


def test_negative_slack_keeps_its_sign(tmp_path):
    values = flow.figures(work_folder(tmp_path, setup=-1.25, hold=-0.031, holds=[(-0.03, "fast"), (0.4, "slow")]))
    assert values["setup_slack_ns"] == -1.25
    assert values["hold_slack_ns"] == -0.031


def test_violations_add_up(tmp_path):
    assert flow.figures(work_folder(tmp_path, drc=3, antenna=1, slew=2))["violations"] == 6


@pytest.mark.parametrize("holds", [[(0.16, "fast"), (0.50, "slow")], [(0.50, "slow"), (0.16, "fast")]])
def test_hold_check_takes_the_least_path_in_either_order(tmp_path, holds):
    assert flow.figures(work_folder(tmp_path, hold=0.157, holds=holds))["hold_slack_ns"] == 0.157


def test_report_disagreeing_with_metric_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="hold"):
        flow.figures(work_folder(tmp_path, hold=0.157, holds=[(0.5, "fast"), (0.6, "slow")]))


def test_one_corner_only_fails(tmp_path):
    root = work_folder(tmp_path)
    report = flow.folders(root)[1] / "6_finish.rpt"
    report.write_text(report.read_text().replace("Corner: slow", "Corner: fast"))
    with pytest.raises(flow.FlowError, match="slow"):
        flow.figures(root)


@pytest.mark.parametrize("drop", ["finish__timing__setup__ws", "finish__timing__hold__ws", "detailedroute__route__drc_errors"])
def test_missing_metric_fails(tmp_path, drop):
    with pytest.raises(flow.FlowError, match=drop):
        flow.figures(work_folder(tmp_path, drop=drop))


def test_missing_report_fails(tmp_path):
    root = work_folder(tmp_path)
    (flow.folders(root)[1] / "6_finish.rpt").unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(root)


def test_garbled_metrics_fail(tmp_path):
    root = work_folder(tmp_path)
    (flow.folders(root)[0] / "6_report.json").write_text('{"finish__timing__setup__ws": 77.2')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(root)


def test_slack_that_is_not_a_number_fails(tmp_path):
    root = work_folder(tmp_path)
    path = flow.folders(root)[0] / "6_report.json"
    path.write_text(path.read_text().replace("77.2158", '"N/A"'))
    with pytest.raises(flow.FlowError, match="setup"):
        flow.figures(root)


def test_drc_report_and_metric_must_agree(tmp_path):
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.figures(work_folder(tmp_path, drc=0, listed=2))


def test_main_prints_figures_or_fails(tmp_path, capsys):
    assert flow.main([str(work_folder(tmp_path / "good"))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"violations": "0", "setup_slack_ns": "77.2158", "hold_slack_ns": "0.1575"}
    assert flow.main([str(tmp_path / "empty")]) == 1
    assert not [line for line in capsys.readouterr().out.splitlines() if " = " in line]


# -----------------------------------------------------------------------------
#  Reports of the flow itself
# -----------------------------------------------------------------------------

def test_each_corner_from_its_own_sections(tmp_path):
    values = flow.figures(work_folder(tmp_path, report="flow_finish.rpt"))
    assert values["corners"] == {"slow": {"setup": 77.22, "hold": 0.34}, "fast": {"setup": 79.07, "hold": 0.16}}
    assert values["setup_slack_ns"] == 77.2158
    assert values["hold_slack_ns"] == 0.157462


@pytest.mark.parametrize("report, message", [("flow_slow_only.rpt", "no setup section for the fast corner"),
                                             ("flow_all_slow.rpt", "labels the fast corner"),
                                             ("flow_garbled_slack.rpt", "1 slacks for 2 hold paths at the fast"),
                                             ("flow_cut_short.rpt", "1 slacks for 2 hold paths at the fast")])
def test_report_with_a_corner_missing_or_garbled_fails(tmp_path, report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(work_folder(tmp_path, report=report))


@pytest.mark.parametrize("hold", [0.34, 0.05])
def test_corner_sections_must_agree_with_the_metric(tmp_path, hold):
    with pytest.raises(flow.FlowError, match="worst hold slack"):
        flow.figures(work_folder(tmp_path, hold=hold, report="flow_finish.rpt"))


@pytest.mark.parametrize("holds", [[(0.16, "fast"), (0.30, "slow")], [(0.30, "slow"), (0.16, "fast")],
                                   [(0.30, "fast"), (0.16, "slow")]])
def test_least_hold_over_the_corners_in_either_order(tmp_path, holds):
    values = flow.figures(work_folder(tmp_path, hold=0.157, holds=holds))
    assert min(slacks["hold"] for slacks in values["corners"].values()) == 0.16
