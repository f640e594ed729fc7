# ---------------------------------------------------------------------------
# table.py : decoder table and quadrant mapping
# ---------------------------------------------------------------------------

import math

CODE_BITS = 7
FINE_BITS = 5
UNITS = 64


def half_up(value):
    return int(math.floor(value + 0.5))


def arctan_table(fine_bits=FINE_BITS, units=UNITS):
    """Units on pair B for each fine code, T[k] = round(N tan(k d) / (1 + tan(k d)))."""
    step = math.radians(90.0 / 2 ** fine_bits)
    table = []
    for fine in range(2 ** fine_bits):
        slope = math.tan(fine * step)
        table.append(half_up(units * slope / (1 + slope)))
    return table


def linear_table(fine_bits=FINE_BITS, units=UNITS):
    """Units on pair B in proportion to the fine code."""
    return [half_up(units * fine / 2 ** fine_bits) for fine in range(2 ** fine_bits)]


def code_lines(code, fine_bits=FINE_BITS, units=UNITS):
    """Units on pair B, sign_i and sign_q that the register holds for a code.

    Pair A carries I and pair B carries Q, each inverted when its sign is
    high. Quadrants 1 and 3 run from B back to A, so their units on B count
    down from the full array.
    """
    quadrant, fine = divmod(code % 2 ** (fine_bits + 2), 2 ** fine_bits)
    table = arctan_table(fine_bits, units)[fine]
    units_b = units - table if quadrant % 2 else table
    return units_b, int(quadrant in (1, 2)), int(quadrant >= 2)


def code_table(fine_bits=FINE_BITS, units=UNITS):
    return [code_lines(code, fine_bits, units) for code in range(2 ** (fine_bits + 2))]
