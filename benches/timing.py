# ---------------------------------------------------------------------------
# timing.py : update-clock timing of the testbenches
# ---------------------------------------------------------------------------

FIRST_EDGE = 0.2e-9        # first upd_clk rising edge
CHAIN_PERIOD = 3.9875e-9   # 32 updates sweep one carrier period
UPDATE_PERIOD = 4e-9       # 250 MHz
LAUNCH = 1e-9              # code launch after an upd_clk edge
CODE_EDGE = 50e-12
FIRST_SAMPLE = 2           # edges 0 and 1 clear the reset synchronizer


def edge(index, period):
    """Time of upd_clk rising edge number index."""
    return FIRST_EDGE + index * period


def chain_code(slot):
    return 37 * slot % 128


# settling: each code held for two updates; the steps named in the
# specification are 0-31, 31-0, 0-32 and 96-0, and 16-48 and 48-80 flip a
# sign while the flipped pair keeps 32 units
SETTLING_CODES = [0, 31, 0, 32, 96, 0, 16, 48, 80]
SETTLING_HOLD = 2

# quick lead-in of restarted transients (dnl, quadrature): three edges clear
# the reset synchronizer and sample the first code, then the 250 MHz clock
QUICK_EDGES = (0.1e-9, 0.3e-9, 0.5e-9)
QUICK_HIGH = 0.1e-9
QUICK_UPDATES = 4
QUADRATURE_CODES = (0, 32, 64, 96)
