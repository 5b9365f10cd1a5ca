import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_pairs(path, columns):
    """Write rows in wrdata's layout: a scale and a value for each vector."""
    with open(path, "w") as handle:
        for row in columns:
            scale, values = row[0], row[1:]
            handle.write(" ".join(f"{scale:.9e} {value:.9e}" for value in values) + "\n")


def linear_codes(start=0.66, step=0.0013):
    return [start + step * code for code in range(64)]


# WRDATA FILES

def test_read_columns_known(tmp_path):
    path = tmp_path / "v.txt"
    write_pairs(path, [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]])
    assert measure.read_columns(str(path), 2) == [[0.0, 1.0, 2.0], [1.0, 3.0, 4.0]]


CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("name", ["wrdata_truncated.txt", "wrdata_error_text.txt"])
def test_read_columns_cases(name):
    with pytest.raises(MeasureError):
        measure.read_columns(os.path.join(CASES, name), 1)


def test_read_columns_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(str(tmp_path / "none.txt"), 1)


@pytest.mark.parametrize("text", ["", "0 1 2\n", "0 nan\n", "0 x\n", "1e-3 0.7 2e-3\n"])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "v.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(str(path), 1)


# TRIM SEARCH

def test_sar_pick_known():
    # 0.66 + 30 * 1.3 mV = 0.699 V is the last code at or below 0.700 V
    assert measure.sar_pick(linear_codes(), 0.700) == 30


def test_sar_pick_offset_sign():
    # a comparator that trips 2 mV high lets the search climb to 0.7016 V
    assert measure.sar_pick(linear_codes(), 0.700, offset=0.002) == 32
    assert measure.sar_pick(linear_codes(), 0.700, offset=-0.002) == 29


def test_sar_pick_ends():
    assert measure.sar_pick(linear_codes(), 0.5) == 0
    assert measure.sar_pick(linear_codes(), 0.9) == 63


def test_sar_pick_wrong_length():
    with pytest.raises(MeasureError):
        measure.sar_pick(linear_codes()[:32], 0.700)


def test_trip_offset_known():
    refs = [0.690 + 0.0001 * k for k in range(201)]
    outputs = [1.8 if ref < 0.6990 else 0.0 for ref in refs]
    assert measure.trip_offset(refs, outputs, 0.700, 0.9) == pytest.approx(0.001, abs=1e-4)
    outputs = [1.8 if ref < 0.7015 else 0.0 for ref in refs]
    assert measure.trip_offset(refs, outputs, 0.700, 0.9) == pytest.approx(-0.0015, abs=1e-4)


def test_trip_offset_never_switches():
    with pytest.raises(MeasureError):
        measure.trip_offset([0.69, 0.70, 0.71], [1.8, 1.8, 1.8], 0.700, 0.9)


def test_largest_step_both_orders():
    codes = linear_codes()
    codes[40] += 0.004
    assert measure.largest_step(codes) == pytest.approx(0.0053)
    codes = linear_codes()
    codes[10] += 0.002
    codes[50] += 0.004
    assert measure.largest_step(codes) == pytest.approx(0.0053)
    codes = linear_codes()
    codes[50] += 0.002
    codes[10] += 0.004
    assert measure.largest_step(codes) == pytest.approx(0.0053)


# SWEEP FIGURES

def test_box_tc_known_and_order():
    temperatures = [0, 35, 70]
    # 0.7 mV over 70 C on 0.7 V is 14.3 ppm/C
    assert measure.box_ppm_per_c(temperatures, [0.7000, 0.7007, 0.7000]) == pytest.approx(14.28, rel=1e-3)
    assert measure.box_ppm_per_c(temperatures, [0.7007, 0.7000, 0.7007]) == pytest.approx(14.27, rel=1e-3)


def test_line_known():
    assert measure.line_pct_per_v([1.6, 1.8, 2.0], [0.6993, 0.7000, 0.7007]) == pytest.approx(0.5, rel=1e-3)
    assert measure.line_pct_per_v([1.6, 1.8, 2.0], [0.7007, 0.7000, 0.6993]) == pytest.approx(0.5, rel=1e-3)


def test_sweeps_too_short():
    with pytest.raises(MeasureError):
        measure.box_ppm_per_c([27], [0.7])
    with pytest.raises(MeasureError):
        measure.line_pct_per_v([1.8, 1.8], [0.7, 0.7])


