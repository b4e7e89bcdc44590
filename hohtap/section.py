import os
import sys

from .burst import parse_section
from .fit import fit_section, search_band
from .spice import MeasureError, print_figures, read_wrdata, require


def measure(path, section):
    freq, vectors = read_wrdata(path, "frequency", complex_values=True)
    vin, vout = require(vectors, ["vin", "vout"], path)
    if (vin == 0).any() or (vout == 0).any():
        raise MeasureError(f"{path}: the input or the output is exactly zero")
    band = search_band(freq, section)
    fn, q, _, _ = fit_section(freq[band], (vout / vin)[band])
    return [("q", q), ("fn_hz", fn)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2:
        print("usage: python3 -m hohtap.section [section.data [SECTION]]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if argv:
        path = argv[0]
    elif folder:
        path = os.path.join(folder, "section.data")
    else:
        print("section: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    text = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_SECTION")

    def compute():
        if text is None:
            raise MeasureError("no section given and SIGNOFF_SECTION is not set")
        return measure(path, parse_section(text))

    return print_figures("section", compute)


if __name__ == "__main__":
    sys.exit(main())
