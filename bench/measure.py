#!/usr/bin/env python3
import math
import os
import sys

CODES = 64
BITS = 6


class MeasureError(Exception):
    pass


# WRDATA FILES

def read_columns(path, columns):
    """Rows of an ngspice wrdata file, which holds a scale and a value for each vector."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * columns:
                raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


# TRIM SEARCH

def sar_pick(vref_by_code, target, offset=0.0):
    """Code that the search finds: a bit is cleared when the comparator sees vref above target + offset."""
    if len(vref_by_code) != CODES:
        raise MeasureError(f"expected {CODES} codes, found {len(vref_by_code)}")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not vref_by_code[trial] - target > offset:
            code = trial
    return code


def trip_offset(ref_levels, outputs, signal, threshold):
    """Input offset of a comparator whose ref input was stepped past a fixed signal: trip point minus signal."""
    if len(ref_levels) != len(outputs) or len(ref_levels) < 2:
        raise MeasureError("offset sweep too short")
    for k in range(1, len(ref_levels)):
        before, after = outputs[k - 1] - threshold, outputs[k] - threshold
        if before * after <= 0 and before != after:
            fraction = before / (before - after)
            trip = ref_levels[k - 1] + fraction * (ref_levels[k] - ref_levels[k - 1])
            return signal - trip
    raise MeasureError("the comparator never switched over the offset sweep")


def largest_step(vref_by_code):
    """Largest rise of vref from one code to the next."""
    if len(vref_by_code) < 2:
        raise MeasureError("code sweep too short")
    return max(upper - lower for lower, upper in zip(vref_by_code, vref_by_code[1:]))


# SWEEP FIGURES

UPDOWN_LIMIT = 0.5e-3           # vref down and up again: a larger gap means a second operating point


def box_ppm_per_c(temperatures, values):
    """Box temperature coefficient about the mean value."""
    if len(values) < 2 or max(temperatures) == min(temperatures):
        raise MeasureError("temperature sweep too short")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * (max(temperatures) - min(temperatures))) * 1e6


def line_pct_per_v(supplies, values):
    """Line sensitivity as the spread over the supply range, about the mean value."""
    if len(values) < 2 or max(supplies) == min(supplies):
        raise MeasureError("supply sweep too short")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * (max(supplies) - min(supplies))) * 100


def settle_time(times, values, tolerance, final):
    """First time after which the value stays within tolerance (a fraction) of final, its DC value."""
    if len(times) < 2:
        raise MeasureError("waveform too short")
    band = abs(final) * tolerance
    settled = None
    for time, value in zip(times, values):
        if abs(value - final) > band:
            settled = None
        elif settled is None:
            settled = time
    if settled is None or settled >= times[-1]:
        raise MeasureError("never settled within the run")
    return settled


def read_figures(path, names):
    """Figures that a deck printed as 'name = value' in its log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2 and fields[0].strip() in names:
                try:
                    found[fields[0].strip()] = float(fields[1])
                except ValueError:
                    raise MeasureError(f"{path}: not a number: {line.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def falling_cross(times, values, level, after):
    """Time of the last fall of values through level (a list as long as times) after the given time."""
    crossing = None
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        before, now = values[k - 1] - level[k - 1], values[k] - level[k]
        if before > 0 >= now:
            crossing = times[k - 1] + before / (before - now) * (times[k] - times[k - 1])
    return crossing


def interpolate(times, values, time):
    for k in range(1, len(times)):
        if times[k] >= time:
            span = times[k] - times[k - 1]
            fraction = (time - times[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    raise MeasureError(f"no sample at {time:g} s")


# BENCH POSTS

def normal_mode_sweep(folder):
    """vref at each code in normal mode from the sweep up, with each code where the bypass read closed (a
    point that ngspice's transient fallback left) taken from the sweep down instead."""
    up = read_columns(os.path.join(folder, "vref_test_off.txt"), 2)
    if len(up) != CODES:
        raise MeasureError(f"expected {CODES} codes in normal mode, found {len(up)}")
    values = [row[1] for row in up]
    closed = [code for code, row in enumerate(up) if row[2] > BYPASS_OFF_V]
    if closed:
        down = {int(round(row[0])): row for row in read_columns(os.path.join(folder, "vref_test_off_down.txt"), 2)}
        if sorted(down) != list(range(CODES)):
            raise MeasureError("the sweep down in normal mode does not cover codes 0 to 63")
        for code in closed:
            if down[code][2] > BYPASS_OFF_V:
                raise MeasureError(f"the bypass reads closed at code {code} in normal mode, both ways")
            values[code] = down[code][1]
    return values, len(closed)


def post_trim_dc(folder, target):
    test_on = [row[1] for row in read_columns(os.path.join(folder, "vref_test_on.txt"), 1)]
    test_off, from_down = normal_mode_sweep(folder)
    print(f"codes_from_sweep_down = {from_down}")
    sweep = read_columns(os.path.join(folder, "offset.txt"), 2)
    supply = float(os.environ["SIGNOFF_VDD"])
    signal = sweep[0][2]
    offset = trip_offset([row[0] for row in sweep], [row[1] for row in sweep], signal, supply / 2)
    code = sar_pick(test_on, target, offset)
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"code = {code}")
    print(f"saturated = {int(code in (0, CODES - 1))}")
    if code in (0, CODES - 1):
        print(f"trim code {code} is at the end of the range: saturated")
    print(f"vref_trimmed_v = {test_off[code]:.6f}")
    print(f"max_step_pct = {largest_step(test_off) / target * 100:.4f}")


def post_tc(folder, target):
    search = read_columns(os.path.join(folder, "vref_27c.txt"), 2)
    code = sar_pick([row[1] for row in search], target)
    groups = {}
    for row in read_columns(os.path.join(folder, "vref_temp.txt"), 2):
        groups.setdefault(int(round(row[2])), []).append(row)
    if code not in groups:
        raise MeasureError(f"no temperature sweep at code {code}, the code the search picks")
    temperatures, values = [row[0] for row in groups[code]], [row[1] for row in groups[code]]
    print(f"code = {code}")
    print(f"vref_min_v = {min(values):.6f}")
    print(f"vref_max_v = {max(values):.6f}")
    print(f"tc_box_ppm = {box_ppm_per_c(temperatures, values):.3f}")


def good_trip(supplies, good, bad, rising):
    """Supply at which good crosses bad, the last crossing in the sweep's direction."""
    trip = None
    for k in range(1, len(supplies)):
        before, now = good[k - 1] - bad[k - 1], good[k] - bad[k]
        if (before < 0 <= now) if rising else (before > 0 >= now):
            trip = supplies[k - 1] + before / (before - now) * (supplies[k] - supplies[k - 1])
    if trip is None:
        raise MeasureError(f"supply good never {'rises' if rising else 'falls'} in the sweep")
    return trip


# Bench line's supply ramp: down from 2.0 V to 1.0 V by this time, held, and up again from LINE_RAMP_UP
LINE_RAMP_DOWN = 20e-3
LINE_RAMP_UP = 21e-3


def post_line(folder, target):
    search = read_columns(os.path.join(folder, "vref_code.txt"), 1)
    code = sar_pick([row[1] for row in search], target)
    deck_code = read_figures(os.path.join(folder, "run.log"), ["code_deck"])["code_deck"]
    if int(round(deck_code)) != code:
        raise MeasureError(f"the deck swept the supply at code {deck_code:g}, the search picks {code}")
    print(f"code = {code}")

    down = {round(row[0], 4): row[1] for row in read_columns(os.path.join(folder, "supply_down.txt"), 1)}
    up = {round(row[0], 4): row[1] for row in read_columns(os.path.join(folder, "supply_up.txt"), 1)}
    if sorted(down) != sorted(up) or min(down) > 1.6 + 1e-6 or max(down) < 2.0 - 1e-6:
        raise MeasureError("the sweeps down and up do not both cover 1.6 to 2.0 V at the same supplies")
    supplies = sorted(down)
    print(f"ls_pct_per_v = {line_pct_per_v(supplies, [down[supply] for supply in supplies]):.5f}")
    gap = max(abs(down[supply] - up[supply]) for supply in supplies)
    print(f"updown_uv = {gap * 1e6:.2f}")
    if gap > UPDOWN_LIMIT:
        raise MeasureError(f"vref differs by {gap * 1e3:.3f} mV between the sweeps down and up")

    ramp = read_columns(os.path.join(folder, "good_ramp.txt"), 4)
    falling = [row for row in ramp if row[0] <= LINE_RAMP_DOWN]
    rising = [row for row in ramp if row[0] >= LINE_RAMP_UP]
    if len(falling) < 2 or len(rising) < 2:
        raise MeasureError("the supply ramp is too short")
    fall = good_trip([row[1] for row in falling], [row[3] for row in falling], [row[4] for row in falling], False)
    rise = good_trip([row[1] for row in rising], [row[3] for row in rising], [row[4] for row in rising], True)
    vcore_at_fall = interpolate([-row[1] for row in falling], [row[2] for row in falling], -fall)
    print(f"good_rise_v = {rise:.4f}")
    print(f"good_fall_v = {fall:.4f}")
    print(f"good_fall_margin_v = {fall - vcore_at_fall:.4f}")


def post_startup(folder, tolerance):
    rows = read_columns(os.path.join(folder, "vref_start.txt"), 1)
    times, values = [row[0] for row in rows], [row[1] for row in rows]
    vref_dc = read_figures(os.path.join(folder, "run.log"), ["vref_dc_v"])["vref_dc_v"]
    tail = [value for time, value in zip(times, values) if time >= times[-1] * 0.9]
    if max(tail) - min(tail) > abs(vref_dc) * tolerance / 10:
        raise MeasureError("vref still moving over the last tenth of the run")
    print(f"vref_final_v = {values[-1]:.6f}")
    print(f"final_error_pct = {abs(values[-1] - vref_dc) / vref_dc * 100:.4f}")
    print(f"settle_ms = {settle_time(times, values, tolerance, vref_dc) * 1e3:.4f}")


# SUPPLY EVENTS
# Columns of benches ramp and dip: vdd, vref, vcore, vfilt and the bypass gate
BYPASS_OFF_V = 0.35             # a bypass gate above this conducts
SETTLE_DELAY = 2e-3             # vref is judged from this long after vdd reaches its final value
OPEN_MARGIN = 5e-3              # the run must go on at least this long after the bypass opens


def post_supply_event(folder, tolerance, name):
    rows = read_columns(os.path.join(folder, f"{name}.txt"), 5)
    times = [row[0] for row in rows]
    vref, vcore, vfilt, bypass = ([row[k] for row in rows] for k in (2, 3, 4, 5))
    figures = read_figures(os.path.join(folder, "run.log"),
                           ["vref_dc_v", "switch_vth_v", "supply_final_s", "event_start_s"])
    vref_dc, final = figures["vref_dc_v"], figures["supply_final_s"]

    if bypass[-1] > BYPASS_OFF_V:
        raise MeasureError(f"the bypass still conducts at the end of the run ({bypass[-1]:.3f} V)")
    print(f"bypass_gate_v = {bypass[-1]:.5f}")
    threshold = [level + figures["switch_vth_v"] for level in vcore]
    opened = falling_cross(times, bypass, threshold, figures["event_start_s"])
    if opened is None:
        # The gate never reached the switches' threshold after the event, so the ladder was left to itself
        # from the gate's highest point on. That is where the error is taken.
        after = [(gate - level, -time) for gate, level, time in zip(bypass, threshold, times)
                 if time > figures["event_start_s"]]
        if not after:
            raise MeasureError("no samples after the event")
        opened = -max(after)[1]
        print(f"{name}: the bypass gate never reached the switches' threshold after the event")
    if times[-1] - opened < OPEN_MARGIN:
        raise MeasureError(f"the run ends {(times[-1] - opened) * 1e3:.2f} ms after the bypass opened")
    error = interpolate(times, vfilt, opened) - interpolate(times, vcore, opened)
    print(f"open_ms = {opened * 1e3:.4f}")
    print(f"open_error_mv = {abs(error) * 1e3:.4f}")

    start = final + SETTLE_DELAY
    if times[-1] <= start:
        raise MeasureError("the run ends before vref is judged")
    tail = [abs(value - vref_dc) for time, value in zip(times, vref) if time >= start]
    print(f"tail_error_pct = {max(tail) / vref_dc * 100:.4f}")
    span = [(time, value) for time, value in zip(times, vref) if time >= final]
    try:
        settled = settle_time([time for time, _ in span], [value for _, value in span], tolerance, vref_dc)
        print(f"settle_ms = {(settled - final) * 1e3:.4f}")
    except MeasureError:
        print(f"{name}: vref never stays within {tolerance * 100:g}% of its DC value")


def post_ramp(folder, tolerance):
    post_supply_event(folder, tolerance, "ramp")


def post_dip(folder, tolerance):
    post_supply_event(folder, tolerance, "dip")


# Windows of bench rearm: (event, start, end, DC value that vref settles to) in seconds
REARM_WINDOWS = [("dip", 5e-3, 11e-3, "vref_dc_code0_v"), ("code", 11e-3, 17e-3, "vref_dc_code13_v"),
                 ("test_en", 19e-3, 25e-3, None)]


def window(times, values, start, end):
    points = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(points) < 2:
        raise MeasureError(f"no samples between {start * 1e3:g} and {end * 1e3:g} ms")
    return [time for time, _ in points], [value for _, value in points]


def post_rearm(folder, tolerance):
    rows = read_columns(os.path.join(folder, "rearm.txt"), 2)
    times, vref, bypass = [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]
    dc = read_figures(os.path.join(folder, "run.log"), ["vref_dc_code0_v", "vref_dc_code13_v"])
    for event, start, end, final in REARM_WINDOWS:
        _, gate = window(times, bypass, start, end)
        if max(gate) < float(os.environ["SIGNOFF_VDD"]) / 2:
            raise MeasureError(f"{event}: the bypass did not close")
        if gate[-1] > BYPASS_OFF_V:
            raise MeasureError(f"{event}: the bypass still conducts at {end * 1e3:g} ms")
        print(f"{event}_bypass_end_v = {gate[-1]:.5f}")
        span, values = window(times, vref, start, end)
        tail = [value for time, value in zip(span, values) if time >= end - (end - start) / 10]
        if max(tail) - min(tail) > abs(values[-1]) * tolerance / 10:
            raise MeasureError(f"{event}: vref still moving at the end of its window")
        if final is None:
            _, before = window(times, vref, start - 0.1e-3, start)
            step = values[-1] - sum(before) / len(before)
            print(f"test_en_step_mv = {abs(step) * 1e3:.4f}")
        else:
            settled = settle_time(span, values, tolerance, dc[final])
            print(f"{event}_settle_ms = {(settled - start) * 1e3:.4f}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    posts = {"trim_dc": post_trim_dc, "tc": post_tc, "line": post_line, "startup": post_startup,
             "rearm": post_rearm, "ramp": post_ramp, "dip": post_dip}
    if len(argv) != 3 or argv[1] not in posts:
        print(f"usage: measure.py {'|'.join(posts)} VALUE", file=sys.stderr)
        return 2
    try:
        posts[argv[1]](folder, float(argv[2]))
    except (MeasureError, OSError, ValueError, IndexError, KeyError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