def test_settle_time_exponential():
    tau = 1e-4
    times = [k * 1e-6 for k in range(3001)]
    values = [0.7 * (1 - math.exp(-time / tau)) for time in times]
    # 1% of the final value is reached after tau ln(100)
    assert measure.settle_time(times, values, 0.01, final=0.7) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_overshoot():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.703, 0.72, 0.7005, 0.7, 0.7]
    assert measure.settle_time(times, values, 0.01, final=0.7) == 3.0


def test_settle_time_against_dc_not_last_sample():
    # a waveform stranded at 0.257 V has settled on its own last sample, never on its DC value of 0.7 V
    times = [k * 1e-4 for k in range(100)]
    values = [0.257] * 100
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 0.01, final=0.7)


def test_settle_time_never():
    with pytest.raises(MeasureError):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.3, 0.7], 0.01, final=0.8)


# BENCH POSTS

def trim_dc_files(folder, offset):
    codes = linear_codes()
    write_pairs(os.path.join(folder, "vref_test_on.txt"), [[code, value] for code, value in enumerate(codes)])
    write_pairs(os.path.join(folder, "vref_test_off.txt"),
                [[code, value + 0.0001, 5e-8] for code, value in enumerate(codes)])
    refs = [0.6895 + 0.0001 * k for k in range(121)]
    write_pairs(os.path.join(folder, "offset.txt"),
                [[ref, 1.8 if ref < 0.6955 - offset else 0.0, 0.6955] for ref in refs])


def test_post_trim_dc(tmp_path, monkeypatch, capsys):
    trim_dc_files(str(tmp_path), 0.002)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "trim_dc", "0.700"]) == 0
    printed = capsys.readouterr().out
    assert "offset_mv = 2.0" in printed
    assert "code = 32" in printed
    assert "saturated = 0" in printed
    assert "vref_trimmed_v = 0.701700" in printed
    assert "max_step_pct = 0.1857" in printed


def test_post_trim_dc_saturated(tmp_path, monkeypatch, capsys):
    trim_dc_files(str(tmp_path), 0.0)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "trim_dc", "0.95"]) == 0
    assert "saturated = 1" in capsys.readouterr().out


def test_post_missing_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for post in ["trim_dc", "tc", "line", "startup"]:
        assert measure.main(["measure.py", post, "0.700"]) == 1


def test_post_unknown():
    assert measure.main(["measure.py", "nothing", "0.700"]) == 2


def test_post_tc(tmp_path, monkeypatch, capsys):
    codes = linear_codes()
    write_pairs(tmp_path / "vref_27c.txt", [[27, value, code] for code, value in enumerate(codes)])
    rows = []
    for code, value in enumerate(codes):
        for temperature in range(0, 71, 10):
            # code 30 bows by 0.7 mV over the range, every other code by twice as much
            bow = (0.0007 if code == 30 else 0.0014) * (1 - ((temperature - 35) / 35) ** 2)
            rows.append([temperature, value + bow, code])
    write_pairs(tmp_path / "vref_temp.txt", rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "tc", "0.700"]) == 0
    printed = capsys.readouterr().out
    assert "code = 30" in printed
    figure = float(printed.split("tc_box_ppm = ")[1].split()[0])
    assert figure == pytest.approx(0.0007 * 48 / 49 / 0.6994 / 70 * 1e6, rel=0.01)


def good_sweeps(folder, fall=1.36, rise=1.36, vcore=0.70, gap=0.0, slope=0.0035):
    """Files of bench line: DC sweeps from 2.0 V to 1.6 V and back in 20 mV steps, with vref rising by slope
    volts per volt of supply, and a ramp from 2.0 V to 1.0 V over 20 ms, held 1 ms and back, sampled every
    20 us, with good crossing bad at the given trips."""
    supplies = [round(2.0 - 0.02 * k, 4) for k in range(21)]
    write_pairs(os.path.join(folder, "supply_down.txt"), [[v, 0.7 + slope * (v - 1.8)] for v in supplies])
    write_pairs(os.path.join(folder, "supply_up.txt"),
                [[v, 0.7 + slope * (v - 1.8) + gap] for v in reversed(supplies)])
    rows = []
    for k in range(2051):
        time = k * 20e-6
        if time <= 20e-3:
            supply, trip = 2.0 - time / 20e-3, fall
        elif time <= 21e-3:
            supply, trip = 1.0, fall
        else:
            supply, trip = 1.0 + (time - 21e-3) / 20e-3, rise
        good = supply if supply > trip else 0.0
        rows.append([time, supply, vcore, good, supply - good])
    write_pairs(os.path.join(folder, "good_ramp.txt"), rows)


