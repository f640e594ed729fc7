# ---------------------------------------------------------------------------
# ideal.py : ideal interpolator phase, DNL and INL
# ---------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from model import table

WEIGHTS = ("linear", "table")


def path_phasors(angle_deg):
    """Paths A and B as phasors of unit amplitude, B lagging A by the angle."""
    return 1.0 + 0.0j, np.exp(-1j * np.radians(angle_deg))


def units_on_b(weights, fine_bits=table.FINE_BITS, units=table.UNITS):
    """Units on pair B for fine codes 0 to 2^bits, the last one holding B alone."""
    if weights == "linear":
        counts = table.linear_table(fine_bits, units)
    elif weights == "table":
        counts = table.arctan_table(fine_bits, units)
    else:
        raise ValueError(f"weights must be one of {', '.join(WEIGHTS)}, not {weights!r}")
    return np.array(counts + [units])


def summed_phase(units_b, units, angle_deg, sign_a=0, sign_b=0):
    """Lag in degrees of (N - n) A + n B, each path inverted by its sign."""
    path_a, path_b = path_phasors(angle_deg)
    units_b = np.asarray(units_b, dtype=float)
    total = (units - units_b) * (-1) ** sign_a * path_a + units_b * (-1) ** sign_b * path_b
    return np.degrees(-np.angle(total)) % 360.0


def quadrant_phase(angle_deg=90.0, fine_bits=table.FINE_BITS, units=table.UNITS, weights="table"):
    """Phase of fine codes 0 to 2^bits, from A alone to B alone."""
    return summed_phase(units_on_b(weights, fine_bits, units), units, angle_deg)


def code_phase(code, angle_deg=90.0, fine_bits=table.FINE_BITS, units=table.UNITS):
    """Phase of a whole code through the decoder's table and quadrant mapping."""
    units_b, sign_i, sign_q = table.code_lines(code, fine_bits, units)
    return float(summed_phase(units_b, units, angle_deg, sign_i, sign_q))


def linearity(phases_deg, lsb_deg):
    """DNL of each step and INL of each code about the end-point line, in LSB.

    Steps are wrapped into +-180 degrees first. The LSB is the code's
    nominal step, so a quadrant narrower than 90 degrees shows as a negative
    DNL at every step and leaves the INL alone.
    """
    phases = np.asarray(phases_deg, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise ValueError("linearity needs at least two finite phases")
    if not lsb_deg > 0:
        raise ValueError(f"the LSB must be positive, not {lsb_deg}")
    steps = (np.diff(phases) + 180.0) % 360.0 - 180.0
    track = np.concatenate(([0.0], np.cumsum(steps)))
    codes = np.arange(phases.size)
    line = track[-1] * codes / (phases.size - 1)
    return steps / lsb_deg - 1.0, (track - line) / lsb_deg


def worst(values):
    """Index and magnitude of the value farthest from zero."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return index, float(abs(values[index]))


def figures(angle_deg=90.0, fine_bits=table.FINE_BITS, units=table.UNITS, weights="table"):
    phases = quadrant_phase(angle_deg, fine_bits, units, weights)
    dnl, inl = linearity(phases, 90.0 / 2 ** fine_bits)
    dnl_code, dnl_lsb = worst(dnl)
    inl_code, inl_lsb = worst(inl)
    span = (phases[-1] - phases[0]) % 360.0
    return {"span_deg": span, "dnl_lsb": dnl_lsb, "dnl_code": dnl_code,
            "inl_lsb": inl_lsb, "inl_code": inl_code}


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def positive_int(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive integer")
    return value


def angle(text):
    value = float(text)
    if not 0.0 < value < 180.0:
        raise argparse.ArgumentTypeError(f"{text} degrees is not between 0 and 180")
    return value


def parser():
    commands = argparse.ArgumentParser(prog="python3 -m model.ideal",
                                       description="DNL and INL of an ideal interpolator over one quadrant")
    commands.add_argument("--fine-bits", type=positive_int, default=table.FINE_BITS)
    commands.add_argument("--angle", type=angle, default=90.0, help="degrees from path A to path B")
    commands.add_argument("--units", type=positive_int, default=table.UNITS)
    commands.add_argument("--weights", choices=WEIGHTS, default="table")
    commands.add_argument("--codes", action="store_true", help="print every code of the quadrant")
    return commands


def main(arguments=None):
    options = parser().parse_args(arguments)
    if options.fine_bits > 16:
        parser().error("--fine-bits above 16 is not supported")
    result = figures(options.angle, options.fine_bits, options.units, options.weights)

    print(f"ideal interpolator, {options.fine_bits} fine bits, {options.units} units, "
          f"paths {options.angle:g} deg apart, {options.weights} weights")
    if options.codes:
        phases = quadrant_phase(options.angle, options.fine_bits, options.units, options.weights)
        dnl, inl = linearity(phases, 90.0 / 2 ** options.fine_bits)
        counts = units_on_b(options.weights, options.fine_bits, options.units)
        print(f"{'code':>5} {'units_b':>7} {'phase_deg':>10} {'dnl_lsb':>8} {'inl_lsb':>8}")
        for fine, phase in enumerate(phases):
            step = f"{dnl[fine]:+8.4f}" if fine < dnl.size else f"{'':>8}"
            print(f"{fine:5d} {counts[fine]:7d} {phase:10.4f} {step} {inl[fine]:+8.4f}")
    for name in ("span_deg", "dnl_lsb", "dnl_code", "inl_lsb", "inl_code"):
        value = result[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
