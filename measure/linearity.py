"""Transition levels, DNL, INL and SNDR from the model testbench's code records."""
import os

import numpy as np

from .wrdata import MeasureError

CODES = 32
HEADER = ["conversion", "vin_v", "code", "valid"]


def read_codes(path, conversions, warmup):
    """Input and code of each conversion after the warm-up; every one of them must be valid and known.

    A record has the header 'conversion vin_v code valid' and one line a conversion, with the
    code -1 where the model's output held an unknown bit.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise MeasureError(f"{path}: header is not '{' '.join(HEADER)}'")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(HEADER):
        raise MeasureError(f"{path}: rows do not have {len(HEADER)} fields")
    if table.shape[0] != conversions:
        raise MeasureError(f"{path}: {table.shape[0]} conversions, {conversions} expected")
    if not np.array_equal(table[:, 0], np.arange(1, conversions + 1)):
        raise MeasureError(f"{path}: conversions are not numbered 1 to {conversions}")
    judged = table[warmup:]
    if np.any(judged[:, 3] != 1):
        raise MeasureError(f"{path}: valid is low after the warm-up")
    codes = judged[:, 2]
    if np.any((codes < 0) | (codes >= CODES) | (codes != np.round(codes))):
        raise MeasureError(f"{path}: unknown or out-of-range code after the warm-up")
    return judged[:, 1], codes.astype(int)


def transition_levels(start, step, codes):
    """Transition levels T1 to T31 from a staircase ramp, by code density.

    The ramp's level n is start + n * step. The transition into code k lies between the last
    level below it and the first at or above it, so with a monotonic staircase it is
    start + (n_k - 0.5) * step, where n_k is the number of conversions with a code below k.
    Noise makes the codes near a transition toggle, and the count then gives its mean.
    """
    codes = np.asarray(codes)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise MeasureError("the ramp does not start at code 0 and end at code 31")
    below = np.array([np.count_nonzero(codes < k) for k in range(1, CODES)])
    return start + (below - 0.5) * step


def dnl_inl(levels):
    """DNL of codes 1 to 30 and INL of transitions 1 to 31, in LSB of the endpoint line.

    The endpoint line runs through the first and last transitions, so its LSB is
    (T31 - T1) / 30, and both INL ends are zero.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size != CODES - 1:
        raise MeasureError(f"{levels.size} transition levels, {CODES - 1} expected")
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if not lsb > 0:
        raise MeasureError("the last transition is not above the first")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - levels[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl, lsb


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin up to half the rate, DC left out."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 16 or count % 2:
        raise MeasureError(f"{count} conversions: an even record of at least 16 is needed")
    if not 0 < cycles < count // 2 or np.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} conversions is not a coherent tone below Nyquist")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    # one-sided power: the Nyquist bin has no mirror image
    spectrum[1:-1] *= 2
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no power at the signal bin")
    if rest <= 0:
        raise MeasureError("no power outside the signal bin, which no quantised record has")
    return float(10 * np.log10(signal / rest))
