import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from .burst import burst_end, ripple, run_burst, section_fn
from .fit import fit_cascade
from .linear import Q_NOMINAL, SECTIONS, cascade_state_space, nominal_fn
from .spice import (MeasureError, deck_includes, environment, ground_settings, number, print_figures, require,
                    run_analysis, run_transient)

RIPPLE_PERIOD = 1e-6
RIPPLE_STEP = 100e-9

# the burst figure is a peak-to-peak long after the swing, where the ripple itself leaves a few uVpp
# on the taps, so five points a ripple period serve; from ten, it moved by 0.006 mVpp at most
BURST_STEP = 200e-9
POINTS_PER_PERIOD = 10
STEP_START = 0.3e-3
STEP_RISE = 20e-6
RECORD_STOP = 5e-3
COVER_CYCLES = 2.0
MAX_RESIDUAL = 0.03

# a 5 mV step already lowers the fitted Q of the late sections by up to 0.3,
# because the step response grows along the cascade, so the step is kept at 1 mV
STEP_AMPLITUDE = 1e-3
FN_RANGE = (0.25, 4.0)
Q_RANGE = (0.5, 20.0)


def period_means(time, values, period, points=POINTS_PER_PERIOD):
    """Means of each vector over whole periods from the record's start, and the periods' centres.

    Each period is read at evenly spaced instants, over which a ripple of that
    period and its lower harmonics sum to exactly zero, so what is left is the
    response and whatever the ripple rectifies. Reading the record at those
    instants keeps the simulator's extra breakpoints out of the sum.
    """
    time = np.asarray(time, dtype=float)
    values = np.atleast_2d(np.asarray(values, dtype=float))
    if values.shape[1] != len(time) or len(time) < 2:
        raise MeasureError(f"{values.shape[1]} samples against {len(time)} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    spacing = period / points
    if np.diff(time).max() > spacing * (1 + 1e-6):
        raise MeasureError(f"a step of {np.diff(time).max():.3g} s is too coarse for {points} points in {period:.3g} s")

    count = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if count < 2:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s holds fewer than two periods")
    instants = time[0] + spacing * np.arange(count * points)
    samples = np.array([np.interp(instants, time, row) for row in values])
    centres = time[0] + period * np.arange(count) + (period - spacing) / 2
    return centres, samples.reshape(len(values), count, points).mean(axis=2)


def section_response(fn, q, step, source):
    """One section of unit DC gain from rest, for a source sampled every step.

    This is linear.simulate for one section, with the input held linear
    between samples, but run as a difference equation, which is several
    hundred times faster than lsim inside a search.
    """
    a, b, c = cascade_state_space([fn], [q])
    a, b, c, d, _ = signal.cont2discrete((a, b, c, np.zeros((1, 1))), step, method="foh")
    numerator, denominator = signal.ss2tf(a, b, c, d)
    return signal.lfilter(numerator[0], denominator, source)


def fit_step(step, source, output, fn_guess, q_guess=Q_NOMINAL):
    """Fit a section's response to a measured source, both from rest and sampled every step.

    The model is output = H * (gain source + offset), with H a second-order
    low-pass of unit DC gain. The offset is a step at the record's start,
    which takes up what the section itself rectifies once a ripple is applied.
    Gain and offset are solved by least squares for each fn and Q, and fn and
    Q are searched. Returns (fn, q, gain, offset, residual), the residual as
    the rms error relative to the output's largest excursion.
    """
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(source) != len(output) or len(source) < 8:
        raise MeasureError("source and output differ in length or are too short")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(output))):
        raise MeasureError("source or output is not finite")
    scale = np.abs(output).max()
    if np.abs(source).max() == 0 or scale == 0:
        raise MeasureError("the source or the output never moves")

    unit = np.ones(len(source))

    def solve(parameters):
        fn, q = np.exp(parameters)
        basis = np.stack([section_response(fn, q, step, source), section_response(fn, q, step, unit)], axis=1)
        coefficients, *_ = np.linalg.lstsq(basis, output, rcond=None)
        return coefficients, output - basis @ coefficients

    low = np.log([FN_RANGE[0] * fn_guess, Q_RANGE[0]])
    high = np.log([FN_RANGE[1] * fn_guess, Q_RANGE[1]])
    result = optimize.least_squares(lambda parameters: solve(parameters)[1] / scale,
                                    np.log([fn_guess, q_guess]), bounds=(low, high), x_scale=0.1)
    fn, q = np.exp(result.x)
    (gain, offset), error = solve(result.x)
    residual = float(np.sqrt(np.mean(error ** 2)) / scale)

    if not result.success:
        raise MeasureError(f"step fit near {fn_guess:.4g} Hz did not converge ({result.message})")
    if np.any(np.isclose(result.x, low, rtol=0, atol=1e-6)) or np.any(np.isclose(result.x, high, rtol=0, atol=1e-6)):
        raise MeasureError(f"step fit near {fn_guess:.4g} Hz ended on a bound (fn {fn:.4g} Hz, Q {q:.3g})")
    if residual > MAX_RESIDUAL:
        raise MeasureError(f"step fit near {fn:.4g} Hz leaves {100 * residual:.3g}% rms error, over {100 * MAX_RESIDUAL:g}%")
    if gain <= 0:
        raise MeasureError(f"step fit near {fn:.4g} Hz has a gain of {gain:.3g}")
    return float(fn), float(q), float(gain), float(offset), residual


