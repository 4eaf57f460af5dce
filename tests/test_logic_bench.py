import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench_script", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

BENCH_LOG = """logic_bench: d is 8, expected 7, at 2500.000 ns (vin 0.6812 V, load 5)
checks = 10558
codes_covered = 32
failures = 1
power_downs = 122
near_edge_power_downs = 76
benches/logic_bench.sv:285: $finish called at 2700500000 (1ps)
"""

NAMES = logic_bench.BENCHES["logic_bench"]


# parameter file
def test_trip_points_are_monotonic_and_within_the_offset_of_their_taps():
    trips = logic_bench.trip_points()
    assert len(trips) == 31
    for k, trip in enumerate(trips, start=1):
        assert abs(trip - (0.5 + k * 0.025)) <= logic_bench.OFFSET_V
    assert trips == logic_bench.trip_points()


def test_parameter_file_has_every_key_the_model_reads():
    words = [line.split() for line in logic_bench.parameters().splitlines()]
    keys = {fields[0] for fields in words}
    assert keys == set(logic_bench.TIMING) | {"tap", "trip"}
    assert sorted(int(fields[1]) for fields in words if fields[0] == "trip") == list(range(1, 32))
    assert dict((fields[0], float(fields[1])) for fields in words if len(fields) == 2)["noise_v"] == 0.0


# figures
def test_figures_of_a_bench_log():
    assert logic_bench.read_figures(BENCH_LOG, NAMES) == {"checks": 10558, "codes_covered": 32, "failures": 1,
                                                          "power_downs": 122, "near_edge_power_downs": 76}


def test_a_log_that_stopped_early_raises():
    text = BENCH_LOG.replace("failures = 1\n", "")
    with pytest.raises(logic_bench.BenchError, match="no line for failures"):
        logic_bench.read_figures(text, NAMES)


def test_a_figure_printed_twice_raises():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.read_figures(BENCH_LOG + "failures = 0\n", NAMES)


def test_a_figure_that_is_no_integer_raises():
    with pytest.raises(logic_bench.BenchError, match="not an integer"):
        logic_bench.read_figures(BENCH_LOG.replace("failures = 1", "failures = x"), NAMES)


FIGURES = {"checks": 10558, "codes_covered": 32, "failures": 0, "power_downs": 122, "near_edge_power_downs": 76,
           "reset_samples": 2758, "reset_releases": 424, "near_edge_releases": 272, "unknown_outputs": 0,
           "reset_checks": 1701, "reset_failures": 0}


def test_a_bench_that_missed_a_code_has_not_run():
    figures = dict(FIGURES, codes_covered=31)
    with pytest.raises(logic_bench.BenchError, match="31 of the 32 codes"):
        logic_bench.judge(figures)
    logic_bench.judge(FIGURES)


def test_a_bench_without_pd_near_an_edge_has_not_run():
    with pytest.raises(logic_bench.BenchError, match="pd was never released"):
        logic_bench.judge(dict(FIGURES, near_edge_power_downs=0))


def test_a_reset_test_that_checked_no_load_has_not_run():
    with pytest.raises(logic_bench.BenchError, match="no check"):
        logic_bench.judge(dict(FIGURES, reset_checks=0))


def test_failures_count_both_testbenches():
    printed = logic_bench.combine(dict(FIGURES, failures=2, reset_failures=3))
    assert printed["failures"] == 5
    assert printed["bench_failures"] == 2
    assert printed["reset_failures"] == 3


def test_parameter_file_gives_the_ladder_a_recovery():
    words = dict(line.split() for line in logic_bench.parameters().splitlines() if len(line.split()) == 2)
    assert float(words["ladder_tau_s"]) > 0
    assert float(words["vrefl"]) == logic_bench.VREFL
