import sys

import numpy as np

from .linear import SECTIONS, nominal_fn
from .spice import MeasureError, post_input, print_figures, read_wrdata, require

BAND = (0.1, 3.0)
COVERAGE = (0.5, 1.5)
MIN_POINTS = 12
MAX_RESIDUAL = 0.1
MAX_FN_DISAGREEMENT = 0.02
SEARCH_SPAN = 4.0


def find_fn(freq, ratio):
    """Frequency where the unwrapped phase of a ratio crosses -90 degrees.

    The crossing is interpolated in log frequency. Anything but exactly one
    crossing, falling from above -90 degrees, raises.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if len(freq) != len(ratio) or len(freq) < 2:
        raise MeasureError("find_fn needs two or more points of equal length")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("find_fn needs positive, increasing frequencies")
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise MeasureError("find_fn got a zero or non-finite ratio")

    phase = np.degrees(np.unwrap(np.angle(ratio))) + 90.0
    above = phase > 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) == 0:
        raise MeasureError(f"no crossing of -90 degrees from {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    if len(crossings) > 1:
        where = ", ".join(f"{freq[i]:.4g}" for i in crossings[:6])
        raise MeasureError(f"{len(crossings)} crossings of -90 degrees where one is needed (near {where} Hz)")
    i = crossings[0]
    if not above[i]:
        raise MeasureError(f"phase rises through -90 degrees near {freq[i]:.4g} Hz")

    # cot(phase) of a second-order section is 2 Q sinh(ln(f/fn)), nearly
    # straight in log f, so it is interpolated where both points allow it
    pair = phase[i:i + 2] - 90.0
    if np.all((pair > -180) & (pair < 0)):
        cotangent = 1 / np.tan(np.radians(pair))
        fraction = cotangent[0] / (cotangent[0] - cotangent[1])
    else:
        fraction = phase[i] / (phase[i] - phase[i + 1])
    log_f = np.log(freq[i]) + fraction * (np.log(freq[i + 1]) - np.log(freq[i]))
    return float(np.exp(log_f))


def fit_section(freq, ratio):
    """Fit a ratio of adjacent taps to G / (1 + s/(w Q) + s^2/w^2).

    With D(s) = (1 + s/(w Q) + s^2/w^2)/G, the error R - G/D is -R (1 - R D)
    to first order, so weighting the linear error 1 - R D by |R| gives a
    least-squares fit of the response itself, led by the points near the
    peak. Returns (fn, q, gain, residual), the residual as the rms error
    over the band relative to the peak of |R|.
    """
    freq = np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    estimate = find_fn(freq, ratio)
    low, high = COVERAGE[0] * estimate, COVERAGE[1] * estimate
    if freq[0] > low or freq[-1] < high:
        raise MeasureError(
            f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz around fn"
        )
    band = (freq >= BAND[0] * estimate) & (freq <= BAND[1] * estimate)
    if np.count_nonzero(band) < MIN_POINTS:
        raise MeasureError(f"{np.count_nonzero(band)} points around fn = {estimate:.4g} Hz, at least {MIN_POINTS} needed")

    # normalised frequency keeps the three columns of one size
    x = 1j * freq[band] / estimate
    r = ratio[band]
    weight = np.abs(r)
    basis = np.stack([r, r * x, r * x * x], axis=1) * weight[:, None]
    system = np.concatenate([basis.real, basis.imag])
    target = np.concatenate([weight, np.zeros(len(r))])
    (c0, c1, c2), *_ = np.linalg.lstsq(system, target, rcond=None)

    if not (np.all(np.isfinite([c0, c1, c2])) and c0 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"fit near {estimate:.4g} Hz has no positive fn and Q")
    fn = estimate * np.sqrt(c0 / c2)
    q = np.sqrt(c0 * c2) / c1
    gain = 1 / c0
    error = r - 1 / (c0 + c1 * x + c2 * x * x)
    residual = float(np.sqrt(np.mean(np.abs(error) ** 2)) / weight.max())

    if residual > MAX_RESIDUAL:
        raise MeasureError(f"fit near {estimate:.4g} Hz leaves {100 * residual:.3g}% rms error, over {100 * MAX_RESIDUAL:g}%")
    if abs(fn / estimate - 1) > MAX_FN_DISAGREEMENT:
        raise MeasureError(f"fitted fn {fn:.4g} Hz disagrees with the -90 degree point {estimate:.4g} Hz")
    return float(fn), float(q), float(gain), residual


def search_band(freq, section):
    """The points within SEARCH_SPAN of a section's nominal fn.

    Far above its fn a deep tap is so small that feedthrough in the section
    turns the phase of the ratio back through -90 degrees, so the search
    keeps to this band, which the sweep must cover whole.
    """
    low, high = nominal_fn(section) / SEARCH_SPAN, nominal_fn(section) * SEARCH_SPAN
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover the search band {low:.4g} to {high:.4g} Hz")
    return (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))


def fit_cascade(freq, vin, taps):
    fns, qs = [], []
    previous = vin
    for k, tap in enumerate(taps, start=1):
        try:
            band = search_band(freq, k)
            fn, q, _, _ = fit_section(freq[band], (tap / previous)[band])
        except MeasureError as error:
            raise MeasureError(f"section {k}: {error}") from None
        fns.append(fn)
        qs.append(q)
        previous = tap
    return np.array(fns), np.array(qs)


def figures(fns, qs):
    ratios = fns[:-1] / fns[1:]
    lines = [("fn1_hz", fns[0]), (f"fn{len(fns)}_hz", fns[-1]), ("fn_ratio_min", ratios.min())]
    lines += [(f"q{k}", q) for k, q in enumerate(qs, start=1)]
    lines += [("q_mean", qs.mean())]
    lines += [(f"fn{k}_hz", fns[k - 1]) for k in range(2, len(fns))]
    return lines


def measure(path):
    freq, vectors = read_wrdata(path, "frequency", complex_values=True)
    names = ["vin"] + [f"vtap{k}" for k in range(1, SECTIONS + 1)]
    vin, *taps = require(vectors, names, path)
    if np.any(vin == 0) or np.any([np.any(tap == 0) for tap in taps]):
        raise MeasureError(f"{path}: a tap or the input is exactly zero")
    return figures(*fit_cascade(freq, vin, taps))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = post_input("fit", argv, "ac.data")
    if path is None:
        return 2

    return print_figures("fit", lambda: measure(path))


if __name__ == "__main__":
    sys.exit(main())
