import pytest

from leed import flow

SLACK_REPORT = """\
slow setup 78.8554
slow hold 1.4124
fast setup 79.6037
fast hold 0.3098
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 97 violations.
[INFO DRT-0199]   Number of violations = 148.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 3rd guides tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def slack_report(slow_setup, fast_setup, slow_hold, fast_hold):
    return f"slow setup {slow_setup}\nfast setup {fast_setup}\nslow hold {slow_hold}\nfast hold {fast_hold}\n"


def test_known_report_gives_its_numbers():
    slack = flow.parse_corner_slack(SLACK_REPORT)
    assert slack["slow", "setup"] == pytest.approx(78.8554)
    assert slack["fast", "hold"] == pytest.approx(0.3098)
    assert flow.figure_lines(slack, 0) == [
        "setup_slack_ns = 78.8554",
        "hold_slack_ns = 0.3098",
        "setup_slack_slow_ns = 78.8554",
        "setup_slack_fast_ns = 79.6037",
        "hold_slack_slow_ns = 1.4124",
        "hold_slack_fast_ns = 0.3098",
        "route_violations = 0",
    ]


@pytest.mark.parametrize("slow, fast", [(2.5, 7.0), (7.0, 2.5), (-0.2, 0.1), (0.1, -0.2)])
def test_worst_of_either_corner(slow, fast):
    slack = flow.parse_corner_slack(slack_report(slow, fast, slow / 10, fast / 10))
    assert flow.worst_slack(slack, "setup") == pytest.approx(min(slow, fast))
    assert flow.worst_slack(slack, "hold") == pytest.approx(min(slow, fast) / 10)


@pytest.mark.parametrize("text", [
    "",
    "slow setup 78.8\nslow hold 1.4\nfast setup 79.6\n",
    SLACK_REPORT.replace("0.3098", "n/a"),
    SLACK_REPORT.replace("0.3098", "nan"),
    SLACK_REPORT.replace("fast hold 0.3098", "fast hold 1000000000000000019884624838656.0000"),
    SLACK_REPORT.replace("fast hold", "typical hold"),
    SLACK_REPORT + "slow setup 12.0\n",
    "worst slack max 8.86\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slack(text)


def test_last_router_count_is_taken():
    assert flow.parse_route_violations(ROUTE_LOG) == 0
    assert flow.parse_route_violations(ROUTE_LOG.replace("violations = 0.", "violations = 3.")) == 3


@pytest.mark.parametrize("text", ["", ROUTE_LOG.replace("= 0.", "= many."), "    Completing 100% with 0 violations.\n"])
def test_missing_or_garbled_route_count_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(text)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_figures(tmp_path)

    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(SLACK_REPORT)
    with pytest.raises(flow.FlowError, match="5_2_route.log is missing"):
        flow.read_figures(tmp_path)

    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    slack, violations = flow.read_figures(tmp_path)
    assert violations == 0
    assert flow.worst_slack(slack, "hold") == pytest.approx(0.3098)


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("finish:\n\t@echo stopped in routing; exit 2\n")
    with pytest.raises(flow.FlowError, match="status 2"):
        flow.run_flow(tmp_path / "work")
