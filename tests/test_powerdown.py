import numpy as np
import pytest

from measure import clock_gate, powerdown
from measure.wrdata import MeasureError

VDD = 1.8
PERIOD = 1e-6
STEP = 1e-9


def square(time, start=0.9995e-6):
    """clk: rising edges at whole microseconds."""
    phase = np.mod(time - start, PERIOD)
    return np.where((time >= start) & (phase < PERIOD / 2), VDD, 0.0)


def levels(time, changes, initial=0.0):
    """A waveform that steps to each (instant, value)."""
    value = np.full(time.shape, initial)
    for instant, level in changes:
        value[time >= instant] = level
    return value


def converter(time, release, codes, valid_from=4):
    """d and valid of a converter whose valid loads after a release give codes, then the last one."""
    falls = np.arange(1.5e-6, time[-1], PERIOD)
    falls = falls[falls > release]
    bits = [np.zeros(time.shape) for _ in range(5)]
    valid = np.zeros(time.shape)
    for number, fall in enumerate(falls, 1):
        code = codes[min(number - valid_from, len(codes) - 1)] if number >= valid_from else 0
        later = time >= fall + 3e-9
        for bit in range(5):
            bits[bit][later] = VDD * ((code >> bit) & 1)
        valid[later] = VDD if number >= valid_from else 0.0
    return bits, valid


def powerdown_record(codes, valid_from=4, stop=20e-6):
    time = np.arange(0, stop, STEP)
    pd = levels(time, [(2.2e-6, VDD), (9.995e-6, 0.0)])
    bits, valid = converter(time, 9.995e-6, codes, valid_from)
    data = {"time": time, "v(clk)": square(time), "v(xadc.clk_n)": square(time), "v(pd)": pd,
            "v(vin_src)": np.full(time.shape, 0.5225),
            "v(valid)": valid, "v(vdd)": np.full(time.shape, VDD), "v(vrefh_src)": np.full(time.shape, 1.3),
            "v(vrefl_src)": np.full(time.shape, 0.5), "i(vsupply)": np.where(pd > 0, -30e-9, -10e-6),
            "i(vrh)": np.where(pd > 0, 0.0, -5e-6), "i(vrl)": np.where(pd > 0, 2e-9, 5e-6)}
    for bit in range(5):
        data[f"v(d{bit})"] = bits[bit]
    return data


def test_wake_up_counts_four_loads_and_matches():
    currents, wakes = powerdown.analyse_powerdown(powerdown_record([0, 0, 0]), (5e-6, 9e-6), 2)
    assert currents["v(vdd)"] == pytest.approx(30e-9)
    assert currents["v(vrefl_src)"] == pytest.approx(-2e-9)
    assert wakes[0]["loads"] == 4
    assert powerdown.judge(wakes[0])


def test_first_valid_code_off_by_one_is_a_mismatch():
    _, wakes = powerdown.analyse_powerdown(powerdown_record([1, 0, 0]), (5e-6, 9e-6), 2)
    assert wakes[0]["first"] == 1 and wakes[0]["settled"] == [0, 0]
    assert not powerdown.judge(wakes[0])


def test_valid_on_the_second_load_is_counted():
    _, wakes = powerdown.analyse_powerdown(powerdown_record([0, 0, 0], valid_from=2), (5e-6, 9e-6), 2)
    assert powerdown.worst_loads(wakes) == 2


def test_window_outside_power_down_fails():
    with pytest.raises(MeasureError):
        powerdown.analyse_powerdown(powerdown_record([0, 0, 0]), (1e-6, 3e-6), 2)


def test_record_too_short_for_settled_loads_fails():
    with pytest.raises(MeasureError):
        powerdown.analyse_powerdown(powerdown_record([0, 0, 0], stop=14.2e-6), (5e-6, 9e-6), 2)


def clock_record(runt=False):
    time = np.arange(0, 8e-6, STEP)
    clk = square(time)
    pd = levels(time, [(2.2e-6, VDD), (5.3e-6, 0.0)])
    gated = clk.copy()
    gated[(time > 2.5e-6) & (time < 6e-6)] = 0.0
    if runt:
        gated[(time > 2.2e-6) & (time < 2.5e-6)] = 0.0
    data = {"time": time, "v(clk)": clk, "v(pd)": pd, "v(vdd)": np.full(time.shape, VDD),
            "v(track)": VDD - gated, "v(track_b)": gated, "v(clk_n)": gated, "v(clk_p)": VDD - gated}
    return data


def test_clock_gate_clean():
    result = clock_gate.analyse(clock_record())
    assert result["shortest_phase_ns"] == pytest.approx(500, abs=2)
    assert result["toggles"] == 0


def test_clock_gate_runt():
    result = clock_gate.analyse(clock_record(runt=True))
    assert result["shortest_phase_ns"] == pytest.approx(200, abs=2)


def test_clock_gate_toggle_in_power_down():
    data = clock_record()
    data["v(clk_n)"] = square(data["time"])
    assert clock_gate.analyse(data)["toggles"] > 0
