import numpy as np

SECTIONS = 8
FN_FIRST_HZ = 4000.0
FN_LAST_HZ = 500.0
Q_NOMINAL = 2.8
Q_STRETCH = 3.5


def nominal_fn(section):
    if not 1 <= section <= SECTIONS:
        raise ValueError(f"section {section} is outside 1..{SECTIONS}")
    step = (FN_FIRST_HZ / FN_LAST_HZ) ** (1.0 / (SECTIONS - 1))
    return FN_FIRST_HZ / step ** (section - 1)


def nominal_fns():
    return np.array([nominal_fn(k) for k in range(1, SECTIONS + 1)])


def section_response(freq, fn, q, gain=1.0):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    w = 2 * np.pi * fn
    return gain / (1 + s / (w * q) + (s / w) ** 2)


def cascade_taps(freq, fns, qs, gains=None):
    """Tap responses to the cascade input, one row per tap."""
    fns = np.asarray(fns, dtype=float)
    qs = np.broadcast_to(np.asarray(qs, dtype=float), fns.shape)
    gains = np.ones_like(fns) if gains is None else np.broadcast_to(np.asarray(gains, dtype=float), fns.shape)
    taps = np.empty((len(fns), len(freq)), dtype=complex)
    previous = np.ones(len(freq), dtype=complex)
    for k, (fn, q, gain) in enumerate(zip(fns, qs, gains)):
        previous = previous * section_response(freq, fn, q, gain)
        taps[k] = previous
    return taps


def cascade_state_space(fns, qs, gains=None):
    """State-space model of the cascade with the taps as outputs.

    The second state of each section is its output's derivative over w, which
    keeps every entry of A near w and the matrix exponential well scaled.
    """
    fns = np.asarray(fns, dtype=float)
    qs = np.broadcast_to(np.asarray(qs, dtype=float), fns.shape)
    gains = np.ones_like(fns) if gains is None else np.broadcast_to(np.asarray(gains, dtype=float), fns.shape)
    n = len(fns)
    a = np.zeros((2 * n, 2 * n))
    b = np.zeros((2 * n, 1))
    c = np.zeros((n, 2 * n))
    for k in range(n):
        w = 2 * np.pi * fns[k]
        y, dy = 2 * k, 2 * k + 1
        a[y, dy] = w
        a[dy, y] = -w
        a[dy, dy] = -w / qs[k]
        if k == 0:
            b[dy, 0] = w * gains[k]
        else:
            a[dy, 2 * (k - 1)] = w * gains[k]
        c[k, y] = 1.0
    return a, b, c


def simulate(fns, qs, gains, step, source):
    """Taps of the cascade for an input sampled every step, one row per tap.

    lsim holds the input linear between samples, as a SPICE PWL source does,
    and starts the cascade at rest.
    """
    a, b, c = cascade_state_space(fns, qs, gains)
    source = np.asarray(source, dtype=float)
    time = step * np.arange(len(source))
    # scipy.signal takes most of a second to import, and each fit runs in its own process
    from scipy import signal

    _, taps, _ = signal.lsim((a, b, c, np.zeros((len(c), 1))), source, time)
    return np.atleast_2d(taps.T)
