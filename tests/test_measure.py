import os

import pytest

from measure import decode, kick, offset, overrange, ramp, rate
from measure.wrdata import MeasureError, read

CASES = os.path.join(os.path.dirname(__file__), "cases")


def load(name, required):
    return read(os.path.join(CASES, name), required)


def faster(data, factor):
    """The record with its time axis shrunk, as if every source ran factor times faster."""
    return {name: values / factor if name == "time" else values.copy() for name, values in data.items()}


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


def test_ramp_at_five_times_the_clock():
    # 200 ns periods; the edge spikes keep their charge per period in the shrunk record
    result = ramp.analyse(faster(load("ramp_clean.txt", ramp.REQUIRED), 5), warmup=2)
    assert result["conversions"] == 64
    assert result["missing_codes"] == 0
    assert result["code_errors"] == 0
    assert result["power_uw"] == pytest.approx(26.3, abs=0.01)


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


def test_kick_at_four_times_the_clock():
    result = kick.analyse(faster(load("kick_first.txt", kick.REQUIRED), 4), **KICK_ARGS)
    assert result["decision_ns"] == pytest.approx(25.0 / 4, abs=0.02)
    assert result["kick_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["step_mv"] == pytest.approx(4.0, abs=0.01)
    assert result["regen_kick_mv"] == pytest.approx(9.0, abs=0.01)
    assert result["gap_ns"] == pytest.approx(1.2 / 4, abs=0.01)
    assert result["skew_ns"] == pytest.approx(0.8 / 4, abs=0.01)


def test_kick_no_decision_before_clk_falls_is_a_penalty_at_four_times_the_clock():
    # Slice 1 stays undecided through the high phase of conversion 2. The next conversion's
    # decision, one 250 ns period later, must not be taken for it.
    data = faster(load("kick_first.txt", kick.REQUIRED), 4)
    _, edges = kick.sampling_edges(data)
    undecided = (data["time"] >= edges[2]) & (data["time"] < edges[3])
    data["v(xadc.xarray.xs1.outp)"][undecided] = 0.0
    data["v(xadc.xarray.xs1.outm)"][undecided] = 0.0
    result = kick.analyse(data, **KICK_ARGS)
    assert result["decision_ns"] == kick.PENALTY_NS
    assert result["regen_kick_mv"] == kick.PENALTY_MV


def test_kick_needs_clk_to_fall_after_every_judged_edge():
    data = load("kick_first.txt", kick.REQUIRED)
    _, edges = kick.sampling_edges(data)
    cut = data["time"] < edges[-1] + 100e-9
    with pytest.raises(MeasureError):
        kick.analyse({name: values[cut] for name, values in data.items()}, **KICK_ARGS)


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


# rate sweep table
RAMP_FIGURES = "conversions = 160\nmissing_codes = 0\ncode_errors = 0\npower_uw = 20.0\n"
KICK_FIGURES = "decision_ns = 20.0\nkick_mv = 1.0\nstep_mv = 1.0\ngap_ns = 2.0\n"
RATE_CORNERS = {"slow_cold": 'process = "ss"\nvdd = 1.62\ntemp = 0\nres = "high"\ncap = "high"',
                "fast_hot": 'process = "ff"\nvdd = 1.98\ntemp = 70\nres = "low"\ncap = "low"'}


def rate_sweep(tmp_path, changed):
    """Three rates at both corners, each run's figures as above unless changed[(bench, corner)] says otherwise."""
    text = ['include = "signoff/risa.toml"']
    for mhz in (1, 2, 3):
        for base, settings in RATE_CORNERS.items():
            corner = f"{base}_{mhz}mhz"
            text.append(f'[[corner]]\nname = "{corner}"\n{settings}\n'
                        f'params = {{vrefh = 1.3, vrefl = 0.5, tclk = {1e-6 / mhz}}}')
            for bench, figures in (("ramp", RAMP_FIGURES), ("kick", KICK_FIGURES)):
                figures = changed.get((bench, corner), figures)
                if figures is not None:
                    folder = tmp_path / "runs" / "spec" / bench / corner
                    folder.mkdir(parents=True)
                    (folder / "post.log").write_text(figures)
    configuration = tmp_path / "rate.toml"
    configuration.write_text("\n".join(text) + "\n")
    return rate.table(str(tmp_path / "runs"), str(configuration), "make rate-sweep", "commit 0000000")


def test_rate_highest_rate_needs_every_slower_rate(tmp_path):
    # 2 MHz misses the step row at fast_hot and 3 MHz passes, which does not count
    text, failed_runs = rate_sweep(tmp_path, {("kick", "fast_hot_2mhz"): KICK_FIGURES.replace("step_mv = 1.0", "step_mv = 2.6")})
    assert failed_runs == 0
    assert "| 2 | fast_hot | 160 | 0 | 0 | 20.00 | 1.00 | 2.60 | 20.0 | 2.00 | no: step 2.6 mV |" in text
    assert "| 3 | fast_hot | 160 | 0 | 0 | 20.00 | 1.00 | 1.00 | 20.0 | 2.00 | yes |" in text
    assert "with every slower rate: 1 MHz" in text


def test_rate_missing_code_and_too_few_conversions_fail(tmp_path):
    text, _ = rate_sweep(tmp_path, {("ramp", "slow_cold_1mhz"): RAMP_FIGURES.replace("missing_codes = 0", "missing_codes = 1"),
                                    ("ramp", "fast_hot_1mhz"): RAMP_FIGURES.replace("conversions = 160", "conversions = 95")})
    assert "no: no_missing_codes 1" in text
    assert "no: conversions 95" in text
    assert "The slowest rate already fails" in text


def test_rate_run_without_figures_fails(tmp_path):
    text, failed_runs = rate_sweep(tmp_path, {("kick", "slow_cold_3mhz"): None,
                                              ("ramp", "fast_hot_3mhz"): "measurement failed\n"})
    assert failed_runs == 2
    assert "| 3 | slow_cold | 160 | 0 | 0 | 20.00 | none | none | none | none | no: no kick figures |" in text
    assert "no: no ramp figures" in text
    assert "with every slower rate: 2 MHz" in text
