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


def expm(matrix):
    """Matrix exponential by scaling and squaring of a degree-12 Taylor sum."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25)))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 13):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def simulate(fns, qs, gains, step, source):
    """Taps of the cascade for an input that is linear between samples.

    The first-order-hold discretisation is exact for a piecewise-linear
    source, which is what a SPICE PWL source applies. The cascade starts at
    rest. Returns one row per tap, sampled like the source.
    """
    a, b, c = cascade_state_space(fns, qs, gains)
    n = len(a)
    augmented = np.zeros((n + 2, n + 2))
    augmented[:n, :n] = a * step
    augmented[:n, n:n + 1] = b * step
    augmented[n, n + 1] = 1.0
    exponential = expm(augmented)
    phi = exponential[:n, :n]
    hold = exponential[:n, n]
    ramp = exponential[:n, n + 1]

    source = np.asarray(source, dtype=float)
    states = np.zeros((len(source), n))
    x = np.zeros(n)
    for i in range(len(source) - 1):
        states[i] = x
        x = phi @ x + hold * source[i] + ramp * (source[i + 1] - source[i])
    states[-1] = x
    return c @ states.T
