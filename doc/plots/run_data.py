import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
DOC = Path(__file__).resolve().parents[1]


def fail(script, message):
    sys.exit(f"{script}: {message}")


def arguments(name):
    parser = argparse.ArgumentParser(prog=f"{name}.py")
    parser.add_argument("run", nargs="?", default="build/signoff/wander_volt", help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=DOC / f"{name}.png", help="PNG to write")
    return parser.parse_args()


def read_wrdata(script, run, bench, corner, name, vectors):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        fail(script, f"no run folder {folder} (bench {bench}, corner {corner})")
    try:
        rows = measure.read_columns(str(folder / name), vectors)
    except measure.MeasureError as error:
        fail(script, str(error))
    if len(rows) < 2:
        fail(script, f"{folder / name}: a single row, too few to draw")
    return [list(column) for column in zip(*rows)]


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, axes, out):
    axes.legend(frameon=False, fontsize="small")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
