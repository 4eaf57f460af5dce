import os

import pytest

from measure import decode, kick, offset, overrange, ramp
from measure.wrdata import MeasureError, read

CASES = os.path.join(os.path.dirname(__file__), "cases")


def load(name, required):
    return read(os.path.join(CASES, name), required)


# ramp
def test_ramp_clean_record_has_every_code_and_the_known_power():
    result = ramp.analyse(load("ramp_clean.txt", ramp.REQUIRED), warmup=2)
    assert result["conversions"] == 64
    assert result["missing_codes"] == 0
    assert result["code_errors"] == 0
    # 18 uW steady plus 1.8 uW of edge spikes from vdd and 6.5 uW from vrefh are delivered;
    # vrefl sinks 2.5 uW, which counts in the dissipation only
    assert result["power_uw"] == pytest.approx(26.3, abs=0.01)
    assert result["dissipation_uw"] == pytest.approx(23.8, abs=0.01)
    assert result["ladder_uw"] == pytest.approx(4.0, abs=0.01)


def test_ramp_power_drops_whichever_reference_sinks():
    # vrefh sinks 6.5 uW and vrefl delivers 2.5 uW, the clean record's currents reversed
    result = ramp.analyse(load("ramp_vrefh_sinks.txt", ramp.REQUIRED), warmup=2)
    assert result["power_uw"] == pytest.approx(22.3, abs=0.01)
    assert result["dissipation_uw"] == pytest.approx(15.8, abs=0.01)
    assert result["ladder_uw"] == pytest.approx(-4.0, abs=0.01)


def test_ramp_counts_a_missing_code_that_is_only_one_off():
    result = ramp.analyse(load("ramp_missing.txt", ramp.REQUIRED), warmup=2)
    assert result["missing_codes"] == 1
    assert result["code_errors"] == 0


def test_ramp_counts_a_conversion_two_codes_off():
    result = ramp.analyse(load("ramp_error.txt", ramp.REQUIRED), warmup=2)
    assert result["code_errors"] == 1
    assert result["missing_codes"] == 0


def test_ramp_catches_swapped_output_bits():
    result = ramp.analyse(load("ramp_swapped_bits.txt", ramp.REQUIRED), warmup=2)
    assert result["code_errors"] > 10


def test_ramp_counts_every_conversion_while_valid_is_low():
    result = ramp.analyse(load("ramp_valid_low.txt", ramp.REQUIRED), warmup=2)
    assert result["code_errors"] == 64
    assert result["missing_codes"] == 32


def test_ideal_code_edges_and_clipping():
    assert ramp.ideal_codes(0.5 + 0.025 * 7 + 1e-6, 0.5, 1.3) == 7
    assert ramp.ideal_codes(0.5 + 0.025 * 7 - 1e-6, 0.5, 1.3) == 6
    assert ramp.ideal_codes(0.2, 0.5, 1.3) == 0
    assert ramp.ideal_codes(1.5, 0.5, 1.3) == 31


# overrange, on the ramp records read as 32 levels of two conversions
LEVELS = [round(0.5 + 0.025 * (code + 0.25), 5) for code in range(32)]


def test_overrange_code_of_each_level():
    table = ramp.analyse(load("ramp_clean.txt", ramp.REQUIRED), warmup=2)["table"]
    result = overrange.codes_at_levels(table, LEVELS, per_level=2)
    assert result["code_at_0v50625"] == 0
    assert result["code_at_0v80625"] == 12
    assert result["code_at_1v28125"] == 31


def test_overrange_disagreeing_conversions_are_a_penalty():
    table = ramp.analyse(load("ramp_error.txt", ramp.REQUIRED), warmup=2)["table"]
    result = overrange.codes_at_levels(table, LEVELS, per_level=2)
    assert result["code_at_1v00625"] == overrange.PENALTY_CODE
    assert result["code_at_0v98125"] == 19


def test_overrange_codes_while_valid_is_low_are_a_penalty():
    table = ramp.analyse(load("ramp_valid_low.txt", ramp.REQUIRED), warmup=2)["table"]
    result = overrange.codes_at_levels(table, LEVELS, per_level=2)
    assert set(result.values()) == {overrange.PENALTY_CODE}


def test_overrange_needs_every_level():
    table = ramp.analyse(load("ramp_clean.txt", ramp.REQUIRED), warmup=2)["table"]
    with pytest.raises(MeasureError):
        overrange.codes_at_levels(table, LEVELS[:31], per_level=2)


# kick
KICK_ARGS = dict(levels=[1.5, 15.5], warmup=1, per_level=2)


