#!/usr/bin/env python3
import os
import sys

from measure import MeasureError, read_columns

# Events of bench load: (name, start, end of the edge or ramp, end of the window, load after it), in s and A
LOAD_EVENTS = [
    ("step_200n", 0.5e-3, 0.501e-3, 2.5e-3, 200e-9),
    ("release_200n", 2.5e-3, 2.501e-3, 4.5e-3, 0.0),
    ("step_10u", 4.5e-3, 4.501e-3, 7.5e-3, 10e-6),
    ("release_10u", 7.5e-3, 7.501e-3, 10.5e-3, 0.0),
    ("ramp_40u", 10.5e-3, 20.5e-3, 24e-3, 40e-6),
]
TOLERANCE = 0.01
LOAD_MATCH = 0.02
LOAD_FLOOR = 1e-12  # A, what the node shunts leave at no load


def interpolate(x, xs, ys):
    """Piecewise-linear y(x) on an ascending xs; x must lie within it."""
    if not xs[0] - LOAD_FLOOR <= x <= xs[-1]:
        raise MeasureError(f"load {x:.4g} A outside the DC sweep ({xs[0]:.4g} to {xs[-1]:.4g} A)")
    x = max(x, xs[0])
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[low]
    return ys[low] + (ys[high] - ys[low]) * (x - xs[low]) / (xs[high] - xs[low])


def dc_curve(rows):
    """vref against load current from the sweep of the load's conductance, up to the largest current it drew."""
    loads, values = [row[1] for row in rows], [row[2] for row in rows]
    peak = loads.index(max(loads))
    loads, values = loads[:peak + 1], values[:peak + 1]
    if len(loads) < 2 or any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise MeasureError("the DC sweep's load currents do not ascend")
    return loads, values


def event_figures(times, vref, load, loads, values, event):
    """Droop and overshoot against vref's DC value at the same load, and the time back within the band."""
    name, start, edge_end, end, final_load = event
    points = [(time, value, current) for time, value, current in zip(times, vref, load) if start <= time <= end]
    if len(points) < 2:
        raise MeasureError(f"{name}: no samples between {start * 1e3:g} and {end * 1e3:g} ms")
    held = [current for time, _, current in points if time >= edge_end]
    scale = max(abs(final_load), 1e-9)
    if not held or max(abs(current - final_load) for current in held) > LOAD_MATCH * scale:
        raise MeasureError(f"{name}: the load does not reach {final_load:g} A after the edge")

    errors = [(time, value - interpolate(current, loads, values), interpolate(current, loads, values))
              for time, value, current in points]
    below = max(-error for _, error, _ in errors)
    above = max(error for _, error, _ in errors)
    outside = [time for time, error, target in errors if abs(error) > TOLERANCE * abs(target)]
    if outside and outside[-1] >= points[-1][0]:
        raise MeasureError(f"{name}: vref not back within {TOLERANCE:.0%} by {end * 1e3:g} ms")
    tail = [error for time, error, _ in errors if time >= end - (end - start) / 10]
    if max(tail) - min(tail) > abs(points[-1][1]) * TOLERANCE / 10:
        raise MeasureError(f"{name}: vref still moving at the end of its window")

    # A ramp is timed from its end, a step from its start.
    reference = edge_end if name.startswith("ramp") else start
    later = [time for time, _, _ in errors if outside and time > outside[-1]]
    back = max(later[0] - reference, 0.0) if later else 0.0
    return below, above, back


def post_load(folder):
    loads, values = dc_curve(read_columns(os.path.join(folder, "load_dc.txt"), 2))
    rows = read_columns(os.path.join(folder, "load_tran.txt"), 2)
    times, vref, load = [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]
    for event in LOAD_EVENTS:
        name = event[0]
        below, above, back = event_figures(times, vref, load, loads, values, event)
        if name.startswith("release"):
            print(f"{name}_overshoot_mv = {above * 1e3:.4f}")
        else:
            print(f"{name}_droop_mv = {below * 1e3:.4f}")
        if name.startswith("ramp"):
            print(f"{name}_overshoot_mv = {above * 1e3:.4f}")
        print(f"{name}_settle_us = {back * 1e6:.2f}")
    ramp_start, ramp_end = LOAD_EVENTS[-1][1], LOAD_EVENTS[-1][3]
    during = [value for time, value in zip(times, vref) if ramp_start <= time <= ramp_end]
    print(f"ramp_40u_vref_min_v = {min(during):.5f}")
    print(f"ramp_40u_vref_max_v = {max(during):.5f}")


def main(argv):
    if len(argv) != 1:
        print("usage: load.py", file=sys.stderr)
        return 2
    try:
        post_load(os.environ.get("SIGNOFF_DIR", "."))
    except (MeasureError, OSError, ValueError) as error:
        print(f"load: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
