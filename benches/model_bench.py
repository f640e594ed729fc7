#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py : phase model from held block runs, against transistors
# ---------------------------------------------------------------------------
"""Fits the phase model to held block runs of the IP, picks the trim code
from it, and compares it with a transistor run of codes 0 to 32 in steps of
4 at that trim code. Prints inl_lsb and agreement_deg."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

import command  # noqa: E402
import core  # noqa: E402
import phase  # noqa: E402
import post  # noqa: E402
import timing  # noqa: E402
from model import blocks, carrier, table, waveform  # noqa: E402
from model.waveform import ModelError  # noqa: E402

BASE_TRIM = 4
SINGLE_CODES = carrier.QUADRANT_CODES
MIXED_CODES = (8, 16, 24)
TRIMS = (0, 7)
TRIM_CODES = (0, 32)
AGREEMENT_CODES = tuple(range(0, 33, 4))

STOP = timing.HELD_STOP
PERIODS = 2
# The window ends 10 ps before the run, so that a path moved by the trim
# delays (about 2 ps) is still sampled inside the run.
WINDOW_END = STOP - 10e-12
WINDOW_START = WINDOW_END - PERIODS * waveform.CARRIER_PERIOD
# input of the buffer's first limiting stage, the output of its second linear stage
LIMITER_P, LIMITER_N = "v(xdut.xbuf.gp)", "v(xdut.xbuf.gn)"
SAVES = [post.OUT, *core.COLUMNS, LIMITER_P, LIMITER_N]

# The linear path is fitted and applied at these harmonics of the carrier,
# and drops the rest. The summing node holds under 0.15 mV from the 7th up.
HARMONICS = (1, 3, 5)
# The linear stages compress by up to 8 % from the mixed to the single-path
# runs and add a DC that the summing node lacks, which leaves a misfit of up
# to 7 % rms at ff_cold. A limiter input that is already limited misses by
# more than 40 %.
LINEAR_RESIDUAL = 0.10


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def block_runs():
    """(trim, code) of every block run, in the order run."""
    base = [(BASE_TRIM, code) for code in (*SINGLE_CODES, *MIXED_CODES)]
    return base + [(trim, code) for trim in TRIMS for code in TRIM_CODES]


def agreement_runs(trim, done):
    return [(trim, code) for code in AGREEMENT_CODES if (trim, code) not in done]


def run_file(trim, code):
    return f"model_{trim}_{code}.txt"


def deck(name, header, netlist, runs):
    lines = []
    for trim, code in runs:
        lines += [f"alterparam trim = {trim}",
                  f"alterparam code = {code}",
                  "reset",
                  "run",
                  f"wrdata {run_file(trim, code)} {' '.join(SAVES)}"]
    title = f"model {name} at {os.environ.get('SIGNOFF_CORNER', '')}"
    return command.held_deck(title, header, netlist, BASE_TRIM, " ".join(SAVES), STOP, lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Run:
    """One held run: its summing node, the limiter's input and the output's carrier over the window."""

    def __init__(self, trim, code, time, summed, limiter, out):
        self.trim, self.code = trim, code
        self.time, self.summed, self.limiter = time, summed, limiter
        self.out = out


def read_run(folder, trim, code, vdd):
    try:
        wave = phase.read_wrdata(folder / run_file(trim, code), SAVES)
        if wave["time"][-1] < STOP * (1 - 1e-6):
            raise phase.MeasurementError(f"the run ended at {wave['time'][-1] * 1e9:.3f} ns")
        post.divider_state(wave)
        out = post.carrier(wave, vdd, WINDOW_START, WINDOW_END)
    except phase.MeasurementError as error:
        raise phase.MeasurementError(f"trim {trim} code {code}: {error}") from None
    return Run(trim, code, wave["time"], wave[core.SUM_P] - wave[core.SUM_N], wave[LIMITER_P] - wave[LIMITER_N], out)


def read_runs(folder, runs, vdd):
    return {(trim, code): read_run(folder, trim, code, vdd) for trim, code in runs}


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def fit_linear_path(runs, summed, window):
    """The buffer's linear response at HARMONICS from the runs, printed, as {order: gain}."""
    limiter = {key: window.sample(run.time, run.limiter) for key, run in runs.items()}
    path = blocks.LinearPath(HARMONICS,
                             [[window.harmonic(summed[key], order) for order in HARMONICS] for key in runs],
                             [[window.harmonic(limiter[key], order) for order in HARMONICS] for key in runs])
    response = path.response()
    print(f"buffer linear path: G(m) = H(m) S(m) at harmonics {', '.join(map(str, HARMONICS))}, "
          f"S of the summing node and G of the limiter input ({LIMITER_P} - {LIMITER_N}), least squares "
          f"over the {len(runs)} block runs; other harmonics dropped")
    print(f"{'harmonic':>8} {'|H|':>7} {'phase (deg)':>11} {'delay (ps)':>10} {'residual':>9}")
    for order, gain, angle, residual in zip(HARMONICS, path.gains, path.phases_deg(), path.residuals):
        delay = -angle / 360.0 * waveform.CARRIER_PERIOD / order
        print(f"{order:8d} {abs(gain):7.4f} {angle:11.2f} {delay * 1e12:10.2f} {residual * 100:8.2f} %")

    # the limiter input against H s, each run over the window
    print(f"{'trim':>5} {'code':>5} {'limiter input (mV rms)':>22} {'misfit (mV rms)':>15} {'residual':>9}")
    worst = 0.0
    for key in runs:
        level = np.sqrt(np.mean(limiter[key] ** 2))
        misfit = np.sqrt(np.mean((limiter[key] - window.filtered(summed[key], response)) ** 2))
        if not level > 0:
            raise ModelError(f"trim {key[0]} code {key[1]}: the limiter input is zero")
        worst = max(worst, misfit / level)
        print(f"{key[0]:5d} {key[1]:5d} {level * 1e3:22.2f} {misfit * 1e3:15.3f} {misfit / level * 100:8.2f} %")
    print(f"linear path residual = {worst * 100:.2f} % of the limiter input's rms, largest over the runs")
    if not worst <= LINEAR_RESIDUAL:
        raise ModelError(f"the limiter input misses H s by {worst * 100:.1f} % rms in a run, over "
                         f"{LINEAR_RESIDUAL * 100:.0f} %, so it is no linear response of the summing node")
    return response


