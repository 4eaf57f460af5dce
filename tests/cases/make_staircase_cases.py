"""Writes the staircase records in this folder, each with a known answer.

Run from anywhere: python3 tests/cases/make_staircase_cases.py. The records are committed.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from make_cases import LSB, NS, US, VDD, VREFH, VREFL, Record, clock, step_signal  # noqa: E402

LINES = range(1, 32)


def staircase_case(filename, codes, moves, stuck=(), garble_row=None):
    """One warm-up conversion at code 0 (every line low), then one conversion per code.

    moves[(conversion, line)] = (ns after the edge, new level as a fraction of the supply), with
    conversions counted from 1. A line in stuck keeps its level from the conversion before.
    """
    edges = [(1 + n) * US for n in range(len(codes) + 1)]
    stop = edges[-1] + 1.0 * US
    record = Record()
    clock(record, edges, stop)
    record.constant("v(vdd)", VDD, stop)
    record.constant("v(vrefl_src)", VREFL, stop)
    record.constant("v(vrefh_src)", VREFH, stop)
    vin = [VREFL + 0.5 * LSB] + [VREFL + (code + 0.5) * LSB for code in codes]
    record.add("v(vin_src)", step_signal(vin[0], [(edges[n] + 10 * NS, vin[n + 1]) for n in range(len(codes))], stop))
    for line in LINES:
        changes = sorted((edges[conversion] + delay * NS, VDD * level)
                         for (conversion, which), (delay, level) in moves.items() if which == line)
        record.add(f"v(onehot{line})", step_signal(0.0, changes, stop))
    record.write(filename, garble_row)


def ascending():
    """Codes 0, 1, 15, 16 and 31; line 15 is the slowest, rising from 45 ns to 90% at 45.9 ns."""
    return [0, 1, 15, 16, 31], {
        (2, 1): (30, 1), (3, 1): (20, 0), (3, 15): (45, 1), (4, 15): (10, 0), (4, 16): (15, 1),
        (5, 16): (12, 0), (5, 31): (25, 1)}


def main():
    codes, moves = ascending()
    staircase_case("staircase_clean.txt", codes, moves)

    # codes downwards; line 16 is the slowest, falling from 60 ns to 10% at 60.9 ns
    staircase_case("staircase_falling.txt", [31, 16, 15, 1, 0], {
        (1, 31): (25, 1), (2, 31): (12, 0), (2, 16): (15, 1), (3, 16): (60, 0), (3, 15): (10, 1),
        (4, 15): (20, 0), (4, 1): (30, 1), (5, 1): (8, 0)})

    # code 15 raises line 16 in place of line 15, and code 16 leaves line 31 half-way up
    staircase_case("staircase_wrong_rail.txt", codes, {
        **{key: value for key, value in moves.items() if key not in {(3, 15), (4, 15), (4, 16)}},
        (3, 16): (45, 1), (4, 31): (30, 0.5), (5, 31): (25, 1)})

    # line 1 never falls after code 1, so codes 15, 16 and 31 each have two lines high
    staircase_case("staircase_two_hot.txt", codes,
                   {key: value for key, value in moves.items() if key != (3, 1)})

    staircase_case("staircase_garbled.txt", codes, moves, garble_row=40)


if __name__ == "__main__":
    main()
