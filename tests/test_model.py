import math
import os

import numpy as np
import pytest

from measure import linearity, trips
from measure.wrdata import MeasureError
from model import blocks

CASES = os.path.join(os.path.dirname(__file__), "cases")
VREFL, VREFH = 0.5, 1.3
LSB = (VREFH - VREFL) / 32
STEP = LSB / 64
RAMP_CONVERSIONS = 2177 + 3
SINE_CONVERSIONS = 4096 + 3


def ramp_levels(name):
    _, codes = linearity.read_codes(os.path.join(CASES, name), RAMP_CONVERSIONS, warmup=3)
    return linearity.transition_levels(VREFL - LSB, STEP, codes)


# transition levels, DNL and INL
def test_ideal_ramp_has_no_dnl_or_inl():
    levels = ramp_levels("model_ramp_ideal.txt")
    assert levels == pytest.approx(VREFL + LSB * np.arange(1, 32), abs=STEP)
    dnl, inl, lsb = linearity.dnl_inl(levels)
    assert lsb == pytest.approx(LSB, rel=1e-3)
    assert np.max(np.abs(dnl)) < 1 / 32
    assert np.max(np.abs(inl)) < 1 / 32


def test_one_transition_moved_up_by_0_4_lsb():
    dnl, inl, _ = linearity.dnl_inl(ramp_levels("model_ramp_moved.txt"))
    # code 15 widens and code 16 narrows; INL peaks at transition 16
    assert dnl[14] == pytest.approx(0.4, abs=1 / 32)
    assert dnl[15] == pytest.approx(-0.4, abs=1 / 32)
    assert np.max(np.abs(np.delete(dnl, [14, 15]))) < 1 / 32
    assert inl[15] == pytest.approx(0.4, abs=1 / 32)
    assert np.argmax(np.abs(inl)) == 15


def test_endpoint_line_takes_out_a_gain_error():
    dnl, inl, lsb = linearity.dnl_inl(ramp_levels("model_ramp_gain.txt"))
    assert lsb == pytest.approx(1.05 * LSB, rel=1e-3)
    assert np.max(np.abs(dnl)) < 1 / 32
    assert np.max(np.abs(inl)) < 1 / 32


def test_inl_is_zero_at_both_ends_by_definition():
    levels = VREFL + LSB * np.arange(1, 32) + 0.003 * np.sin(np.arange(31))
    _, inl, _ = linearity.dnl_inl(levels)
    assert inl[0] == 0
    assert inl[-1] == pytest.approx(0, abs=1e-12)


def test_a_ramp_that_misses_an_end_code_raises():
    _, codes = linearity.read_codes(os.path.join(CASES, "model_ramp_ideal.txt"), RAMP_CONVERSIONS, warmup=3)
    with pytest.raises(MeasureError, match="code 0"):
        linearity.transition_levels(VREFL - LSB, STEP, codes[200:])
    with pytest.raises(MeasureError, match="code 31"):
        linearity.transition_levels(VREFL - LSB, STEP, codes[:-200])


def test_fewer_or_reversed_levels_raise():
    with pytest.raises(MeasureError):
        linearity.dnl_inl(np.arange(30))
    with pytest.raises(MeasureError):
        linearity.dnl_inl(np.arange(31)[::-1])


# code records that must not give a figure
def test_missing_record_raises():
    with pytest.raises(MeasureError, match="no such file"):
        linearity.read_codes(os.path.join(CASES, "model_ramp_absent.txt"), RAMP_CONVERSIONS, warmup=3)


def test_garbled_record_raises():
    with pytest.raises(MeasureError, match="unparsed"):
        linearity.read_codes(os.path.join(CASES, "model_ramp_garbled.txt"), RAMP_CONVERSIONS, warmup=3)


def test_valid_low_after_the_warmup_raises():
    with pytest.raises(MeasureError, match="valid"):
        linearity.read_codes(os.path.join(CASES, "model_ramp_valid_low.txt"), RAMP_CONVERSIONS, warmup=3)


def test_unknown_code_after_the_warmup_raises():
    with pytest.raises(MeasureError, match="unknown"):
        linearity.read_codes(os.path.join(CASES, "model_ramp_ideal.txt"), RAMP_CONVERSIONS, warmup=0)


def test_short_record_raises():
    with pytest.raises(MeasureError, match="expected"):
        linearity.read_codes(os.path.join(CASES, "model_ramp_ideal.txt"), RAMP_CONVERSIONS + 1, warmup=3)


