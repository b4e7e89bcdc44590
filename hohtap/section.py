import sys

import numpy as np

from .fit import fit_section, search_band
from .linear import SECTIONS
from .spice import MeasureError, post_input, print_figures, read_wrdata, require


def cascade_position(path, values):
    """The cascade position that the deck biased its section at, from the constant column it writes."""
    if np.any(values.imag != 0) or np.any(values.real != values.real[0]):
        raise MeasureError(f"{path}: cascade_position is not one constant")
    value = float(values.real[0])
    if not value.is_integer() or not 1 <= value <= SECTIONS:
        raise MeasureError(f"{path}: cascade_position {value:g} is not a position from 1 to {SECTIONS}")
    return int(value)


def measure(path):
    freq, vectors = read_wrdata(path, "frequency", complex_values=True)
    vin, vout, positions = require(vectors, ["vin", "vout", "cascade_position"], path)
    position = cascade_position(path, positions)
    if (vin == 0).any() or (vout == 0).any():
        raise MeasureError(f"{path}: the input or the output is exactly zero")
    band = search_band(freq, position)
    fn, q, _, _ = fit_section(freq[band], (vout / vin)[band])
    return [("q", q), ("fn_hz", fn), ("position", position)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = post_input("section", argv, "section.data")
    if path is None:
        return 2

    return print_figures("section", lambda: measure(path))


if __name__ == "__main__":
    sys.exit(main())
