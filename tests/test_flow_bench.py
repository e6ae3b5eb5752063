import json
from pathlib import Path

import pytest

from unazca import flow_bench

CASES = Path(__file__).parent / "cases"


def metrics(**changes):
    texts = {stage: (CASES / f"flow_{stage}").read_text() for stage in flow_bench.VIOLATIONS}
    for key, value in changes.items():
        stage = next(stage for stage, keys in flow_bench.VIOLATIONS.items() if key in keys)
        values = json.loads(texts[stage])
        values[key] = value
        texts[stage] = json.dumps(values)
    return texts


def drc_report(markers=0):
    item = ("  <item>\n   <category>'met1.2'</category>\n   <cell>unazca_ctrl</cell>\n"
            "   <multiplicity>1</multiplicity>\n  </item>\n")
    return (CASES / "flow_drc_clean.lyrdb").read_text().replace(" <items>\n", " <items>\n" + item * markers)


def slack_log(setup, hold):
    return f"Found 0 unannotated drivers.\nworst slack max {setup}\nworst slack min {hold}\n"


# violations

def test_clean_run_has_no_violations():
    assert flow_bench.count_violations(metrics(), drc_report()) == 0


def test_every_count_adds_once():
    texts = metrics(detailedroute__route__drc_errors=3, detailedroute__antenna__violating__nets=20,
                    finish__timing__drv__max_slew=100, finish__timing__drv__max_cap=1000,
                    finish__timing__drv__max_fanout=10000)
    assert flow_bench.count_violations(texts, drc_report(2)) == 11125


def test_drc_markers_are_counted():
    assert flow_bench.count_drc_items(drc_report(3)) == 3


@pytest.mark.parametrize("text", [
    "",
    "DRC not supported on this platform\n",
    drc_report()[:300],
    drc_report().replace("<top-cell>unazca_ctrl</top-cell>", "<top-cell>gcd</top-cell>"),
    drc_report().replace(" <items>\n </items>\n", ""),
])
def test_missing_or_garbled_drc_report_fails(text):
    with pytest.raises(ValueError):
        flow_bench.count_drc_items(text)


def test_drc_report_without_rules_fails():
    text = drc_report()
    start, end = text.index(" <categories>"), text.index(" </categories>\n <cells>")
    with pytest.raises(ValueError):
        flow_bench.count_drc_items(text[:start] + " <categories>\n" + text[end:])


def test_iteration_counts_are_not_the_result():
    texts = metrics()
    values = json.loads(texts["5_2_route.json"])
    assert values["detailedroute__route__drc_errors__iter:0"] > 0
    assert flow_bench.count_violations(texts, drc_report()) == 0


def test_missing_stage_fails():
    texts = metrics()
    del texts["5_2_route.json"]
    with pytest.raises(ValueError):
        flow_bench.count_violations(texts, drc_report())


def test_missing_count_fails():
    texts = metrics()
    values = json.loads(texts["6_report.json"])
    del values["finish__timing__drv__max_cap"]
    texts["6_report.json"] = json.dumps(values)
    with pytest.raises(ValueError):
        flow_bench.count_violations(texts, drc_report())


@pytest.mark.parametrize("value", [None, "0", 0.0, -1, True])
def test_count_that_is_not_a_count_fails(value):
    with pytest.raises(ValueError):
        flow_bench.count_violations(metrics(detailedroute__route__drc_errors=value), drc_report())


def test_garbled_metrics_fail():
    texts = metrics()
    texts["5_2_route.json"] = texts["5_2_route.json"][:40]
    with pytest.raises(ValueError):
        flow_bench.count_violations(texts, drc_report())


# slack

def test_logged_slow_corner():
    # the hold check from HALT binds, not the half-cycle setup paths
    text = (CASES / "flow_slack_ss_n40C_1v60.log").read_text()
    assert flow_bench.worst_slack(text) == pytest.approx(0.7090, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    assert flow_bench.worst_slack(slack_log("-1.2500", "0.3000")) == pytest.approx(-1.25, abs=1e-9)
    assert flow_bench.worst_slack(slack_log("392.6491", "-0.0400")) == pytest.approx(-0.04, abs=1e-9)


@pytest.mark.parametrize("setup, hold, worst", [("0.3000", "0.2000", 0.2), ("0.2000", "0.3000", 0.2)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert flow_bench.worst_slack(slack_log(setup, hold)) == pytest.approx(worst, abs=1e-9)


def test_line_order_does_not_matter():
    text = "worst slack min 0.6000\nworst slack max 0.5000\n"
    assert flow_bench.worst_slack(text) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 392.6491\n",
    "worst slack min 0.4909\n",
    "worst slack max 392.6491\nworst slack min 0.49O9\n",
    "worst slack max INF\nworst slack min 0.4909\n",
    "worst slack max 1e+30\nworst slack min 0.4909\n",
    "worst slack max 392.6491\nworst slack min 0.4909\nworst slack min 0.5000\n",
    "slack: Error: 6_final.spef line 1, syntax error\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        flow_bench.worst_slack(text)


# running

def test_failing_tool_fails(tmp_path):
    with pytest.raises(RuntimeError):
        flow_bench.run(["false"], tmp_path / "run.log", 1, None)


def test_tool_past_its_time_fails(tmp_path):
    with pytest.raises(RuntimeError):
        flow_bench.run(["sleep", "5"], tmp_path / "run.log", 0.01, None)


def test_no_figure_without_the_flow_results(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench, "run_flow", lambda work: None)
    with pytest.raises((OSError, ValueError)):
        flow_bench.main()
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("reverse", [False, True])
def test_each_corner_reports_its_worst_library(tmp_path, monkeypatch, capsys, reverse):
    logs = tmp_path / f"logs/sky130hd/{flow_bench.DESIGN}/base"
    logs.mkdir(parents=True)
    for stage in flow_bench.VIOLATIONS:
        (logs / stage).write_text((CASES / f"flow_{stage}").read_text())
    reports = tmp_path / f"reports/sky130hd/{flow_bench.DESIGN}/base"
    reports.mkdir(parents=True)
    (reports / "6_drc.lyrdb").write_text(drc_report())
    slacks = {}
    for corner, values in {"slow": [0.7, -0.3], "fast": [0.2, 0.45]}.items():
        libraries = flow_bench.CORNERS[corner]
        slacks.update(zip(libraries, values[::-1] if reverse else values))

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow_bench, "run_flow", lambda work: None)
    monkeypatch.setattr(flow_bench, "slack", lambda work, library, results: slacks[library])
    flow_bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["violations = 0", "slack_slow_ns = -0.3000", "slack_fast_ns = 0.2000"]
