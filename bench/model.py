#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import CODES, MeasureError, read_columns, sar_pick, trip_offset  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BASE_UNITS = 5
REFERENCE_C = 27.0
SWEEP_TEMPS = (0.0, 27.0, 70.0)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


# FITS

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    solution = [0.0] * size
    for r in reversed(range(size)):
        solution[r] = (rows[r][size] - sum(rows[r][c] * solution[c] for c in range(r + 1, size))) / rows[r][r]
    return solution


def polyfit(xs, ys, degree):
    """Least-squares polynomial coefficients, lowest power first."""
    if len(xs) != len(ys) or len(set(xs)) <= degree:
        raise MeasureError(f"{len(set(xs))} distinct points cannot fit degree {degree}")
    terms = degree + 1
    matrix = [[sum(x ** (i + j) for x in xs) for j in range(terms)] for i in range(terms)]
    vector = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(terms)]
    return solve(matrix, vector)


def polyval(coefficients, x):
    return sum(c * x ** i for i, c in enumerate(coefficients))


def fit_core(rows):
    """a(T) and b(T) of vcore = a + b ln(5 + code), each quadratic in T - 27 C, from (temp, vcore, code) rows."""
    by_temp = {}
    for temp, vcore, code in rows:
        by_temp.setdefault(temp, {})[int(round(code))] = vcore
    if len(by_temp) < 3:
        raise MeasureError(f"core sweep has {len(by_temp)} temperatures, needs 3 or more")
    temps, a_values, b_values = [], [], []
    for temp, by_code in sorted(by_temp.items()):
        if sorted(by_code) != list(range(CODES)):
            raise MeasureError(f"core sweep at {temp} C does not cover codes 0 to 63")
        logs = [math.log(BASE_UNITS + code) for code in range(CODES)]
        a, b = polyfit(logs, [by_code[code] for code in range(CODES)], 1)
        temps.append(temp - REFERENCE_C)
        a_values.append(a)
        b_values.append(b)
    a_fit = polyfit(temps, a_values, 2)
    b_fit = polyfit(temps, b_values, 2)
    worst = 0.0
    for temp, by_code in by_temp.items():
        delta = temp - REFERENCE_C
        for code, vcore in by_code.items():
            model = polyval(a_fit, delta) + polyval(b_fit, delta) * math.log(BASE_UNITS + code)
            worst = max(worst, abs(model - vcore))
    return a_fit, b_fit, worst


def corner_frequency(freqs, gains_db, drop_db=3.0103):
    """First frequency, interpolated in log f, where the gain has fallen drop_db below its first point."""
    if len(freqs) < 2 or len(freqs) != len(gains_db):
        raise MeasureError("frequency sweep too short")
    level = gains_db[0] - drop_db
    for k in range(1, len(freqs)):
        if gains_db[k] <= level < gains_db[k - 1]:
            fraction = (gains_db[k - 1] - level) / (gains_db[k - 1] - gains_db[k])
            low, high = math.log(freqs[k - 1]), math.log(freqs[k])
            return math.exp(low + fraction * (high - low))
    raise MeasureError("the gain never fell by 3 dB over the sweep")


def source_limit(currents, values, drop=0.01):
    """Load current at which the output has fallen by the given fraction of its unloaded value."""
    if len(currents) < 2 or len(currents) != len(values) or currents[0] != 0:
        raise MeasureError("load sweep must start at zero current")
    level = values[0] * (1 - drop)
    for k in range(1, len(currents)):
        if values[k] <= level < values[k - 1]:
            fraction = (values[k - 1] - level) / (values[k - 1] - values[k])
            return currents[k - 1] + fraction * (currents[k] - currents[k - 1])
    raise MeasureError("the output never fell by 1% over the load sweep")


def match_pct(model, transistors):
    """Largest difference of two equal-length lists, in percent of the transistors' value."""
    if len(model) != len(transistors) or not model:
        raise MeasureError("model and transistor sweeps differ in length")
    return max(abs(m - t) / abs(t) * 100 for m, t in zip(model, transistors))


