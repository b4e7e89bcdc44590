import math
import re
import sys
from pathlib import Path

from .spice import MeasureError

SAMPLE_FOLDER = re.compile(r".*_sample_(\d+)$")
LOGS = ("command.log", "post.log", "run.log")


def figure_in(folder, figure):
    """The value printed as "figure = value" in a run folder's log."""
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)", re.MULTILINE)
    for name in LOGS:
        log = folder / name
        if log.is_file():
            found = pattern.findall(log.read_text(errors="replace"))
            if len(found) > 1:
                raise MeasureError(f"{log}: {figure} is printed {len(found)} times")
            if found:
                try:
                    value = float(found[0])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise MeasureError(f"{log}: {figure} = {found[0]!r} is not a number")
                return value
    raise MeasureError(f"{folder}: no {figure} in {', '.join(LOGS)}")


def sample_values(bench_folder, figure, count):
    """figure of each mismatch sample run under a bench's folder, keyed by sample number."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise MeasureError(f"{bench_folder} is not a folder")
    values = {}
    for folder in bench_folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match and folder.is_dir():
            values[int(match.group(1))] = figure_in(folder, figure)
    if sorted(values) != list(range(1, count + 1)):
        raise MeasureError(f"{bench_folder}: samples {sorted(values)} where 1 to {count} are needed")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("samples: usage: python3 -m hohtap.samples BENCH_FOLDER FIGURE LIMIT COUNT", file=sys.stderr)
        return 2
    folder, figure, limit, count = argv
    try:
        values = sample_values(folder, figure, int(count))
        limit = float(limit)
    except (MeasureError, ValueError) as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1
    worst = max(values, key=values.get)
    over = sum(value > limit for value in values.values())
    print(f"{folder}: {over} of {len(values)} samples over {limit:g}, worst {values[worst]:.4g} (sample {worst})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