def fit(runs, window):
    """The model from the block runs, printing each fit."""
    base = {code: runs[BASE_TRIM, code] for code in (*SINGLE_CODES, *MIXED_CODES)}
    paths = {carrier.path_key(code): (run.time, run.summed) for code, run in base.items() if code in SINGLE_CODES}
    sampled = {key: window.sample(*wave) for key, wave in paths.items()}

    # pair law
    counts, weights_a, weights_b = [], [], []
    print(f"pair law at trim {BASE_TRIM}: s(t) = a(n) p_I(t) + b(n) p_Q(t), least squares over "
          f"{PERIODS} carrier periods")
    print(f"{'code':>5} {'units_b':>7} {'a':>8} {'b':>8} {'(64-n)/64':>9} {'n/64':>8} {'residual':>9}")
    for code in MIXED_CODES:
        units_b, sign_i, sign_q = table.code_lines(code)
        weight_a, weight_b, residual = blocks.pair_weights(
            window.sample(base[code].time, base[code].summed), sampled["I", sign_i], sampled["Q", sign_q])
        counts.append(units_b)
        weights_a.append(weight_a)
        weights_b.append(weight_b)
        print(f"{code:5d} {units_b:7d} {weight_a:8.4f} {weight_b:8.4f} {1 - units_b / 64:9.4f} {units_b / 64:8.4f} "
              f"{residual * 100:8.2f} %")
    law = blocks.PairLaw(counts, weights_a, weights_b)
    print("a(n) and b(n) between the fitted counts: cubic splines through them and the ends "
          "(a = 1, b = 0 at 0 units; a = 0, b = 1 at 64), not-a-knot")

    summed = {key: window.sample(run.time, run.summed) for key, run in runs.items()}
    response = fit_linear_path(runs, summed, window)

    # buffer AM-PM
    amplitudes, delays, measured, linear = [], [], [], []
    for key, run in runs.items():
        fundamental = window.fundamental(summed[key])
        limited = waveform.phase_deg(window.limited(window.filtered(summed[key], response)))
        amplitudes.append(abs(fundamental))
        delays.append(float(phase.wrap(run.out.phase_deg - limited)))
        limiter = window.sample(run.time, run.limiter)
        measured.append(float(phase.wrap(run.out.phase_deg - waveform.phase_deg(window.limited(limiter)))))
        linear.append(float(phase.wrap(run.out.phase_deg - waveform.phase_deg(fundamental))))
    buffer = blocks.BufferDelay(amplitudes, delays)
    print(f"buffer AM-PM: delay = {buffer.delay_deg:.3f} deg {buffer.slope_deg:+.3f} deg x "
          f"(A / {buffer.reference * 1e3:.1f} mV - 1), least squares over the {len(runs)} block runs, "
          f"A the summing node's carrier amplitude, delay the output against the ideal limiter on H s; "
          f"the output against the ideal limiter on the limiter input and against the summing node's "
          f"fundamental are printed beside it and not used")
    print(f"{'trim':>5} {'code':>5} {'A (mV)':>8} {'delay (deg)':>11} {'fit (deg)':>9} {'residual (deg)':>14} "
          f"{'from limiter input (deg)':>24} {'from fundamental (deg)':>22}")
    for (trim, code), amplitude, residual, beside, plain in zip(runs, amplitudes, buffer.residuals, measured, linear):
        print(f"{trim:5d} {code:5d} {amplitude * 1e3:8.1f} {buffer(amplitude) + residual:11.3f} "
              f"{buffer(amplitude):9.3f} {residual:+14.3f} {beside:24.3f} {plain:22.3f}")

    # trim delays of each path against the base trim code
    def path_phase(trim, code):
        run = runs[trim, code]
        return waveform.phase_deg(window.fundamental(window.sample(run.time, run.summed)))

    trims = sorted({BASE_TRIM, *TRIMS})
    delays_i = [waveform.delay_of(path_phase(trim, 0) - path_phase(BASE_TRIM, 0)) for trim in trims]
    delays_q = [waveform.delay_of(path_phase(trim, 32) - path_phase(BASE_TRIM, 32)) for trim in trims]
    trim_delays = blocks.TrimDelays(trims, delays_i, delays_q)
    print(f"trim delays of the paths' carrier at the summing node against trim {BASE_TRIM}, "
          f"run at trim codes {', '.join(map(str, trims))} and linear in the trim code between them")
    return carrier.Model(window, paths, law, buffer, trim_delays, response)


