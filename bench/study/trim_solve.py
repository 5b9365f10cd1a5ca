#!/usr/bin/env python3
"""Solve the width trim and a second trim together from the sweeps of the trim study."""

import argparse
import math
import os
import re
import sys

TARGET = 0.700
WINDOW = 0.015 * TARGET          # the specification's 1.5 %
TC_LIMIT, TC_AIM = 200.0, 100.0  # ppm/C
CODES = 64
NOMINAL_CODE = 13
MISMATCH = (-0.015, 0.0, 0.015)  # 3 sigma on vcore, as a shift without tilt
CORNERS = ["tt", "ss_room", "ff_room", "sf_room", "fs_room"]

# Gain trim after the core: 6 bits from 0.85 to 1.20. Its divider is xhigh_po (2 kohm a square) at 10 nA from
# the highest vref a corner gives, 0.35 um wide at a 1.25 um pitch, behind a second amplifier like the buffer.
GAIN_STEPS = 64
GAIN_LOW, GAIN_HIGH = 0.85, 1.20
DIVIDER_NA = 10.0
SHEET_OHM = 2000.0
POLY_WIDTH_UM, POLY_PITCH_UM = 0.35, 1.25
AMPLIFIER_NA = 116.0             # standing current of the buffer at tt

CANDIDATES = [
    ("length", "load length select, 164 squares at L 0.25 to 1.0 um", 3),
    ("flavour", "pfet_01v8 segments of 2 to 16 um beside the hvt load", 0),
]


class SolveError(Exception):
    pass


# READING

def read_sweep(path):
    """Rows (temperature, vcore, code, knob, supply current) of a wrdata file of four vectors."""
    if not os.path.isfile(path):
        raise SolveError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 8:
                raise SolveError(f"{path}:{number}: expected 8 fields, found {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise SolveError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise SolveError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append((values[0], values[1], int(round(values[3])), int(round(values[5])), -values[7]))
    if not rows:
        raise SolveError(f"{path}: no data")
    return rows


def read_figure(path, name):
    """A figure printed as 'name = number' in a run log."""
    if not os.path.isfile(path):
        raise SolveError(f"{path}: missing")
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(rf"{name} = (\S+)", line.strip())
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    raise SolveError(f"{path}: {name} is not a number: {match.group(1)}")
    raise SolveError(f"{path}: no figure {name}")


def build_table(sweep_rows, room_rows):
    """table[knob][code] = {'temps', 'values', 'v27', 'na27'} from the two sweeps of one run."""
    table = {}
    for temp, vcore, code, knob, _ in sweep_rows:
        entry = table.setdefault(knob, {}).setdefault(code, {"temps": [], "values": []})
        entry["temps"].append(temp)
        entry["values"].append(vcore)
    for temp, vcore, code, knob, current in room_rows:
        if abs(temp - 27) > 1e-6:
            raise SolveError(f"room sweep at {temp} C, expected 27 C")
        if knob not in table or code not in table[knob]:
            raise SolveError(f"room sweep has knob {knob}, code {code} that the temperature sweep lacks")
        table[knob][code]["v27"] = vcore
        table[knob][code]["na27"] = current * 1e9
    for knob, codes in table.items():
        if sorted(codes) != list(range(CODES)):
            raise SolveError(f"knob {knob}: the sweep does not cover codes 0 to 63")
        for code, entry in codes.items():
            if "v27" not in entry:
                raise SolveError(f"knob {knob}, code {code}: no point at 27 C")
            if min(entry["temps"]) > 0 or max(entry["temps"]) < 70 or len(entry["temps"]) < 3:
                raise SolveError(f"knob {knob}, code {code}: the sweep does not span 0 to 70 C")
    return table


def load_run(folder, bench, corner):
    run = os.path.join(folder, "spec", bench, corner)
    sweep = read_sweep(os.path.join(run, "vcore_sweep.txt"))
    room = read_sweep(os.path.join(run, "vcore_27c.txt"))
    return build_table(sweep, room), read_figure(os.path.join(run, "run.log"), "knob_area_um2")


# FIGURES OF ONE SETTING

def box_ppm(values, temps):
    """Box temperature coefficient about the mean."""
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * (max(temps) - min(temps))) * 1e6


def tilt(entry, gain=1.0):
    """vcore at 70 C less vcore at 0 C."""
    by_temp = dict(zip(entry["temps"], entry["values"]))
    return gain * (by_temp[max(by_temp)] - by_temp[min(by_temp)])


def setting(entry, shift=0.0, gain=1.0):
    """vref at 27 C and box TC, with a mismatch shift on vcore and a gain after it."""
    values = [gain * (value + shift) for value in entry["values"]] + [gain * (entry["v27"] + shift)]
    temps = entry["temps"] + [27.0]
    return gain * (entry["v27"] + shift), box_ppm(values, temps)


