#!/usr/bin/env python3
import argparse
import csv
import math
import os
import random
import re
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from crossings_summary import TARGET, WINDOW, table  # noqa: E402
from measure import CODES, MeasureError, box_ppm_per_c  # noqa: E402
from model import ROOT, run_model  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TEMPS = list(range(0, 75, 5))
SEED = 1
FIT_LINES = {"fit_a0": ("A0", 1), "fit_a1": ("A1", 1), "fit_a2": ("A2", 1), "fit_b0": ("B0", 1),
             "fit_b1": ("B1", 1), "fit_b2": ("B2", 1), "fit_o0": ("O0", 1), "fit_o1": ("O1", 1),
             "fit_o2": ("O2", 1), "fit_filter_tau_ms": ("FILTER_TAU", 1e-3), "fit_buffer_tau_us": ("BUFFER_TAU", 1e-6),
             "fit_source_limit_ua": ("SOURCE_LIMIT", 1e-6), "fit_cmp_offset_mv": ("CMP_OFFSET", 1e-3)}


# FITS

def read_fit(path):
    """Model parameters from the figure lines that bench model printed."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    fit = {}
    for line, (name, scale) in FIT_LINES.items():
        found = re.findall(rf"(?m)^{line} = (\S+)$", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines of {line}")
        fit[name] = float(found[0]) * scale
    figures = {}
    for line in ("trim_match_pct", "sweep_match_pct", "core_fit_residual_mv"):
        found = re.findall(rf"(?m)^{line} = (\S+)$", text)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines of {line}")
        figures[line] = float(found[0])
    return fit, figures


def read_spreads(path, name):
    """Mean and covariance of (a, b, offset) of one set in the spreads file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    rows = [row for row in rows if row["set"] == name]
    if [row["quantity"] for row in rows] != ["a", "b", "offset"]:
        raise MeasureError(f"{path}: set {name} does not hold a, b and offset")
    covariance = [[float(row[f"cov_{other}"]) for other in ("a", "b", "offset")] for row in rows]
    return {"commit": rows[0]["commit"], "samples": int(rows[0]["samples"]), "covariance": covariance}


def cholesky(matrix):
    size = len(matrix)
    lower = [[0.0] * size for _ in range(size)]
    for i in range(size):
        for j in range(i + 1):
            total = matrix[i][j] - sum(lower[i][k] * lower[j][k] for k in range(j))
            if i == j:
                if total <= 0:
                    raise MeasureError("covariance is not positive definite")
                lower[i][i] = math.sqrt(total)
            else:
                lower[i][j] = total / lower[j][j]
    return lower


def draw(covariance, count, seed):
    """Zero-mean normal draws with the given covariance, from a fixed seed."""
    lower = cholesky(covariance)
    generator = random.Random(seed)
    draws = []
    for _ in range(count):
        normal = [generator.gauss(0.0, 1.0) for _ in covariance]
        draws.append([sum(lower[i][k] * normal[k] for k in range(i + 1)) for i in range(len(covariance))])
    return draws


# MODEL RUNS

def trim_samples(fit, vdd, samples, folder, name, table):
    """Code, vref at 27 C and vref at every 5 C of each sample, and the nominal model's table if asked."""
    plusargs = [f"+vdd={vdd}", f"+target={TARGET}"] + (["+table"] if table else [])
    text = run_model(fit, folder, name, samples, plusargs)
    results = {}
    for index, code, vref in re.findall(r"(?m)^sample (\d+) code (\d+) vref (\S+)$", text):
        results[int(index)] = {"code": int(code), "vref": float(vref), "temps": {}}
    for index, celsius, vref in re.findall(r"(?m)^sample (\d+) temp (\d+) vref (\S+)$", text):
        results[int(index)]["temps"][int(celsius)] = float(vref)
    if sorted(results) != list(range(len(samples))) or any(sorted(r["temps"]) != TEMPS for r in results.values()):
        raise MeasureError(f"the model run {name} did not report every sample at every temperature")
    grid = {}
    for code, celsius, vref in re.findall(r"(?m)^table (\d+) (\d+) (\S+)$", text):
        grid[(int(code), int(celsius))] = float(vref)
    if table and len(grid) != CODES * len(TEMPS):
        raise MeasureError(f"the model run {name} printed {len(grid)} table points")
    return [results[index] for index in range(len(samples))], grid


# FIGURES

def box_ppm(values):
    return box_ppm_per_c(TEMPS, values)


def summary(results):
    vrefs = [result["vref"] for result in results]
    inside = sum(WINDOW[0] <= vref <= WINDOW[1] for vref in vrefs)
    errors_27 = [abs(vref - TARGET) / TARGET * 100 for vref in vrefs]
    errors_all = [max(abs(v - TARGET) / TARGET * 100 for v in result["temps"].values()) for result in results]
    boxes = [box_ppm(list(result["temps"].values())) for result in results]
    saturated = sum(result["code"] in (0, CODES - 1) for result in results)
    mean = sum(vrefs) / len(vrefs)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in vrefs) / (len(vrefs) - 1)) if len(vrefs) > 1 else 0.0
    return {"count": len(results), "inside": inside, "worst_27": max(errors_27), "worst_all": max(errors_all),
            "box_max": max(boxes), "saturated": saturated, "mean": mean, "sigma": sigma}