def line_files(folder, deck_code=30):
    codes = linear_codes()
    write_pairs(os.path.join(folder, "vref_code.txt"), [[code, value] for code, value in enumerate(codes)])
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(f"code_deck = {deck_code}\n")


def test_post_line(tmp_path, monkeypatch, capsys):
    line_files(str(tmp_path))
    good_sweeps(str(tmp_path), fall=1.305, rise=1.405)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "line", "0.700"]) == 0
    printed = capsys.readouterr().out
    assert "code = 30" in printed
    assert float(printed.split("ls_pct_per_v = ")[1].split()[0]) == pytest.approx(0.0035 / 0.7 * 100, rel=1e-3)
    # good steps from 0 to vdd between samples 1 mV apart: the crossing of good and bad is half way
    assert figure(printed, "good_fall_v") == pytest.approx(1.305, abs=0.002)
    assert figure(printed, "good_rise_v") == pytest.approx(1.405, abs=0.002)
    assert figure(printed, "good_fall_margin_v") == pytest.approx(0.605, abs=0.002)
    assert figure(printed, "updown_uv") == pytest.approx(0.0, abs=0.01)


def test_post_line_other_code(tmp_path, monkeypatch):
    # the deck swept the supply at another code than the search picks from its own code sweep
    line_files(str(tmp_path), deck_code=31)
    good_sweeps(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "line", "0.700"]) == 1


def test_post_line_two_solutions(tmp_path, monkeypatch):
    line_files(str(tmp_path))
    good_sweeps(str(tmp_path), gap=0.001)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "line", "0.700"]) == 1


def test_post_line_never_good(tmp_path, monkeypatch):
    line_files(str(tmp_path))
    good_sweeps(str(tmp_path), rise=2.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "line", "0.700"]) == 1


def test_post_line_missing_sweep(tmp_path, monkeypatch):
    line_files(str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "line", "0.700"]) == 1


def write_log(path, figures):
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_post_startup(tmp_path, monkeypatch, capsys):
    tau = 2e-4
    times = [k * 1e-5 for k in range(601)]
    write_pairs(tmp_path / "vref_start.txt", [[time, 0.7 * (1 - math.exp(-time / tau))] for time in times])
    write_log(tmp_path / "run.log", {"vref_dc_v": 0.7})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup", "0.01"]) == 0
    printed = capsys.readouterr().out
    assert float(printed.split("settle_ms = ")[1].split()[0]) == pytest.approx(tau * math.log(100) * 1e3, rel=0.02)


def test_post_startup_stranded(tmp_path, monkeypatch):
    # still, but 2% under its DC value: never settled
    times = [k * 1e-5 for k in range(601)]
    write_pairs(tmp_path / "vref_start.txt", [[time, 0.686] for time in times])
    write_log(tmp_path / "run.log", {"vref_dc_v": 0.7})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup", "0.01"]) == 1


def test_post_startup_no_dc_value(tmp_path, monkeypatch):
    times = [k * 1e-5 for k in range(601)]
    write_pairs(tmp_path / "vref_start.txt", [[time, 0.7] for time in times])
    (tmp_path / "run.log").write_text("vref_dc_v = garbled\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup", "0.01"]) == 1


def test_post_startup_still_moving(tmp_path, monkeypatch):
    times = [k * 1e-5 for k in range(601)]
    write_pairs(tmp_path / "vref_start.txt", [[time, 0.1 + 100 * time] for time in times])
    write_log(tmp_path / "run.log", {"vref_dc_v": 0.7})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "startup", "0.01"]) == 1


def closed_point_files(folder, down_closed=False, down=True):
    """trim_dc files whose sweep up left code 40 to the transient fallback (bypass closed, vref far off), with
    a sweep down that reads it closed too if asked, or no sweep down."""
    trim_dc_files(str(folder), 0.0)
    codes = linear_codes()
    up = [[code, value + 0.0001, 5e-8] for code, value in enumerate(codes)]
    up[40] = [40, 0.31, 1.8]
    write_pairs(folder / "vref_test_off.txt", up)
    if down:
        rows = [[code, codes[code] + 0.0001, 5e-8] for code in reversed(range(64))]
        if down_closed:
            rows[63 - 40] = [40, 0.29, 1.8]
        write_pairs(folder / "vref_test_off_down.txt", rows)


def test_post_trim_dc_point_from_sweep_down(tmp_path, monkeypatch, capsys):
    closed_point_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "trim_dc", "0.700"]) == 0
    printed = capsys.readouterr().out
    assert figure(printed, "codes_from_sweep_down") == 1
    assert figure(printed, "max_step_pct") == pytest.approx(0.0013 / 0.7 * 100, rel=1e-3)