# RUNS

def run(command, folder, log_name):
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        text = handle.read()
    if status != 0:
        sys.stdout.write(text[-3000:])
        raise MeasureError(f"{' '.join(command)} exited with {status} (log {log})")
    return text


def simulate(name, folder, header, netlist):
    folder = os.path.abspath(folder)   # ngspice runs inside the folder, so a relative path would be taken twice
    with open(os.path.join(ROOT, "bench", "fit", f"{name}.sp")) as handle:
        deck = handle.read()
    deck = deck.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", ROOT)
    path = os.path.join(folder, f"fit_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    text = run(["ngspice", "-b", path], folder, f"fit_{name}.log")
    if re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|cannot recover|singular matrix", text):
        raise MeasureError(f"ngspice reported an error in fit_{name}.log")
    return text


def model_parameters(fit):
    names = ["A0", "A1", "A2", "B0", "B1", "B2", "FILTER_TAU", "O0", "O1", "O2", "BUFFER_TAU", "SOURCE_LIMIT",
             "CMP_OFFSET"]
    missing = [name for name in names if name not in fit]
    if missing:
        raise MeasureError(f"no fit for {', '.join(missing)}")
    return ", ".join(f".{name}({fit[name]:.9g})" for name in names)


def run_model(fit, folder, name, samples, plusargs):
    """Compiles bench/model_tb.sv with the fit, runs it on the samples' (a, b, offset) shifts, returns its output."""
    folder = os.path.abspath(folder)   # the tools run inside the folder, so a relative path would be taken twice
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise MeasureError("Icarus Verilog (iverilog, vvp) is not on PATH")
    sources = [os.path.join(ROOT, "model", "wander_volt.sv"), os.path.join(ROOT, "bench", "model_tb.sv")]
    sources += sorted(os.path.join(ROOT, "rtl", file) for file in os.listdir(os.path.join(ROOT, "rtl"))
                      if file.endswith(".sv"))
    binary = os.path.join(folder, f"{name}.vvp")
    sample_file = os.path.join(folder, f"{name}_samples.txt")
    with open(sample_file, "w") as handle:
        for row in samples:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    compiled = run([iverilog, "-g2012", "-Wall", "-s", "model_tb", f"-DMODEL_FIT={model_parameters(fit)}", "-o", binary,
                    *sources], folder, f"{name}_compile.log")
    if compiled.strip():
        raise MeasureError(f"iverilog warned: see {name}_compile.log")
    text = run([vvp, "-n", binary, f"+samples={sample_file}", *plusargs], folder, f"{name}.log")
    if re.search(r"(?m)^(FAIL|ERROR|FATAL)", text):
        raise MeasureError(f"the model testbench reported a failure ({name}.log)")
    if f"samples {len(samples)}" not in text.splitlines():
        raise MeasureError(f"the model testbench did not run {len(samples)} samples ({name}.log)")
    return text


def search_and_sweep(fit, vdd, target, folder):
    """Code and vref of the search on the nominal model, and its normal-mode code sweep at SWEEP_TEMPS."""
    text = run_model(fit, folder, "model", [[0.0, 0.0, 0.0]], [f"+vdd={vdd}", f"+target={target}", "+sweep"])
    search = re.search(r"(?m)^sample 0 code (\d+) vref (\S+)$", text)
    if search is None:
        raise MeasureError("the model testbench printed no search result")
    sweep = {}
    for temp, code, vref in re.findall(r"(?m)^sweep (\S+) (\d+) (\S+)$", text):
        sweep[(float(temp), int(code))] = float(vref)
    if len(sweep) != len(SWEEP_TEMPS) * CODES:
        raise MeasureError(f"the model testbench printed {len(sweep)} sweep points, expected {len(SWEEP_TEMPS) * CODES}")
    return int(search.group(1)), float(search.group(2)), sweep


# BENCH

def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = float(sys.argv[1]) if len(sys.argv) > 1 else 0.700
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    fit = {}

    # core
    simulate("core", folder, header, netlist)
    a_fit, b_fit, core_residual = fit_core(read_columns(os.path.join(folder, "core_sweep.txt"), 2))
    fit.update(A0=a_fit[0], A1=a_fit[1], A2=a_fit[2], B0=b_fit[0], B1=b_fit[1], B2=b_fit[2])

    # buffer
    simulate("buffer", folder, header, netlist)
    offsets = read_columns(os.path.join(folder, "buffer_offset.txt"), 1)
    o_fit = polyfit([row[0] - REFERENCE_C for row in offsets], [row[1] for row in offsets], 2)
    fit.update(O0=o_fit[0], O1=o_fit[1], O2=o_fit[2])
    response = read_columns(os.path.join(folder, "buffer_ac.txt"), 1)
    fit["BUFFER_TAU"] = 1 / (2 * math.pi * corner_frequency([row[0] for row in response], [row[1] for row in response]))
    load = read_columns(os.path.join(folder, "buffer_load.txt"), 1)
    fit["SOURCE_LIMIT"] = source_limit([row[0] for row in load], [row[1] for row in load])

    # comparator
    simulate("comparator", folder, header, netlist)
    sweep = read_columns(os.path.join(folder, "comparator_sweep.txt"), 2)
    fit["CMP_OFFSET"] = trip_offset([row[0] for row in sweep], [row[1] for row in sweep], sweep[0][2], vdd / 2)

    # whole circuit
    simulate("circuit", folder, header, netlist)
    test_on = [row[1] for row in read_columns(os.path.join(folder, "vref_test_on.txt"), 1)]
    sweep = read_columns(os.path.join(folder, "offset.txt"), 2)
    circuit_offset = trip_offset([row[0] for row in sweep], [row[1] for row in sweep], sweep[0][2], vdd / 2)
    transistor_code = sar_pick(test_on, target, circuit_offset)
    normal = {}
    for temp in SWEEP_TEMPS:
        values = [row[1] for row in read_columns(os.path.join(folder, f"vref_off_{temp:g}.txt"), 1)]
        if len(values) != CODES:
            raise MeasureError(f"expected {CODES} codes at {temp:g} C, found {len(values)}")
        normal[temp] = values
    transistor_vref = normal[REFERENCE_C][transistor_code]
    response = read_columns(os.path.join(folder, "filter_ac.txt"), 1)
    fit["FILTER_TAU"] = 1 / (2 * math.pi * corner_frequency([row[0] for row in response], [row[1] for row in response]))

    # model
    model_code, model_vref, model_sweep = search_and_sweep(fit, vdd, target, folder)
    sweep_pct = max(match_pct([model_sweep[(temp, code)] for code in range(CODES)], normal[temp])
                    for temp in SWEEP_TEMPS)

    for name in ("A0", "A1", "A2", "B0", "B1", "B2", "O0", "O1", "O2"):
        print(f"fit_{name.lower()} = {fit[name]:.9g}")
    print(f"fit_filter_tau_ms = {fit['FILTER_TAU'] * 1e3:.6g}")
    print(f"fit_buffer_tau_us = {fit['BUFFER_TAU'] * 1e6:.6g}")
    print(f"fit_source_limit_ua = {fit['SOURCE_LIMIT'] * 1e6:.6g}")
    print(f"fit_cmp_offset_mv = {fit['CMP_OFFSET'] * 1e3:.6g}")
    print(f"core_fit_residual_mv = {core_residual * 1e3:.5f}")
    print(f"transistor_code = {transistor_code}")
    print(f"transistor_vref_v = {transistor_vref:.6f}")
    print(f"model_code = {model_code}")
    print(f"model_vref_v = {model_vref:.6f}")
    print(f"trim_match_pct = {abs(model_vref - transistor_vref) / transistor_vref * 100:.5f}")
    print(f"sweep_match_pct = {sweep_pct:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"model: {error}")
        sys.exit(1)
