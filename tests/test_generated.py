import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parents[1]


def test_loop_deck_follows_the_bias_cell(tmp_path):
    out = tmp_path / "loop_lineend.spi"
    subprocess.run([sys.executable, str(ROOT / "benches" / "make_loop.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "benches" / "loop_lineend.spi").read_text()