def test_post_trim_dc_closed_both_ways(tmp_path, monkeypatch):
    closed_point_files(tmp_path, down_closed=True)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "trim_dc", "0.700"]) == 1


def test_post_trim_dc_no_sweep_down(tmp_path, monkeypatch):
    closed_point_files(tmp_path, down=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "trim_dc", "0.700"]) == 1


def test_post_trim_dc_short_normal_mode(tmp_path, monkeypatch):
    trim_dc_files(str(tmp_path), 0.0)
    lines = (tmp_path / "vref_test_off.txt").read_text().splitlines()
    (tmp_path / "vref_test_off.txt").write_text("\n".join(lines[:40]) + "\n")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "trim_dc", "0.700"]) == 1


# BENCH REARM

def rearm_rows(tau=2e-4, dip_error=0.1, code_error=-0.05, step=2e-4, bypass_end=0.0, closes=True):
    """vref and the bypass gate through the three windows of bench rearm."""
    rows = []
    for k in range(2501):
        time = k * 1e-5
        vref, gate = 0.7, 0.0
        for event, start, _, _ in measure.REARM_WINDOWS:
            begun = time >= start + 2e-5
            if event == "dip" and begun and time < 11e-3:
                vref = 0.7 - dip_error * math.exp(-(time - start) / tau)
            if event == "code" and begun and time < 17e-3:
                vref = 0.7 - code_error * math.exp(-(time - start) / tau)
            if event == "test_en" and begun:
                vref = 0.7 + step
            if closes and begun and time < start + 1e-3:
                gate = 1.8
        if time > 24e-3:
            gate = bypass_end
        rows.append([time, vref, gate])
    return rows


def run_rearm(tmp_path, monkeypatch, rows, dc=0.7):
    write_pairs(tmp_path / "rearm.txt", rows)
    write_log(tmp_path / "run.log", {"vref_dc_code0_v": dc, "vref_dc_code13_v": dc})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return measure.main(["measure.py", "rearm", "0.01"])


def test_post_rearm_known(tmp_path, monkeypatch, capsys):
    assert run_rearm(tmp_path, monkeypatch, rearm_rows()) == 0
    printed = capsys.readouterr().out
    # 0.1 V falls to 7 mV after tau * ln(0.1 / 0.007); 0.05 V after tau * ln(0.05 / 0.007)
    assert float(printed.split("dip_settle_ms = ")[1].split()[0]) == pytest.approx(0.2 * math.log(0.1 / 0.007), rel=0.05)
    assert float(printed.split("code_settle_ms = ")[1].split()[0]) == pytest.approx(0.2 * math.log(0.05 / 0.007), rel=0.05)
    assert float(printed.split("test_en_step_mv = ")[1].split()[0]) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("step", [2e-4, -2e-4])
def test_post_rearm_step_either_sign(tmp_path, monkeypatch, capsys, step):
    assert run_rearm(tmp_path, monkeypatch, rearm_rows(step=step)) == 0
    assert float(capsys.readouterr().out.split("test_en_step_mv = ")[1].split()[0]) == pytest.approx(0.2, rel=1e-3)


def test_post_rearm_judged_against_dc(tmp_path, monkeypatch):
    # the same waveforms settle 2% away from a DC value of 0.714 V
    assert run_rearm(tmp_path, monkeypatch, rearm_rows(), dc=0.714) == 1


def test_post_rearm_bypass_left_on(tmp_path, monkeypatch):
    assert run_rearm(tmp_path, monkeypatch, rearm_rows(bypass_end=1.2)) == 1


def test_post_rearm_bypass_never_closed(tmp_path, monkeypatch):
    assert run_rearm(tmp_path, monkeypatch, rearm_rows(closes=False)) == 1


def test_post_rearm_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "rearm", "0.01"]) == 1


def test_post_rearm_truncated(tmp_path, monkeypatch):
    assert run_rearm(tmp_path, monkeypatch, rearm_rows()[:1500]) == 1


def test_post_tc_sweep_at_another_code(tmp_path, monkeypatch):
    codes = linear_codes()
    write_pairs(tmp_path / "vref_27c.txt", [[27, value, code] for code, value in enumerate(codes)])
    write_pairs(tmp_path / "vref_temp.txt", [[temperature, 0.7, 31] for temperature in range(0, 71, 10)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "tc", "0.700"]) == 1


# SUPPLY EVENTS

