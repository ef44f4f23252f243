import importlib.util
import json
import os
import pathlib

import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow_bench = load("flow_bench", ROOT / "benches" / "flow_timing.py")
logic_current = load("logic_current", ROOT / "benches" / "logic_current.py")


# slack reports

def test_slacks_read_from_the_timing_log():
    slow = flow_bench.read_slacks((CASES / "flow_timing_slow.log").read_text())
    fast = flow_bench.read_slacks((CASES / "flow_timing_fast.log").read_text())
    assert slow == {"setup": 18.6989, "hold": 0.5391}
    assert fast == {"setup": 19.5482, "hold": 0.1413}


def test_negative_slack_keeps_its_sign():
    text = "worst slack max -0.2500\nworst slack min -0.0310\n"
    assert flow_bench.read_slacks(text) == {"setup": -0.25, "hold": -0.031}


def test_setup_and_hold_lines_kept_apart():
    text = "worst slack min 0.1000\nworst slack max 400.0000\n"
    assert flow_bench.read_slacks(text) == {"setup": 400.0, "hold": 0.1}


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 18.6989\n",
    "worst slack min 0.5391\n",
    "worst slack max 18.6989\nworst slack max 18.6989\nworst slack min 0.5391\n",
    "worst slack max abc\nworst slack min 0.5391\n",
    "worst slack max 18.6989\nworst slack min \n",
    "worst slack max INF\nworst slack min 0.5391\n",
    "worst slack max 1e+30\nworst slack min 0.5391\n",
    "worst slack max 18.6989\nworst slack min -1e+30\n",
    "Error: timing.tcl, 3 ORD-0007\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_slacks(text)


# worst of the corners

CORNER_SLACKS = (
    ("slow", {"setup": 18.7, "hold": 0.54}),
    ("fast", {"setup": 19.5, "hold": 0.14}),
)


@pytest.mark.parametrize("order", [CORNER_SLACKS, CORNER_SLACKS[::-1]])
def test_worst_slack_taken_over_both_corners(order):
    assert flow_bench.worst(dict(order)) == {"setup": 18.7, "hold": 0.14}


def test_no_corner_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst({})


# route violations

def test_final_route_violations_read():
    text = (CASES / "flow_route.json").read_text()
    assert flow_bench.read_route_violations(text) == 0


def test_remaining_route_violations_counted():
    metrics = json.loads((CASES / "flow_route.json").read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    assert flow_bench.read_route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    '{"detailedroute__route__drc_errors__iter:3": 0}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0.5}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": false}',
    '{"detailedroute__route__drc_errors": null}',
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read_route_violations(text)


# freshness of the flow's results

def test_missing_result_fails(tmp_path):
    source = tmp_path / "veedaz_ctrl.sv"
    source.write_text("")
    with pytest.raises(flow_bench.BenchError, match="missing"):
        flow_bench.check_fresh(tmp_path / "6_final.odb", [source])


def test_stale_result_fails(tmp_path):
    result = tmp_path / "6_final.odb"
    source = tmp_path / "veedaz_ctrl.sv"
    result.write_text("")
    source.write_text("")
    os.utime(result, (1000, 1000))
    os.utime(source, (2000, 2000))
    with pytest.raises(flow_bench.BenchError, match="older"):
        flow_bench.check_fresh(result, [source])
    os.utime(result, (3000, 3000))
    flow_bench.check_fresh(result, [source])


def test_bench_fails_without_a_routed_database(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "DATABASE", tmp_path / "6_final.odb")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.measure(tmp_path)


# logic current

RUN_LOG = "ivdd                =  -1.061230e-05 from=  1.300000e-05 to=  1.900000e-05\nivdd_ua = 10.6123\nirail_ua = 4.0812\n"


def test_logic_power_read():
    power = logic_current.read_logic_power((CASES / "flow_power.rpt").read_text())
    assert power == pytest.approx(3.2888e-06, rel=1e-6)


def test_logic_and_macro_current():
    report = (CASES / "flow_power.rpt").read_text()
    logic_ua, macro_ua = logic_current.currents(report, RUN_LOG)
    assert logic_ua == pytest.approx(3.2888 / 1.8, rel=1e-6)
    assert macro_ua == pytest.approx(10.6123 + 3.2888 / 1.8, rel=1e-6)


TOTAL = "Total                2.4740e-06 8.1387e-07 9.3630e-10 3.2888e-06 100.0%"


def report_with(old, new):
    text = (CASES / "flow_power.rpt").read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text", [
    "",
    report_with("library sky130_fd_sc_hd__tt_025C_1v80", "library sky130_fd_sc_hd__ss_100C_1v60"),
    report_with("library sky130_fd_sc_hd__tt_025C_1v80\n", ""),
    report_with("Group                  Internal", "Group Internal Power"),
    report_with(TOTAL, TOTAL.replace("3.2888e-06", "6.5776e-06")),
    report_with(TOTAL, TOTAL.replace(" 3.2888e-06", "")),
    report_with(TOTAL, TOTAL.replace("2.4740e-06", "nan")),
    report_with(TOTAL, TOTAL + "\n" + TOTAL),
])
def test_missing_or_garbled_power_report_fails(text):
    with pytest.raises(logic_current.BenchError):
        logic_current.read_logic_power(text)


@pytest.mark.parametrize("text", [
    "",
    "ivdd = -1.06e-05\n",
    "ivdd_ua = \n",
    "ivdd_ua = fail\n",
    "ivdd_ua = 10.6\nivdd_ua = 10.6\n",
])
def test_missing_or_garbled_run_log_fails(text):
    report = (CASES / "flow_power.rpt").read_text()
    with pytest.raises(logic_current.BenchError):
        logic_current.currents(report, text)


def test_other_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(RUN_LOG)
    assert logic_current.main() == 1
    assert "logic_ua" not in capsys.readouterr().out