def test_record_without_its_header_raises(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1 0.5 0 1\n2 0.5 0 1\n")
    with pytest.raises(MeasureError, match="header"):
        linearity.read_codes(str(path), 2, warmup=0)


# SNDR
def test_ideal_quantiser_sndr_matches_a_sine_fit_and_theory():
    _, codes = linearity.read_codes(os.path.join(CASES, "model_sine_ideal.txt"), SINE_CONVERSIONS, warmup=3)
    sndr = linearity.sndr_db(codes, 2039)

    # least-squares sine at the known frequency, and the power of what it leaves
    index = np.arange(codes.size)
    phase = 2 * np.pi * 2039 / 4096 * index
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(codes.size)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ fit
    assert sndr == pytest.approx(10 * np.log10((fit[0] ** 2 + fit[1] ** 2) / 2 / np.mean(residual ** 2)), abs=1e-6)

    # 6.02 N + 1.76 dB at full scale, less 0.18 dB for an amplitude of 0.98 of full scale
    assert sndr == pytest.approx(6.02 * 5 + 1.76 + 20 * math.log10(0.98), abs=0.5)


def test_a_moved_transition_costs_sndr():
    _, ideal = linearity.read_codes(os.path.join(CASES, "model_sine_ideal.txt"), SINE_CONVERSIONS, warmup=3)
    _, moved = linearity.read_codes(os.path.join(CASES, "model_sine_moved.txt"), SINE_CONVERSIONS, warmup=3)
    assert linearity.sndr_db(moved, 2039) < linearity.sndr_db(ideal, 2039) - 0.1


def test_sndr_of_a_sine_sampled_exactly_at_known_power():
    # a sine of 6.5 codes amplitude plus a tone of 0.5 code at another bin: 22.3 dB
    count, cycles, other = 4096, 1021, 333
    index = np.arange(count)
    record = 16 + 6.5 * np.sin(2 * np.pi * cycles * index / count) + 0.5 * np.sin(2 * np.pi * other * index / count)
    assert linearity.sndr_db(record, cycles) == pytest.approx(20 * math.log10(6.5 / 0.5), abs=1e-9)


def test_incoherent_or_flat_records_raise():
    _, codes = linearity.read_codes(os.path.join(CASES, "model_sine_ideal.txt"), SINE_CONVERSIONS, warmup=3)
    with pytest.raises(MeasureError, match="coherent"):
        linearity.sndr_db(codes, 2048)
    with pytest.raises(MeasureError, match="coherent"):
        linearity.sndr_db(codes, 2038)
    with pytest.raises(MeasureError, match="no power"):
        linearity.sndr_db(np.full(4096, 16), 2039)


# block measures
def test_decision_fit_recovers_t0_and_tau():
    vdd, t0, tau = 1.8, 5e-9, 0.8e-9
    overdrives = np.geomspace(0.7e-3, 20e-3, 12)
    samples = [(3, sign * od, t0 + tau * math.log(vdd / od)) for od in overdrives for sign in (1, -1)]
    samples.append((3, 0.1e-3, 1.0))
    fit_t0, fit_tau, points, rms = trips.fit_decision(samples, vdd, 0.6e-3)
    assert fit_t0 == pytest.approx(t0, rel=1e-6)
    assert fit_tau == pytest.approx(tau, rel=1e-6)
    assert points == 24
    assert rms < 1e-15


def test_decision_fit_is_not_misled_by_slow_slices_with_large_overdrives():
    # slice 15 is twice as slow as slice 1 and has the largest overdrives; tau is 0.8 ns in both
    vdd, tau = 1.8, 0.8e-9
    samples = [(1, od, 4e-9 + tau * math.log(vdd / od)) for od in (0.8e-3, 1.5e-3, 3e-3)]
    samples += [(15, od, 12e-9 + tau * math.log(vdd / od)) for od in (5e-3, 10e-3, 20e-3)]
    fit_t0, fit_tau, points, rms = trips.fit_decision(samples, vdd, 0.6e-3)
    assert fit_tau == pytest.approx(tau, rel=1e-6)
    assert fit_t0 == pytest.approx(8e-9, rel=1e-6)
    assert rms < 1e-15
    # a single line through the same points would slope the wrong way
    slope, _ = np.polyfit([math.log(vdd / abs(od)) for _, od, _ in samples], [d for _, _, d in samples], 1)
    assert slope < 0


def test_decision_fit_needs_enough_spread_points():
    with pytest.raises(MeasureError, match="only"):
        trips.fit_decision([(1, 5e-3, 6e-9)] * 4, 1.8, 0.6e-3)
    with pytest.raises(MeasureError, match="span too little"):
        trips.fit_decision([(k, 5e-3 + k * 1e-5, 6e-9) for k in range(8)], 1.8, 0.6e-3)
    with pytest.raises(MeasureError, match="grow"):
        trips.fit_decision([(1, od, od * 1e-6) for od in np.geomspace(1e-3, 20e-3, 8)], 1.8, 0.6e-3)


def test_settling_fit_recovers_the_time_constant():
    time = np.arange(0, 200e-9, 0.5e-9)
    hold = 1.2 - 0.6 * np.exp(-time / 10e-9)
    assert blocks.settling_fit(time, hold, 0.0, 200e-9) == pytest.approx(10e-9, rel=1e-3)


def test_settling_fit_takes_the_last_approach_after_charge_sharing():
    # a fast dip away from the input, then the approach with a 10 ns time constant
    time = np.arange(0, 300e-9, 0.25e-9)
    dip = 0.4 * np.exp(-time / 1e-9) * (1 - np.exp(-time / 0.3e-9))
    hold = 1.2 - 0.6 * np.exp(-time / 10e-9) - dip
    assert np.min(hold) < hold[0]
    assert blocks.settling_fit(time, hold, 0.0, 300e-9) == pytest.approx(10e-9, rel=0.01)


def test_settling_fit_needs_a_settling_node():
    time = np.arange(0, 200e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        blocks.settling_fit(time, np.where(time < 50e-9, 0.6, 1.2), 0.0, 200e-9)


CORE = """* cells
.subckt risa_midscale vin tap13 tap17 track track_b clk_n clk_p sel18 selb18 t14 tb14
+ onehot14 onehot15 onehot16 onehot17 vdd vss
X1 vin xs14_xsamplevin_series vss sky130_fd_pr__res_high_po_0p69 l=5.3
X2 xs15_xsamplevin_series vin vss sky130_fd_pr__res_high_po_0p69 l=5.3
X3 vin xs16_xsamplevin_series vss sky130_fd_pr__res_high_po_0p69 l=5.3
X4 vin xs17_xsamplevin_series vss sky130_fd_pr__res_high_po_0p69 l=5.3
X5 tap14 xs14_xsampletap_series vss sky130_fd_pr__res_high_po_0p69 l=5.3
Cw1 vin xs14_xsamplevin_series 3.4e-17
.ends
"""


def test_split_core_gives_each_vin_resistor_its_own_port():
    text = blocks.split_core(CORE)
    assert text.startswith(".subckt risa_midscale_split vin tap13 tap17 track track_b clk_n clk_p sel18 selb18 "
                           "t14 tb14 onehot14 onehot15 onehot16 onehot17 vdd vss vin14 vin15 vin16 vin17\n")
    assert "X1 vin14 xs14_xsamplevin_series vss" in text
    assert "X2 xs15_xsamplevin_series vin15 vss" in text
    assert "X4 vin17 xs17_xsamplevin_series" in text
    # the tap resistor and the wiring capacitance stay where they were
    assert "X5 tap14 xs14_xsampletap_series" in text
    assert "Cw1 vin xs14_xsamplevin_series" in text


def test_split_core_raises_when_a_slice_is_not_found():
    with pytest.raises(MeasureError, match="not 14 to 17"):
        blocks.split_core(CORE.replace("X4 vin xs17", "X4 vinx xs17"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        blocks.split_core(CORE.replace("risa_midscale", "other"))


SLICES = """* cells
.subckt risa_slice_p_low vin below tap track track_b clk_p sel selb t tb onehot vdd vss
X0 xcomparator_latchp xcomparator_latchm xcomparator_dp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
.ends
.subckt risa_slice_n vin below tap track track_b clk_n sel selb t tb onehot vdd vss
X0 xcomparator_latchp xcomparator_latchm xcomparator_dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
"""


def test_extracted_slices_are_told_from_schematic_ones():
    assert blocks.extracted_slices(SLICES) is True
    schematic = SLICES.replace("X0 xcomparator_latchp", "xcomparator outp outm")
    assert blocks.extracted_slices(schematic) is False


def test_one_extracted_slice_kind_beside_a_schematic_one_fails():
    # the NMOS slice as a schematic, the PMOS one extracted
    mixed = SLICES.replace("X0 xcomparator_latchp xcomparator_latchm xcomparator_dp vss", "xcomparator outp outm vss")
    with pytest.raises(MeasureError, match="one slice kind"):
        blocks.extracted_slices(mixed)
    with pytest.raises(MeasureError, match="no subcircuit"):
        blocks.extracted_slices(SLICES.replace("risa_slice_n", "other"))


def test_spice_values_with_scale_suffixes():
    assert blocks.spice_value("60f") == pytest.approx(60e-15)
    assert blocks.spice_value("1.5meg") == pytest.approx(1.5e6)
    assert blocks.spice_value("31k") == pytest.approx(31e3)
    assert blocks.spice_value("2") == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        blocks.spice_value("60 fF")


def test_noise_figures_must_be_printed_once_and_positive():
    assert blocks.printed("ktc_p_total = 1.36e-04\n", "ktc_p_total") == pytest.approx(1.36e-4)
    with pytest.raises(MeasureError):
        blocks.printed("nothing here\n", "ktc_p_total")
    with pytest.raises(MeasureError):
        blocks.printed("ktc_p_total = nan\n", "ktc_p_total")


# block runs kept and read back between benches of one sign-off

STUB_NGSPICE = """#!/bin/sh
# stands in for ngspice: counts its runs and writes a data file beside the deck
echo run >> "$STUB_COUNT"
echo "data of $(basename "$2")" > "$(dirname "$2")/stub0.txt"
echo "Circuit: stub"
"""


def block_run(tmp_path, monkeypatch, bench, netlist_body, name="trips"):
    """A Run in a fresh folder of its own, as signoff gives each bench, with the stub ngspice."""
    folder = tmp_path / bench
    folder.mkdir()
    (folder / "header.spice").write_text("* typical\n.option seed=1\n.temp 27\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{netlist_body}\n")
    for key, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.spice",
                       "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_VREFH": "1.3", "SIGNOFF_VREFL": "0.5", "SIGNOFF_CORNER": "typical"}.items():
        monkeypatch.setenv(key, str(value))
    run = blocks.Run()
    deck = f"* a block run\n.include {run.header}\n.include {run.netlist}\n.end\n"
    return run, run.simulate(name, deck)


@pytest.fixture
def stub(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(STUB_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STUB_COUNT", str(tmp_path / "count"))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setattr(blocks, "BLOCK_RUNS", str(tmp_path / "block_runs"))
    return tmp_path


def runs(stub):
    return len((stub / "count").read_text().split())


def test_a_twin_block_run_is_read_back(stub, monkeypatch, capsys):
    first, text = block_run(stub, monkeypatch, "model", "r1 a b 1k")
    second, twin_text = block_run(stub, monkeypatch, "agreement", "r1 a b 1k")
    assert runs(stub) == 1
    assert twin_text == text and "Circuit: stub" in text
    assert (stub / "agreement" / "stub0.txt").read_text() == "data of trips.sp\n"
    assert second.cpu_s["trips"] == 0.0
    assert "read back" in capsys.readouterr().err


def test_another_netlist_or_corner_is_simulated_again(stub, monkeypatch):
    block_run(stub, monkeypatch, "model", "r1 a b 1k")
    block_run(stub, monkeypatch, "agreement", "r1 a b 2k")
    assert runs(stub) == 2
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_hot")
    folder = stub / "other"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    run = blocks.Run()
    run.simulate("trips", f"* a block run\n.include {stub / 'model' / 'header.spice'}\n"
                          f".include {stub / 'model' / 'cells.spice'}\n.end\n")
    assert runs(stub) == 3


def test_a_failed_block_run_is_not_kept(stub, monkeypatch):
    (stub / "tools" / "ngspice").write_text(STUB_NGSPICE + 'echo "Error: stub failure"\n')
    for bench in ("model", "agreement"):
        with pytest.raises(MeasureError, match="ngspice trips: Error"):
            block_run(stub, monkeypatch, bench, "r1 a b 1k")
    assert runs(stub) == 2


def test_a_missing_included_file_raises(stub, monkeypatch):
    folder = stub / "lone"
    folder.mkdir()
    for key, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "h", "SIGNOFF_NETLIST": folder / "n",
                       "SIGNOFF_VDD": "1.8", "SIGNOFF_VREFH": "1.3", "SIGNOFF_VREFL": "0.5"}.items():
        monkeypatch.setenv(key, str(value))
    with pytest.raises(MeasureError, match="does not exist"):
        blocks.Run().simulate("trips", f"* deck\n.include {folder / 'absent.spice'}\n.end\n")