def event_rows(error=0.0, open_at=3e-3, stranded=0.0, end=12e-3, bypass_end=0.0, offset=0.0002):
    """vdd ramped over 1 ms; the bypass gate at vdd until open_at, then falling over 0.1 ms; vfilt follows
    vcore until the opening and keeps its offset after it; vref settles to 0.7 V plus error."""
    rows = []
    for k in range(int(end / 1e-5) + 1):
        time = k * 1e-5
        vdd = 1.8 * min(1.0, time / 1e-3)
        vcore = 0.7 * min(1.0, time / 5e-4)
        if time < open_at:
            gate, vfilt = vdd, vcore
        else:
            gate, vfilt = max(0.0, vdd * (1 - (time - open_at) / 1e-4)), 0.7 - stranded + offset
        if time > end - 1e-3:
            gate = bypass_end
        vref = min(vfilt, 0.7 * (1 - math.exp(-time / 2e-4))) + error
        rows.append([time, vdd, vref, vcore, vfilt, gate])
    return rows


def run_event(tmp_path, monkeypatch, rows, name="ramp", start=0.0):
    write_pairs(tmp_path / f"{name}.txt", rows)
    write_log(tmp_path / "run.log", {"vref_dc_v": 0.7, "switch_vth_v": 0.5, "supply_final_s": 1e-3,
                                    "event_start_s": start})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return measure.main(["measure.py", name, "0.01"])


def figure(printed, name):
    return float(printed.split(f"{name} = ")[1].split()[0])


def test_post_ramp_known(tmp_path, monkeypatch, capsys):
    assert run_event(tmp_path, monkeypatch, event_rows(error=0.0035)) == 0
    printed = capsys.readouterr().out
    # vref ends 3.5 mV over 0.7 V: 0.5 %; the gate falls through vcore + 0.5 V a quarter into its fall
    assert figure(printed, "tail_error_pct") == pytest.approx(0.5, rel=0.01)
    assert figure(printed, "open_ms") == pytest.approx(3.0 + 0.1 * (1 - 1.2 / 1.8), rel=0.01)
    assert figure(printed, "open_error_mv") == pytest.approx(0.2, rel=0.01)
    assert figure(printed, "bypass_gate_v") == 0.0


@pytest.mark.parametrize("offset", [0.0009, -0.0009])
def test_post_ramp_open_error_either_sign(tmp_path, monkeypatch, capsys, offset):
    assert run_event(tmp_path, monkeypatch, event_rows(offset=offset)) == 0
    assert figure(capsys.readouterr().out, "open_error_mv") == pytest.approx(0.9, rel=0.01)


def test_post_ramp_stranded_vfilt(tmp_path, monkeypatch, capsys):
    # a bypass that opens on a vfilt 0.25 V low gives a large figure, not a crash, so that its row fails
    assert run_event(tmp_path, monkeypatch, event_rows(stranded=0.25)) == 0
    printed = capsys.readouterr().out
    assert figure(printed, "tail_error_pct") == pytest.approx(0.25 / 0.7 * 100, rel=0.01)
    assert "settle_ms" not in printed


def test_post_ramp_bypass_left_on(tmp_path, monkeypatch):
    assert run_event(tmp_path, monkeypatch, event_rows(bypass_end=1.2)) == 1


def test_post_ramp_run_too_short(tmp_path, monkeypatch):
    # the bypass opens 4 ms before the end of the run, short of the 5 ms asked
    assert run_event(tmp_path, monkeypatch, event_rows(open_at=7e-3)) == 1


def test_post_dip_never_rearmed(tmp_path, monkeypatch, capsys):
    # the only opening is at 3 ms, before a dip at 4 ms, so the gate's highest point after the dip is its
    # first sample there, where vfilt sits 0.25 V under vcore: a large figure, not a crash
    assert run_event(tmp_path, monkeypatch, event_rows(stranded=0.25), name="dip", start=4e-3) == 0
    printed = capsys.readouterr().out
    assert "never reached the switches' threshold" in printed
    assert figure(printed, "open_error_mv") == pytest.approx(250 - 0.2, rel=0.01)


def test_post_ramp_missing_figure(tmp_path, monkeypatch):
    write_pairs(tmp_path / "ramp.txt", event_rows())
    write_log(tmp_path / "run.log", {"vref_dc_v": 0.7, "switch_vth_v": 0.5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "ramp", "0.01"]) == 1


def test_falling_cross_last_of_two():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [1.0, 0.0, 1.0, 0.0, 0.0]
    assert measure.falling_cross(times, values, [0.5] * 5, after=0.0) == 2.5
    assert measure.falling_cross(times, values, [0.5] * 5, after=3.0) is None