def sar_pick(levels, target):
    """Code of the on-chip search: a bit is kept while the level stays at or below the target."""
    code = 0
    for bit in reversed(range(int(math.log2(len(levels))))):
        trial = code | (1 << bit)
        if levels[trial] <= target:
            code = trial
    return code


def tilt_ratio(entry_low, entry_high):
    """r of one step: change of tilt over change of value at 27 C."""
    shift = entry_high["v27"] - entry_low["v27"]
    if shift == 0:
        raise SolveError("a knob step that does not move vcore has no tilt ratio")
    return (tilt(entry_high) - tilt(entry_low)) / shift


def zero_tc_voltage(codes):
    """vcore at 27 C where the tilt changes sign along the width trim, interpolated, or None."""
    for code in range(CODES - 1):
        low, high = tilt(codes[code]), tilt(codes[code + 1])
        if low == 0:
            return codes[code]["v27"]
        if low * high < 0:
            fraction = low / (low - high)
            return codes[code]["v27"] + fraction * (codes[code + 1]["v27"] - codes[code]["v27"])
    return None


# FLOWS

def trimmed(codes, shift, gain=1.0):
    """The search's code at 27 C and its vref and TC."""
    code = sar_pick([gain * (codes[c]["v27"] + shift) for c in range(CODES)], TARGET)
    vref, tc = setting(codes[code], shift, gain)
    return {"code": code, "vref": vref, "tc": tc, "na": codes[code]["na27"]}


def knob_flows(table, nominal, tt_zero, shift):
    """Value trim alone, knob from one temperature, knob from two temperatures, and the best pair."""
    value_only = dict(trimmed(table[nominal], shift), knob=nominal)

    # One temperature: the die is taken as tt shifted by what vref at code 13 shows, knob nominal.
    seen = table[nominal][NOMINAL_CODE]["v27"] + shift - tt_zero["v27_13"]
    usable = [knob for knob in table if tt_zero["ztc"][knob] is not None]
    if not usable:
        raise SolveError("no knob setting has a zero-TC point at tt")
    predicted = min(usable, key=lambda knob: abs(tt_zero["ztc"][knob] + seen - TARGET))
    one = dict(trimmed(table[predicted], shift), knob=predicted)

    # Two temperatures: the tester sees each setting's vref and TC after the search and keeps the best in the
    # window, or the one nearest the target when none is in it.
    searched = [dict(trimmed(table[knob], shift), knob=knob) for knob in table]
    inside = [flow for flow in searched if abs(flow["vref"] - TARGET) <= WINDOW]
    if inside:
        two = min(inside, key=lambda flow: flow["tc"])
    else:
        two = min(searched, key=lambda flow: abs(flow["vref"] - TARGET))

    best = None
    for knob, codes in table.items():
        for code, entry in codes.items():
            vref, tc = setting(entry, shift)
            if abs(vref - TARGET) <= WINDOW and (best is None or tc < best["tc"]):
                best = {"knob": knob, "code": code, "vref": vref, "tc": tc, "na": entry["na27"]}
    return {"value only": value_only, "one temperature": one, "two temperatures": two, "best pair": best}


def gain_of(step):
    return GAIN_LOW + step * (GAIN_HIGH - GAIN_LOW) / (GAIN_STEPS - 1)


def gain_trim(codes, code, shift):
    """The gain search at a fixed core code: the largest gain step that keeps vref at or below the target."""
    level = codes[code]["v27"] + shift
    steps = [step for step in range(GAIN_STEPS) if gain_of(step) * level <= TARGET]
    step = max(steps) if steps else 0
    vref, tc = setting(codes[code], shift, gain_of(step))
    return {"knob": step, "code": code, "vref": vref, "tc": tc, "na": codes[code]["na27"]}


def gain_flows(codes, tt_code, shift):
    """Gain trim after a core held at its zero-TC code: tt's code (one temperature) or its own (two)."""
    own = min(range(CODES), key=lambda code: abs(tilt(codes[code])))
    return {"one temperature": gain_trim(codes, tt_code, shift), "two temperatures": gain_trim(codes, own, shift)}


# PRINTING

def verdict(flow):
    inside = abs(flow["vref"] - TARGET) <= WINDOW
    if not inside:
        return "out of window"
    if flow["tc"] > TC_LIMIT:
        return "over 200"
    return "met, aim met" if flow["tc"] <= TC_AIM else "met"


def cell(flow):
    """Knob and code, then vref, TC, core current at 27 C and verdict, as one table entry."""
    if flow is None:
        return "none in window"
    return (f"{flow['knob']} / {flow['code']}: {flow['vref']:.4f} V, {flow['tc']:.1f} ppm/C, {flow['na']:.1f} nA, "
            f"{verdict(flow)}")


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {item}" for item in row[1:])
    return "\n".join(lines)


