import os
import subprocess
import sys

import pytest

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")
sys.path.insert(0, BENCH)

import load  # noqa: E402
from measure import MeasureError  # noqa: E402

VREF = 0.7
SLOPE = 100.0  # V/A, vref's fall with DC load in the made-up run


def write_pairs(path, rows):
    with open(path, "w") as handle:
        for scale, *values in rows:
            handle.write(" ".join(f"{scale:.9e} {value:.9e}" for value in values) + "\n")


def load_at(time):
    level = 0.0
    for _, start, edge_end, _, final in load.LOAD_EVENTS:
        if time >= edge_end:
            level = final
        elif time > start:
            before = level
            level = before + (final - before) * (time - start) / (edge_end - start)
    return level


# MADE-UP RUN FOLDER
# vref follows its DC curve exactly, except for a dip of dip_v lasting dip_s after the start of the 10 uA step.

def make_run(folder, dip_v=0.0, dip_s=0.0):
    sweep = [(index * 4e-7, index * 4e-7, VREF - SLOPE * index * 4e-7) for index in range(301)]
    write_pairs(folder / "load_dc.txt", [[setting, current, value] for setting, current, value in sweep])
    rows = []
    time = 0.0
    while time <= 24e-3:
        current = load_at(time)
        value = VREF - SLOPE * current
        if 4.5e-3 <= time < 4.5e-3 + dip_s:
            value -= dip_v
        rows.append([time, value, current])
        time += 2e-6
    write_pairs(folder / "load_tran.txt", rows)


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(BENCH, "load.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# FIGURES

def test_follows_dc_curve(tmp_path):
    make_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["step_200n_droop_mv"] == pytest.approx(0.0, abs=1e-3)
    assert values["step_10u_settle_us"] == 0.0
    assert values["ramp_40u_settle_us"] == 0.0
    assert values["ramp_40u_vref_min_v"] == pytest.approx(VREF - SLOPE * 40e-6, abs=1e-5)


def test_dip_and_settling(tmp_path):
    make_run(tmp_path, dip_v=0.02, dip_s=100e-6)
    values = figures(run_post(tmp_path).stdout)
    assert values["step_10u_droop_mv"] == pytest.approx(20.0, abs=1e-3)
    assert values["step_10u_settle_us"] == pytest.approx(100.0, abs=2.1)
    assert values["step_200n_droop_mv"] == pytest.approx(0.0, abs=1e-3)


def test_never_settles(tmp_path):
    make_run(tmp_path, dip_v=0.02, dip_s=4e-3)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "step_10u" in result.stderr and "not back within 1%" in result.stderr


def test_load_outside_sweep(tmp_path):
    make_run(tmp_path)
    rows = [line.split() for line in (tmp_path / "load_dc.txt").read_text().splitlines()]
    (tmp_path / "load_dc.txt").write_text("\n".join(" ".join(row) for row in rows[:100]) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "outside the DC sweep" in result.stderr


def test_missing_file(tmp_path):
    make_run(tmp_path)
    (tmp_path / "load_tran.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "load_tran.txt: missing" in result.stderr


def test_interpolate():
    assert load.interpolate(1.5, [1.0, 2.0], [10.0, 20.0]) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        load.interpolate(3.0, [1.0, 2.0], [10.0, 20.0])
