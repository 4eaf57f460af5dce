import os
import sys

import pytest

from measure import staircase
from measure.wrdata import MeasureError, read

CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, CASES)
from make_staircase_cases import staircase_case  # noqa: E402


def load(name):
    return read(os.path.join(CASES, name), staircase.REQUIRED)


def test_slowest_line_rising():
    result = staircase.analyse(load("staircase_clean.txt"), warmup=1)
    assert result["conversions"] == 5
    assert result["wrong_lines"] == 0
    # line 15 starts its 1 ns edge 45 ns after the sampling edge and is at 90% 0.9 ns later
    assert result["valid_ns"] == pytest.approx(45.9, abs=0.05)


def test_slowest_line_falling():
    result = staircase.analyse(load("staircase_falling.txt"), warmup=1)
    assert result["wrong_lines"] == 0
    # line 16 falls from 60 ns and is at 10% 0.9 ns later
    assert result["valid_ns"] == pytest.approx(60.9, abs=0.05)


def test_wrong_rail_is_a_penalty():
    result = staircase.analyse(load("staircase_wrong_rail.txt"), warmup=1)
    assert result["valid_ns"] == staircase.PENALTY_NS
    # lines 15 and 16 of code 15, and line 31 left half-way up in code 16
    assert result["wrong_lines"] == 3


def test_two_hot_lines_are_a_penalty():
    result = staircase.analyse(load("staircase_two_hot.txt"), warmup=1)
    assert result["valid_ns"] == staircase.PENALTY_NS
    assert result["wrong_lines"] == 3


def test_every_code_once(tmp_path):
    codes = list(range(32))
    moves = {}
    for conversion, code in enumerate(codes, start=1):
        if code:
            moves[(conversion, code)] = (20 + code, 1)
        if code > 1:
            moves[(conversion, code - 1)] = (10, 0)
    path = str(tmp_path / "staircase_full.txt")
    staircase_case(path, codes, moves)
    result = staircase.analyse(read(path, staircase.REQUIRED), warmup=1, every_code=True)
    assert result["conversions"] == 32
    assert result["wrong_lines"] == 0
    assert result["valid_ns"] == pytest.approx(51.9, abs=0.05)


def test_every_code_refuses_a_short_staircase():
    with pytest.raises(MeasureError):
        staircase.analyse(load("staircase_clean.txt"), warmup=1, every_code=True)


def test_no_conversion_after_the_warmup_fails():
    with pytest.raises(MeasureError):
        staircase.analyse(load("staircase_clean.txt"), warmup=6)


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        load("staircase_garbled.txt")


def test_missing_lines_fail():
    with pytest.raises(MeasureError):
        load("decode_clean.txt")


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        load("staircase_no_such_record.txt")

