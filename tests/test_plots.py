import os
import subprocess
import sys

import pytest

PLOTS = os.path.join(os.path.dirname(__file__), "..", "doc", "plots")
CORNERS = ("tt", "slow", "fast")


def write_pairs(path, rows):
    with open(path, "w") as handle:
        for scale, *values in rows:
            handle.write(" ".join(f"{scale:.9e} {value:.9e}" for value in values) + "\n")


# MADE-UP RUN FOLDER
# A few points per corner, in the files and columns that the benches write.

def vref_temp(corner):
    return [[temp, 0.699 + 1e-5 * temp, 14] for temp in range(0, 71, 35)]


def vref_27c(corner):
    return [[27, 0.66 + 0.0013 * code, code] for code in (0, 13, 63)]


def psr_freq(corner):
    return [[frequency, -60.0, -20.0, -45.0] for frequency in (10, 1e3, 1e5, 1e6)]


def vref_start(corner):
    return [[0.0, 0.0], [1e-4, 0.5], [1e-3, 0.7], [1.2e-2, 0.7]]


FILES = {
    "vref_temperature": ("tc", "vref_temp.txt", vref_temp),
    "vref_code": ("tc", "vref_27c.txt", vref_27c),
    "rejection": ("psr", "psr_freq.txt", psr_freq),
    "startup": ("startup", "vref_start.txt", vref_start),
}


def make_run(root, plot):
    bench, name, rows = FILES[plot]
    for corner in CORNERS:
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        write_pairs(folder / name, rows(corner))
    return root / "spec" / bench


def draw(plot, run, out):
    return subprocess.run([sys.executable, os.path.join(PLOTS, f"{plot}.py"), str(run), "--out", str(out)],
                          capture_output=True, text=True)


# PLOTS

@pytest.mark.parametrize("plot", sorted(FILES))
def test_plot_drawn(tmp_path, plot):
    make_run(tmp_path / "run", plot)
    out = tmp_path / f"{plot}.png"
    result = draw(plot, tmp_path / "run", out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 100_000


# The messages are checked as well, so that a script which dies on a missing matplotlib does not pass.
@pytest.mark.parametrize("plot", sorted(FILES))
def test_missing_corner(tmp_path, plot):
    bench = make_run(tmp_path / "run", plot)
    for path in (bench / "slow").iterdir():
        path.unlink()
    (bench / "slow").rmdir()
    out = tmp_path / f"{plot}.png"
    result = draw(plot, tmp_path / "run", out)
    assert result.returncode != 0
    assert "no run folder" in result.stderr and "slow" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("plot", sorted(FILES))
def test_missing_file(tmp_path, plot):
    bench = make_run(tmp_path / "run", plot)
    name = FILES[plot][1]
    (bench / "fast" / name).unlink()
    out = tmp_path / f"{plot}.png"
    result = draw(plot, tmp_path / "run", out)
    assert result.returncode != 0
    assert "missing" in result.stderr and name in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("text", ["Error: no such vector v(vref)\n", "0 0.7 0\n1e-3\n", "0 nan 0 nan\n1 0.7 1 0.7\n"])
@pytest.mark.parametrize("plot", sorted(FILES))
def test_garbled_file(tmp_path, plot, text):
    bench = make_run(tmp_path / "run", plot)
    (bench / "tt" / FILES[plot][1]).write_text(text)
    out = tmp_path / f"{plot}.png"
    result = draw(plot, tmp_path / "run", out)
    assert result.returncode != 0
    assert f"{plot}: " in result.stderr and "Traceback" not in result.stderr
    assert not out.exists()


# A psr run from before vref was added has two vectors, and must not be drawn as if it had three.
def test_rejection_without_vref(tmp_path):
    bench = make_run(tmp_path / "run", "rejection")
    write_pairs(bench / "slow" / "psr_freq.txt", [[frequency, -60.0, -20.0] for frequency in (10, 1e3, 1e6)])
    out = tmp_path / "rejection.png"
    result = draw("rejection", tmp_path / "run", out)
    assert result.returncode != 0
    assert "psr_freq.txt" in result.stderr and "expected 6 fields, found 4" in result.stderr
    assert not out.exists()
