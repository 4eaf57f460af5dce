import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "logic_bench.py"

spec = importlib.util.spec_from_file_location("logic_bench_script", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

BENCH_LOG = """logic_bench: d is 01000, expected 00111, at 2500.0 ns (vin 0.6812 V)
checks = 1722
codes_covered = 32
failures = 1
benches/logic_bench.sv:176: $finish called at 861500000 (1ps)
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
    assert logic_bench.read_figures(BENCH_LOG, NAMES) == {"checks": 1722, "codes_covered": 32, "failures": 1}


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


def test_a_bench_that_missed_a_code_has_not_run():
    figures = {"checks": 1722, "codes_covered": 31, "failures": 0, "reset_samples": 1632,
               "reset_releases": 224, "near_edge_releases": 140, "unknown_outputs": 0}
    with pytest.raises(logic_bench.BenchError, match="31 of the 32 codes"):
        logic_bench.judge(figures)
    figures["codes_covered"] = 32
    logic_bench.judge(figures)
