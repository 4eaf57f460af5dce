import importlib.util
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


# whole runs
def test_clean_run_reads_the_last_count_and_both_slacks():
    folder = CASES / "clean"
    result = flow.figures(folder, folder)
    assert result == {"route_violations": 0, "setup_slack_ns": 349.39, "hold_slack_ns": 0.22}


def test_violations_and_the_worst_hold_of_two_path_groups():
    folder = CASES / "violations"
    result = flow.figures(folder, folder)
    assert result["route_violations"] == 2
    assert result["setup_slack_ns"] == 349.39
    assert result["hold_slack_ns"] == -0.05


@pytest.mark.parametrize("missing", ["5_2_route.log", "5_route_drc.rpt", "6_finish.rpt", "6_report.json",
                                     "5_2_route.json"])
def test_a_missing_report_raises(tmp_path, missing):
    folder = copy_case("clean", tmp_path)
    (folder / missing).unlink()
    with pytest.raises(flow.FlowError, match="no such report|no step logs"):
        flow.figures(folder, folder)


def test_a_metric_that_disagrees_with_the_report_raises(tmp_path):
    folder = copy_case("clean", tmp_path)
    text = (folder / "6_report.json").read_text().replace("349.39", "349.20")
    (folder / "6_report.json").write_text(text)
    with pytest.raises(flow.FlowError, match="setup__ws"):
        flow.figures(folder, folder)


def test_garbled_metrics_raise(tmp_path):
    folder = copy_case("clean", tmp_path)
    (folder / "6_report.json").write_text('{"finish__timing__setup__ws": 349.39,')
    with pytest.raises(flow.FlowError):
        flow.figures(folder, folder)


def test_a_constraint_that_the_timer_refused_raises(tmp_path):
    folder = copy_case("clean", tmp_path)
    shutil.copy(CASES / "unknown_clock_1_synth.log", folder / "1_synth.log")
    with pytest.raises(flow.FlowError, match="STA-0138"):
        flow.figures(folder, folder)


# routing
def test_a_drc_report_with_an_entry_cut_short_raises():
    text = (CASES / "garbled_5_route_drc.rpt").read_text()
    log = (CASES / "violations" / "5_2_route.log").read_text()
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.route_violations(log, text)


def test_a_drc_report_that_disagrees_with_the_log_raises():
    text = (CASES / "violations" / "5_route_drc.rpt").read_text()
    log = (CASES / "clean" / "5_2_route.log").read_text()
    with pytest.raises(flow.FlowError, match="lists 2 violations and the log 0"):
        flow.route_violations(log, text)


def test_a_log_with_no_count_raises():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


# timing
def test_a_truncated_finish_report_raises():
    with pytest.raises(flow.FlowError):
        flow.slacks((CASES / "truncated_6_finish.rpt").read_text())


def test_a_setup_slack_that_is_no_number_raises():
    text = (CASES / "clean" / "6_finish.rpt").read_text().replace("worst slack max 349.39", "worst slack max INF")
    with pytest.raises(flow.FlowError, match="worst setup slack"):
        flow.slacks(text)


def test_a_hold_section_without_paths_raises():
    text = (CASES / "clean" / "6_finish.rpt").read_text().replace("0.22   slack (MET)", "No paths found.")
    with pytest.raises(flow.FlowError, match="no finite hold slack"):
        flow.slacks(text)
