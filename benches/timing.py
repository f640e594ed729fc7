# ---------------------------------------------------------------------------
# timing.py : update-clock timing and code mapping of the testbenches
# ---------------------------------------------------------------------------

import math

CHAIN_PERIOD = 3.9875e-9   # 32 updates sweep one carrier period
UPDATE_PERIOD = 4e-9       # 250 MHz
LAUNCH = 1e-9              # code launch after an upd_clk edge
CODE_EDGE = 50e-12
FIRST_SAMPLE = 2           # edges 0 and 1 clear the reset synchronizer

# Edges 0 and 1 come 0.2 ns apart, so that the first code is sampled at
# 0.5 ns and no run spends two update periods on the reset synchronizer.
QUICK_EDGES = (0.1e-9, 0.3e-9, 0.5e-9)
QUICK_HIGH = 0.1e-9


def edge(index, period):
    """Time of upd_clk rising edge number index."""
    if index < FIRST_SAMPLE:
        return QUICK_EDGES[index]
    return QUICK_EDGES[FIRST_SAMPLE] + (index - FIRST_SAMPLE) * period


def chain_code(slot):
    return 37 * slot % 128


# decoder table and quadrant mapping
def arctan_table():
    """T[k] = round(64 tan(k LSB) / (1 + tan(k LSB))), units on pair B."""
    units = []
    for fine in range(32):
        slope = math.tan(math.radians(fine * 360.0 / 128))
        units.append(round(64 * slope / (1 + slope)))
    return units


def code_lines(code):
    """Units on pair B, sign_i and sign_q that the register holds for a code."""
    quadrant, fine = divmod(code % 128, 32)
    table = arctan_table()[fine]
    units = 64 - table if quadrant % 2 else table
    return units, int(quadrant in (1, 2)), int(quadrant >= 2)


# settling: each code held for two updates; 32 to 96 and 0 to 16 only lead
# in to the next judged step
SETTLING_CODES = [0, 31, 0, 32, 96, 0, 16, 48, 80]
SETTLING_STEPS = [(0, 31), (31, 0), (0, 32), (96, 0), (16, 48), (48, 80)]
SETTLING_HOLD = 2

# power: a new code at every update, the sequence of the chain
POWER_CODES = [37 * slot % 128 for slot in range(7)]
POWER_STOP = 24.55e-9

# quick lead-in of restarted transients (dnl, quadrature): three edges clear
# the reset synchronizer and sample the first code, then the 250 MHz clock
QUICK_UPDATES = 4

# held-code runs of dnl and quadrature, from the operating point
HELD_STOP = 3.5e-9
QUADRATURE_CODES = (0, 32, 64, 96)
