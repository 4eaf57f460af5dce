"""Trip points, taps, decision times and integration time from the 31-slice trip-point search."""
import numpy as np

from .offset import trip_point
from .ramp import logic_levels
from .signals import crossings, first_time_above, first_time_below, sample
from .wrdata import MeasureError

SLICES = range(1, 32)
PMOS_SLICES = range(1, 16)
CORE = (14, 15, 16, 17)

# the thermometer bit is read this long after its sampling edge, long after the decision
READ_AFTER = 450e-9
# The 31 tap samplers' switch-off charge kicks the ladder by tens of millivolts while the
# switches open, and it recovers in about 20 ns. So a tap is read this long before its
# sampling edge, where it holds the level that its hold capacitor tracked.
TAP_BEFORE = 5e-9
WINDOW = 450e-9


def tap_name(slice_number):
    return f"v(tap{slice_number})"


def bit_name(slice_number):
    return f"v(t{slice_number})"


def input_name(slice_number):
    return f"v(vin{slice_number}_src)"


def integration_probes(extracted):
    """Clock and latch nodes of one comparator of each kind, for the integration time.

    An extracted slice names its comparator's inner nets xcomparator_latchp, the schematic
    xcomparator.latchp.
    """
    join = "_" if extracted else "."
    return {
        "p": ("v(clk_p)", f"v(xs8.xcomparator{join}latchp)", f"v(xs8.xcomparator{join}latchm)"),
        "n": ("v(clk_n)", f"v(xs24.xcomparator{join}latchp)", f"v(xs24.xcomparator{join}latchm)"),
    }


def required(extracted):
    probes = integration_probes(extracted)
    return ["v(clk)", "v(vdd)"] + [name for k in SLICES for name in (tap_name(k), bit_name(k), input_name(k))] + sorted(
        {name for pair in probes.values() for name in pair})


def switches_open(data, vdd, edge):
    """The later of track_b at 90% and track at 10% after a sampling edge, or None."""
    time = data["time"]
    track_b = first_time_above(time, data["v(track_b)"], 0.9 * vdd, edge, edge + WINDOW)
    track = first_time_below(time, data["v(track)"], 0.1 * vdd, edge, edge + WINDOW)
    return None if track_b is None or track is None else max(track_b, track)


def sampling_instants(data, vdd, edges):
    opened = [switches_open(data, vdd, edge) for edge in edges]
    if None in opened:
        raise MeasureError("the sampling switches did not open after every edge")
    return np.array(opened)


def trip_points(data, vdd, edges, warmup):
    """Trip point and tap of every slice, in volts; None for a slice whose search did not bracket its trip."""
    time = data["time"]
    judged = edges[warmup:]
    result = {}
    for k in SLICES:
        vin = sample(time, data[input_name(k)], judged)
        bits = logic_levels(sample(time, data[bit_name(k)], judged + READ_AFTER), vdd)
        tap = float(np.median(sample(time, data[tap_name(k)], edges - TAP_BEFORE)))
        result[k] = (trip_point(vin, bits), tap)
    return result


def decision_samples(data, vdd, edges, trips):
    """(slice, overdrive in volts, delay from the clk edge in seconds) of every conversion after the first whose decision moved t."""
    time = data["time"]
    samples = []
    for k in SLICES:
        if trips[k] is None:
            continue
        bit = data[bit_name(k)]
        for edge in edges[1:]:
            before = logic_levels(sample(time, bit, [edge - 5e-9]), vdd)[0]
            after = logic_levels(sample(time, bit, [edge + READ_AFTER]), vdd)[0]
            if before < 0 or after < 0 or before == after:
                continue
            overdrive = float(sample(time, data[input_name(k)], [edge])[0]) - trips[k]
            if (after == 1) != (overdrive > 0):
                continue
            window = (time >= edge) & (time <= edge + WINDOW)
            moved = crossings(time[window], bit[window], vdd / 2, 1 if after == 1 else -1)
            if moved.size == 0:
                raise MeasureError(f"slice {k}: t moved without crossing half the supply")
            samples.append((k, overdrive, float(moved[0] - edge)))
    return samples


def fit_decision(samples, vdd, least_overdrive):
    """t0 and tau of delay = t0 + tau ln(vdd / |overdrive|) over the slices of one kind.

    The slices of one kind differ in speed by up to a factor of two (the PMOS pair has far less
    gate drive at slice 15 than at slice 1), and the larger overdrives come from a few slices
    only. A plain line through all points then mixes the slices' speeds into its slope, so
    each slice gets its own intercept, tau is the slope that they share, and t0 is the mean of
    the intercepts. Decisions below least_overdrive are left out, since the trip point found
    is uncertain by about that much.
    """
    kept = [(k, abs(overdrive), delay) for k, overdrive, delay in samples if abs(overdrive) >= least_overdrive]
    if len(kept) < 5:
        raise MeasureError(f"only {len(kept)} decisions at {least_overdrive * 1e3:.2f} mV or more to fit")
    slices = sorted({k for k, _, _ in kept})
    column = {k: index for index, k in enumerate(slices)}
    logarithm = np.array([np.log(vdd / overdrive) for _, overdrive, _ in kept])
    delay = np.array([value for _, _, value in kept])
    owner = np.array([column[k] for k, _, _ in kept])

    # the spread of ln(vdd / |overdrive|) within slices is what sets tau
    within = logarithm - np.array([logarithm[owner == index].mean() for index in owner])
    if np.sqrt(np.mean(within ** 2)) < 0.3:
        raise MeasureError("the decisions of each slice span too little overdrive to fit tau")
    basis = np.zeros((len(kept), len(slices) + 1))
    basis[np.arange(len(kept)), owner] = 1.0
    basis[:, -1] = logarithm
    fit, *_ = np.linalg.lstsq(basis, delay, rcond=None)
    intercepts, tau = fit[:-1], fit[-1]
    if tau <= 0:
        raise MeasureError(f"decision time does not grow as the overdrive falls (tau {tau:.3e} s)")
    residual = delay - basis @ fit
    return float(np.mean(intercepts)), float(tau), len(kept), float(np.sqrt(np.mean(residual ** 2)))


def integration_time(data, vdd, edges, kind, probes):
    """Median time from the comparator clock at half the supply until its latch nodes leave their reset rail by 10%.

    The input pair integrates onto its drains until they are a threshold away from their reset
    rail. Only then do the cross-coupled devices conduct and the latch nodes start to move.
    """
    time = data["time"]
    clock, latchp, latchm = (data[name] for name in probes[kind])
    common = 0.5 * (latchp + latchm)
    found = []
    for edge in edges:
        if kind == "p":
            start = first_time_below(time, clock, vdd / 2, edge, edge + WINDOW)
            moved = None if start is None else first_time_above(time, common, 0.1 * vdd, start, edge + WINDOW)
        else:
            start = first_time_above(time, clock, vdd / 2, edge, edge + WINDOW)
            moved = None if start is None else first_time_below(time, common, 0.9 * vdd, start, edge + WINDOW)
        if moved is None:
            raise MeasureError(f"the {kind}MOS comparator's latch nodes did not leave their rail after {edge * 1e6:.3f} us")
        found.append(moved - start)
    return float(np.median(found))