def test_kick_worst_values_in_one_order():
    result = kick.analyse(load("kick_first.txt", kick.REQUIRED), **KICK_ARGS)
    assert result["decision_ns"] == pytest.approx(25.0, abs=0.05)
    # held errors are read where the comparator clock crosses half the supply
    assert result["kick_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["step_mv"] == pytest.approx(4.0, abs=0.01)
    # held error plus the regeneration kick, read where the outputs have split
    assert result["regen_kick_mv"] == pytest.approx(9.0, abs=0.01)
    # track_b at 90% 1.8 ns and clk_n at 3.0 ns in conversion 2
    assert result["gap_ns"] == pytest.approx(1.2, abs=0.01)
    # clk_n at 2.8 ns and clk_p at 3.6 ns in conversion 4
    assert result["skew_ns"] == pytest.approx(0.8, abs=0.01)


def test_kick_worst_values_in_the_other_order():
    result = kick.analyse(load("kick_second.txt", kick.REQUIRED), **KICK_ARGS)
    assert result["decision_ns"] == pytest.approx(25.0, abs=0.05)
    assert result["kick_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["step_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["regen_kick_mv"] == pytest.approx(9.0, abs=0.01)
    assert result["gap_ns"] == pytest.approx(1.2, abs=0.01)
    assert result["skew_ns"] == pytest.approx(0.8, abs=0.01)


def test_kick_comparator_clock_that_never_moves_is_a_penalty():
    result = kick.analyse(load("kick_stuck_clock.txt", kick.REQUIRED), **KICK_ARGS)
    assert result["gap_ns"] == -kick.PENALTY_NS
    assert result["skew_ns"] == kick.PENALTY_NS
    assert result["kick_mv"] == kick.PENALTY_MV


def test_kick_wrong_decision_is_a_penalty():
    result = kick.analyse(load("kick_wrong_sign.txt", kick.REQUIRED), **KICK_ARGS)
    assert result["decision_ns"] == kick.PENALTY_NS


def test_kick_needs_a_level_near_a_probed_tap():
    with pytest.raises(MeasureError):
        kick.analyse(load("kick_first.txt", kick.REQUIRED), levels=[5.5, 8.5], warmup=1, per_level=2)


# decode
def test_decode_slowest_line_in_either_order():
    for name in ("decode_clean.txt", "decode_reversed.txt"):
        result = decode.analyse(load(name, decode.REQUIRED), warmup=1)
        assert result["conversions"] == 3
        # the slowest line starts its 1 ns edge 45 ns after the sampling edge and is at 90% 0.9 ns later
        assert result["valid_ns"] == pytest.approx(45.9, abs=0.05)


def test_decode_wrong_rail_is_a_penalty():
    result = decode.analyse(load("decode_wrong_rail.txt", decode.REQUIRED), warmup=1)
    assert result["valid_ns"] == decode.PENALTY_NS


def test_decode_two_hot_lines_is_a_penalty():
    result = decode.analyse(load("decode_two_hot.txt", decode.REQUIRED), warmup=1)
    assert result["valid_ns"] == decode.PENALTY_NS


def test_decode_line_13_left_high_is_a_penalty():
    result = decode.analyse(load("decode_line13_stuck.txt", decode.REQUIRED), warmup=1)
    assert result["valid_ns"] == decode.PENALTY_NS
    # the penalty is charged to line 13 alone, so a run shows which lines went wrong
    assert result["lines_ns"][13] == decode.PENALTY_NS
    assert max(result["lines_ns"][k] for k in (14, 15, 16, 17)) < 100


# offset
def test_offset_signs_and_sizes():
    result = offset.analyse(load("offset_clean.txt", offset.REQUIRED), warmup=2)
    # trips 0.8531, 0.8772, 0.8981 and 0.9210 V against taps 0.85, 0.875, 0.9 and 0.925 V,
    # found to within the last 0.625 mV step
    assert result["slice14_mv"] == pytest.approx(3.1, abs=0.32)
    assert result["pmos_mv"] == pytest.approx(2.2, abs=0.32)
    assert result["nmos_mv"] == pytest.approx(-1.9, abs=0.32)
    assert result["slice17_mv"] == pytest.approx(-4.0, abs=0.32)


def test_offset_zero_above_a_one_is_a_penalty():
    result = offset.analyse(load("offset_overlap.txt", offset.REQUIRED), warmup=2)
    assert result["nmos_mv"] == offset.PENALTY_MV
    assert result["pmos_mv"] == pytest.approx(2.2, abs=0.32)


def test_offset_trip_outside_the_search_is_a_penalty():
    result = offset.analyse(load("offset_outside.txt", offset.REQUIRED), warmup=2)
    assert result["slice17_mv"] == offset.PENALTY_MV
    assert result["slice14_mv"] == pytest.approx(3.1, abs=0.32)


def test_offset_end_slices():
    data = load("offset_ends.txt", offset.required(offset.ENDS))
    result = offset.analyse(data, warmup=2, slices=offset.ENDS)
    # trips 0.5227 and 1.2781 V against taps 0.525 and 1.275 V
    assert result["slice1_mv"] == pytest.approx(-2.3, abs=0.2)
    assert result["slice31_mv"] == pytest.approx(3.1, abs=0.2)


# bad input
def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read(os.path.join(CASES, "no_such_record.txt"))


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        load("ramp_garbled.txt", ramp.REQUIRED)


def test_missing_vector_fails():
    with pytest.raises(MeasureError):
        load("decode_clean.txt", ramp.REQUIRED)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        read(str(path))
