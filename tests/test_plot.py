# ----------------------------------------------------------------------------
# test_plot.py: swap plot from a generated table
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import make_cases as case

ROOT = Path(__file__).resolve().parent.parent
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def plot(source, target):
    return subprocess.run([sys.executable, "-m", "klovan.plot", str(source), str(target)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_swap_plot_is_written(tmp_path):
    target = tmp_path / "swap.png"
    result = plot(case.CASES / "nominal" / "swap.txt", target)
    assert result.returncode == 0, result.stderr
    assert target.read_bytes().startswith(PNG_SIGNATURE)


def test_swap_plot_needs_sel(tmp_path):
    lines = (case.CASES / "nominal" / "swap.txt").read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(sel)"]
    assert len(keep) == len(header) - 1
    source = tmp_path / "swap.txt"
    source.write_text("".join(" ".join(line.split()[index] for index in keep) + "\n"
                              for line in lines if line.strip()))

    target = tmp_path / "swap.png"
    result = plot(source, target)
    assert result.returncode != 0
    assert "v(sel)" in result.stderr
    assert not target.exists()