def write_record(path, corners, spreads, sampled, commit, seconds, count):
    lines = ["Model sweep", "===========", "",
             "This file is generated by ``bench/model_sweep.py`` (``make model-sweep``). Edit the generator,",
             "not this file. Every figure here comes from the real-number model, not from transistors.", "",
             "The model's parameters were fitted by bench model (``signoff sim``) at tt, slow and fast, at commit",
             f"{commit}, with the core extracted and the other blocks on their schematics. The run took",
             f"{seconds / 60:.1f} minutes. At each corner the model runs the trim search at 27 C against 0.700 V,",
             "reads the code back on sdo and writes it to the trim pins, and vref is then read at every 5 C from",
             "0 to 70 C from the model's DC equations.", ""]
    lines += ["Corners", "-------", ""]
    rows = []
    for corner, (fit, figures, result) in corners.items():
        rows.append([corner, str(result["code"]), f"{result['vref']:.5f}",
                     f"{min(result['temps'].values()):.5f} to {max(result['temps'].values()):.5f}",
                     f"{box_ppm(list(result['temps'].values())):.1f}", f"{figures['sweep_match_pct']:.3f}",
                     f"{figures['core_fit_residual_mv']:.3f}"])
    lines += table(["Corner", "Code", "vref at 27 C (V)", "vref, 0 to 70 C (V)", "Box TC (ppm/C)",
                    "Model against the circuit, every code at 0, 27, 70 C (%)", "Core fit residual (mV)"], rows)
    lines += ["The last two columns are bench model's own: the largest difference between the model's vref and",
              "the whole circuit's, and the largest residual of the core's logarithmic law over its code and",
              "temperature sweep.", ""]
    lines += [f"{count} samples", "-" * (len(str(count)) + 8), "",
              f"The samples are drawn around the tt fit from the spread of the {spreads['samples']} samples of the",
              "kit's process statistics with mismatch in make crossings (commit "
              f"{spreads['commit']}), recorded in bench/model_spreads.csv: a and b of vref = a + b ln(5 + code) and the",
              f"comparator offset, jointly normal with that covariance, seed {SEED}. The temperature coefficients",
              "of a and b stay at the tt fit, since the samples were run at 27 C only. The mismatch of single",
              "native units, which moves each code step on its own, is not in the model's law. The largest code",
              "step of the 300 mismatch samples on transistors is recorded in Crossings and mismatch, and so are",
              "sf and fs, where the trim saturates and which are not drawn here either.", ""]
    rows = [["Trim yield (vref after the search within 0.6895 to 0.7105 V at 27 C)",
             f"{sampled['inside']} of {sampled['count']} ({sampled['inside'] / sampled['count'] * 100:.1f} %)"],
            ["vref after the search at 27 C, mean and sigma", f"{sampled['mean']:.5f} V, {sampled['sigma'] * 1e3:.2f} mV"],
            ["Worst trimmed error at 27 C", f"{sampled['worst_27']:.3f} %"],
            ["Worst trimmed error, 0 to 70 C", f"{sampled['worst_all']:.3f} %"],
            ["Largest box TC after trim", f"{sampled['box_max']:.1f} ppm/C"],
            ["Saturated codes (0 or 63)", str(sampled["saturated"])]]
    lines += table(["Figure", "Value"], rows)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--fits", required=True, help="signoff sim output folder of bench model at tt, slow and fast")
    parser.add_argument("--spreads", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seconds", type=float, required=True, help="run time of the fits")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    os.makedirs(args.work, exist_ok=True)
    start = time.time()

    with open(os.path.join(ROOT, "signoff", "wander_volt.limits.toml"), "rb") as handle:
        corner_supplies = {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}
    corners = {}
    for corner in CORNERS:
        folder = os.path.join(args.fits, "spec", "model", corner)
        fit, figures = read_fit(os.path.join(folder, "command.log"))
        vdd = corner_supplies[corner]
        results, grid = trim_samples(fit, vdd, [[0.0, 0.0, 0.0]], args.work, f"nominal_{corner}", True)
        with open(os.path.join(args.work, f"table_{corner}.csv"), "w") as handle:
            handle.write("code," + ",".join(f"vref_{celsius}c" for celsius in TEMPS) + "\n")
            for code in range(CODES):
                handle.write(f"{code}," + ",".join(f"{grid[(code, celsius)]:.7f}" for celsius in TEMPS) + "\n")
        corners[corner] = (fit, figures, results[0])

    spreads = read_spreads(args.spreads, "process_and_mismatch")
    samples = draw(spreads["covariance"], args.samples, SEED)
    results, _ = trim_samples(corners["tt"][0], corner_supplies["tt"], samples, args.work, "samples_tt", False)
    write_record(args.output, corners, spreads, summary(results), args.commit, args.seconds + time.time() - start,
                 args.samples)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"model_sweep: {error}")
        sys.exit(1)