def knob_ratios(table, nominal):
    """r of each knob step at code 13 (tt), as min, median and max, and the width trim's r at the same code."""
    knobs = sorted(table)
    ratios = sorted(tilt_ratio(table[low][NOMINAL_CODE], table[high][NOMINAL_CODE])
                    for low, high in zip(knobs, knobs[1:]))
    width = tilt_ratio(table[nominal][NOMINAL_CODE - 2], table[nominal][NOMINAL_CODE + 2])
    return ratios[0], ratios[len(ratios) // 2], ratios[-1], width


def solve(folder):
    out = []
    commit_path = os.path.join(folder, "commit")
    if os.path.isfile(commit_path):
        out.append(f"Runs in {folder} at commit {open(commit_path).read().strip()}.")

    # ZERO-TC POINT AGAINST UNTRIMMED VREF
    reference = {corner: load_run(folder, "trim_codes", corner)[0][0] for corner in CORNERS}
    rows = []
    for corner in CORNERS:
        codes = reference[corner]
        zero = zero_tc_voltage(codes)
        at_13 = codes[NOMINAL_CODE]["v27"]
        rows.append([corner, f"{at_13:.4f}", "none in 0 to 63" if zero is None else f"{zero:.4f}",
                     "" if zero is None else f"{(zero - at_13) * 1e3:+.1f}"])
    out += ["Zero-TC point against untrimmed vcore (bench trim_codes)", "",
            rst_table(["Corner", "vcore at code 13, 27 C (V)", "zero-TC point (V)", "difference (mV)"], rows), ""]

    # CANDIDATES ON TRANSISTORS
    for name, description, nominal in CANDIDATES:
        tables = {}
        area = None
        for corner in CORNERS:
            tables[corner], area = load_run(folder, f"trim_{name}", corner)
        low, median, high, width = knob_ratios(tables["tt"], nominal)
        tt_zero = {"v27_13": tables["tt"][nominal][NOMINAL_CODE]["v27"],
                   "ztc": {knob: zero_tc_voltage(codes) for knob, codes in tables["tt"].items()}}
        rows = []
        for corner in CORNERS:
            for shift in MISMATCH:
                flows = knob_flows(tables[corner], nominal, tt_zero, shift)
                row = [corner, f"{shift * 1e3:+.0f}"]
                row += [cell(flows[flow]) for flow in ("value only", "one temperature", "two temperatures", "best pair")]
                rows.append(row)
        out += [f"Candidate {name}: {description} (bench trim_{name})", "",
                f"r of one knob step at code 13, tt: {low:.3f} to {high:.3f}, median {median:.3f}; "
                f"width trim at code 13: {width:.3f}. Knob gate area {area:.1f} um2.", "",
                rst_table(["Corner", "Mismatch (mV)", "Value trim alone (knob / code)", "One temperature",
                           "Two temperatures", "Best pair in window"], rows), ""]

    # GAIN TRIM
    codes_tt = reference["tt"]
    tt_code = min(range(CODES), key=lambda code: abs(tilt(codes_tt[code])))
    highest = max(reference[corner][code]["v27"] for corner in CORNERS for code in (0, CODES - 1)) + 0.015
    squares = highest / (DIVIDER_NA * 1e-9) / SHEET_OHM
    area = squares * POLY_WIDTH_UM * POLY_PITCH_UM
    rows = []
    for corner in CORNERS:
        for shift in MISMATCH:
            flows = gain_flows(reference[corner], tt_code, shift)
            row = [corner, f"{shift * 1e3:+.0f}"]
            row += [cell(flows[flow]) for flow in ("one temperature", "two temperatures")]
            rows.append(row)
    out += [f"Candidate gain: gain of {GAIN_LOW} to {GAIN_HIGH} in {GAIN_STEPS} steps after the core "
            f"(bench trim_codes, gain applied here)", "",
            f"Core code at tt's zero-TC point: {tt_code}. Divider: {squares:,.0f} squares of xhigh_po for "
            f"{DIVIDER_NA:g} nA from {highest:.3f} V, about {area:,.0f} um2 at a {POLY_PITCH_UM} um pitch, "
            f"plus a second amplifier of about {AMPLIFIER_NA:g} nA.", "",
            rst_table(["Corner", "Mismatch (mV)", "One temperature (gain step / code)", "Two temperatures"], rows),
            ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff --out folder of benches trim_codes, trim_length and trim_flavour")
    args = parser.parse_args()
    try:
        print(solve(args.folder))
    except SolveError as error:
        print(f"trim_solve: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