def choose_trim(model, runs):
    """Print the trim step table and return the chosen trim code."""
    print(f"{'trim':>5} {'d_I (ps)':>9} {'d_Q (ps)':>9} {'0-32':>8} {'32-64':>8} {'64-96':>8} {'96-0':>8} "
          f"{'error (deg)':>11} {'carrier 0-32':>12}")
    errors = []
    for trim in range(8):
        delay_i, delay_q = model.trim_delays(trim)
        steps = model.boundary_steps(trim)
        errors.append(model.quadrature_error(trim))
        measured = ""
        if (trim, 0) in runs and (trim, 32) in runs:
            measured = f"{(runs[trim, 32].out.phase_deg - runs[trim, 0].out.phase_deg) % 360.0:12.3f}"
        print(f"{trim:5d} {delay_i * 1e12:9.3f} {delay_q * 1e12:9.3f} "
              + " ".join(f"{step:8.3f}" for step in steps) + f" {errors[-1]:11.3f} {measured}")
    chosen = model.chosen_trim()
    steps = np.diff([model.boundary_steps(trim)[0] for trim in range(8)])
    print(f"model trim step of the 0 to 32 boundary: {np.mean(steps):.3f} deg mean, "
          f"{np.min(steps):.3f} to {np.max(steps):.3f} deg")
    print(f"chosen trim code {chosen}, quadrature error {errors[chosen]:.3f} deg in the model")
    return chosen


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def report_agreement(model, runs, trim):
    codes = list(AGREEMENT_CODES)
    predicted = [model.code_phase(code, trim).phase_deg for code in codes]
    measured = [runs[trim, code].out for code in codes]
    difference, worst = carrier.agreement(predicted, [read.phase_deg for read in measured])
    fitted = {code for run_trim, code in block_runs() if run_trim == trim}
    print(f"model against the transistors' output at trim {trim}, mean difference removed")
    print(f"{'code':>5} {'model (deg)':>11} {'transistors (deg)':>17} {'duty (%)':>8} {'difference (deg)':>16}")
    for code, model_deg, read, error in zip(codes, predicted, measured, difference):
        note = "" if code in fitted else "  predicted"
        print(f"{code:5d} {model_deg:11.3f} {read.phase_deg:17.3f} {read.duty_pct:8.1f} {error:+16.3f}{note}")
    return worst


def report_inl(model, trim):
    codes = np.arange(2 ** table.CODE_BITS)
    results = [model.code_phase(int(code), trim) for code in codes]
    deviation, worst = carrier.inl([result.phase_deg for result in results], codes)
    print(f"model phase of every code at trim {trim}; deviation from code x {carrier.LSB_DEG} deg "
          "after the best common offset (largest deviations above and below equal), in LSB")
    print(f"{'code':>5} {'units_b':>7} {'signs':>5} {'limiter (deg)':>13} {'A (mV)':>7} {'buffer (deg)':>12} "
          f"{'phase (deg)':>11} {'deviation (LSB)':>15}")
    for code, result, error in zip(codes, results, deviation):
        units_b, sign_i, sign_q = table.code_lines(int(code))
        print(f"{code:5d} {units_b:7d} {sign_i:>3d}{sign_q:d} {result.limited_deg:13.3f} "
              f"{result.amplitude * 1e3:7.1f} {result.buffer_deg:12.3f} {result.phase_deg:11.3f} {error:+15.3f}")
    return worst


def main():
    folder, vdd, header, netlist = command.corner("model")
    window = waveform.Window(WINDOW_START, PERIODS)

    command.run(folder, "model_blocks.sp", deck("block runs", header, netlist, block_runs()), "model")
    try:
        runs = read_runs(folder, block_runs(), vdd)
        model = fit(runs, window)
        trim = choose_trim(model, runs)
    except (phase.MeasurementError, ModelError) as error:
        raise SystemExit(f"model: {error}") from None

    more = agreement_runs(trim, runs)
    if more:
        command.run(folder, "model_agreement.sp", deck(f"agreement at trim {trim}", header, netlist, more), "model")
    try:
        runs.update(read_runs(folder, more, vdd))
        agreement = report_agreement(model, runs, trim)
        inl = report_inl(model, trim)
    except (phase.MeasurementError, ModelError) as error:
        raise SystemExit(f"model: {error}") from None

    print(f"trim_code = {trim}")
    print(f"agreement_deg = {agreement:.4f}")
    print(f"inl_lsb = {inl:.4f}")


if __name__ == "__main__":
    sys.exit(main())