def cascade_step_fit(time, vin, taps, step_start, period=RIPPLE_PERIOD):
    """fn and Q of each section from a transient with a small input step at step_start.

    Each section is fitted from its own input (the tap before it, or vin) to
    its tap, the time-domain form of the ratio of adjacent taps. Both are
    averaged over each ripple period and taken from their level at the start.
    """
    vectors = np.vstack([np.atleast_2d(vin), np.atleast_2d(taps)])
    if len(vectors) != SECTIONS + 1:
        raise MeasureError(f"{len(vectors) - 1} taps where {SECTIONS} are needed")
    centres, means = period_means(time, vectors, period)
    if not centres[0] < step_start < centres[-1]:
        raise MeasureError(f"input step at {step_start:.4g} s is outside the record")
    means = means - means[:, :1]

    fns, qs = [], []
    for k in range(1, SECTIONS + 1):
        try:
            fn, q, _, _, _ = fit_step(period, means[k - 1], means[k], nominal_fn(k))
            cover = COVER_CYCLES / fn
            if centres[-1] - step_start < cover:
                raise MeasureError(f"record ends {1e3 * (centres[-1] - step_start):.3g} ms after the step, "
                                   f"{1e3 * cover:.3g} ms needed at fn {fn:.4g} Hz")
        except MeasureError as error:
            raise MeasureError(f"section {k}: {error}") from None
        fns.append(fn)
        qs.append(q)
    return np.array(fns), np.array(qs)


# decks

def ac_q(folder, includes):
    vectors = ["v(vin)"] + [f"v(vtap{k})" for k in range(1, SECTIONS + 1)]
    freq, found = run_analysis(folder, "cascade", "hohtap ac sweep of the cascade with the host's ground offset",
                               [*includes, "vsig vsig 0 dc {vcm} ac 1"], "ac dec 100 50 20k",
                               vectors, "frequency", complex_values=True)
    vin, *taps = require(found, [name[2:-1] for name in vectors], "cascade.data")
    return fit_cascade(freq, vin, taps)


def step_q(folder, includes):
    source = f"vstep vstep 0 pwl(0 0 {number(STEP_START)} 0 {number(STEP_START + STEP_RISE)} {number(STEP_AMPLITUDE)})"
    vectors = ["v(vin)"] + [f"v(vtap{k})" for k in range(1, SECTIONS + 1)]
    time, found = run_transient(folder, "step", "hohtap small input step under the host's ground ripple",
                                [*includes, "vsig vsig vstep dc {vcm}", source], vectors, RIPPLE_STEP, RECORD_STOP)
    vin, *taps = require(found, [name[2:-1] for name in vectors], "step.data")
    return cascade_step_fit(time, vin, np.array(taps), STEP_START)


def q_figures(folder, includes):
    # ngspice's ac analysis cannot carry the ripple, so Q then comes from a transient
    rippled = ground_settings()["ground_ripple"] != 0
    fns, qs = step_q(folder, includes) if rippled else ac_q(folder, includes)
    figures = [("q_mean", qs.mean())]
    for k in range(SECTIONS):
        figures += [(f"q{k + 1}", qs[k]), (f"fn{k + 1}_hz", fns[k])]
    return figures


def burst_figures(folder, includes):
    rippled = ground_settings()["ground_ripple"] != 0
    f = section_fn(folder, includes, 1)
    time, _, taps, _ = run_burst(folder, includes, f, step=BURST_STEP if rippled else None, save_v1=False)
    return [("ripple_mvpp", 1e3 * ripple(time, taps, burst_end(f), f)), ("fn_hz", f)]


FIGURES = {"q": q_figures, "burst": burst_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"ground: arguments {' '.join(argv)!r}, where one of {', '.join(FIGURES)} is needed", file=sys.stderr)
        return 2

    def compute():
        header, netlist, folder = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        Path(folder).mkdir(parents=True, exist_ok=True)
        return FIGURES[argv[0]](folder, deck_includes(header, netlist))

    return print_figures("ground", compute)


if __name__ == "__main__":
    sys.exit(main())
