#!/usr/bin/env python3
"""Write doc/crossings.rst from the runs of make crossings and make mismatch."""

import argparse
import csv
import math
import os
import re
import sys

CORNERS = [
    ("sf_cold", "sf, 1.8 V, 0 C"),
    ("sf_room", "sf, 1.8 V, 27 C"),
    ("sf_hot", "sf, 1.8 V, 70 C"),
    ("fs_cold", "fs, 1.8 V, 0 C"),
    ("fs_room", "fs, 1.8 V, 27 C"),
    ("fs_hot", "fs, 1.8 V, 70 C"),
    ("ff_low_hot", "ff, 1.6 V, 70 C"),
    ("ss_high_cold", "ss, 2.0 V, 0 C"),
    ("ss_passives_low", "ss, 1.6 V, 0 C, resistors and capacitors low"),
    ("ff_passives_high", "ff, 2.0 V, 70 C, resistors and capacitors high"),
]
BENCHES = ["trim_dc", "tc", "core", "buffer", "comparator", "line", "startup", "psr", "filter", "rearm", "stab",
           "search", "idd"]
MAIN = [("trim_dc", "code"), ("trim_dc", "vref_trimmed_v"), ("search", "vref_trimmed_v"), ("tc", "tc_box_ppm"),
        ("line", "ls_pct_per_v"), ("psr", "psr_100k_db"), ("stab", "pm_deg"), ("startup", "settle_ms"),
        ("core", "ztc_v"), ("idd", "idd_off_ua")]
# The supply events: the name of each run, its bench and its parameters as signoff prints them after the
# corner. bench/run_crossings.sh takes its runs from this table (--list-runs).
EVENTS = [
    ("ramp_10u", "ramp", "ramp=10u stall=0"),
    ("ramp_100u", "ramp", "ramp=100u stall=0"),
    ("ramp_1m", "ramp", "ramp=1m stall=0"),
    ("ramp_10m", "ramp", "ramp=10m stall=0"),
    ("ramp_100m", "ramp", "ramp=100m stall=0"),
    ("stall_1", "ramp", "ramp=100u stall=1"),
    ("stall_2", "ramp", "ramp=100u stall=2"),
    ("dip_2u", "dip", "edge=1u hold=2u low=0.4"),
    ("dip_20u", "dip", "edge=1u hold=20u low=0.4"),
    ("dip_200u", "dip", "edge=1u hold=200u low=0.4"),
    ("dip_1m", "dip", "edge=1u hold=1m low=0.4"),
    ("dip_slow", "dip", "edge=1m hold=1m low=0.4"),
    ("dip_shallow", "dip", "edge=1u hold=200u low=1.0"),
]
TARGET = 0.700
WINDOW = (0.6895, 0.7105)   # the specification's 1.5 % about the target


class SummaryError(Exception):
    pass


# READING

def read_text(path):
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def parse_figures(text, where):
    """name = value pairs of a comma-separated figure list; values are kept as printed."""
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not value:
            raise SummaryError(f"{where}: cannot read figure '{item}'")
        figures[name] = value
    return figures


def read_run(folder, bench, corner, name=None):
    """Figures of one signoff sim run, or the reason it failed. A supply event's run is named after the event,
    and its figure line names the bench, the corner and the event's parameters."""
    stem = os.path.join(folder, f"{name or bench}.{corner}")
    status_text = read_text(stem + ".status").split()
    if len(status_text) != 2 or not all(field.isdigit() for field in status_text):
        raise SummaryError(f"{stem}.status: expected an exit code and seconds")
    status, seconds = int(status_text[0]), int(status_text[1])
    log = read_text(stem + ".log")
    figures = None
    for line in log.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split(" ")
        if colon and words[:2] == [bench, corner] and status == 0:
            figures = parse_figures(rest, f"{stem}.log")
    if status == 0 and figures is not None:
        return {"figures": figures, "seconds": seconds, "error": None}
    lines = [line.strip() for line in log.splitlines() if line.strip() and not line.startswith("Not a sign-off")]
    reason = next((line for line in lines if re.search(r"error|fail|cannot|time", line, re.I)), None)
    reason = reason or (lines[-1] if lines else "no output")
    return {"figures": figures or {}, "seconds": seconds, "error": f"exit {status}: {reason}"}


def read_figure_lines(path):
    """Lines 'name = number' of a log."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SummaryError(f"{path}: not a number: {line.strip()}")
    return figures


def read_samples(folder):
    """Figures of every process-and-mismatch sample, in seed order."""
    names = [name for name in os.listdir(folder) if re.fullmatch(r"sample_\d+", name)] if os.path.isdir(folder) else []
    if not names:
        raise SummaryError(f"{folder}: no samples")
    samples = []
    for name in sorted(names, key=lambda name: int(name.split("_")[1])):
        path = os.path.join(folder, name)
        status = read_text(os.path.join(path, "status")).strip()
        if not status.isdigit():
            raise SummaryError(f"{path}/status: not an exit code")
        sample = {"seed": int(name.split("_")[1]), "status": int(status), "figures": {}}
        if sample["status"] == 0:
            sample["figures"] = read_figure_lines(os.path.join(path, "post.log"))
            sample["figures"].update(read_figure_lines(os.path.join(path, "run.log")))
            for needed in ("vref_trimmed_v", "code", "offset_mv", "probe_a_ua", "probe_b_ua", "probe_c_ua"):
                if needed not in sample["figures"]:
                    raise SummaryError(f"{path}: no {needed}")
        samples.append(sample)
    return samples


def read_mismatch(folder):
    """Per-sample rows of signoff's values.csv from the mismatch run."""
    path = os.path.join(folder, "signoff", "spec", "values.csv")
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: missing")
    rows = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if set(record) != {"row", "where", "value", "unit", "netlist"}:
                raise SummaryError(f"{path}: unexpected columns")
            try:
                rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except ValueError:
                raise SummaryError(f"{path}: not a number in row {record['row']}")
    for row in ("vref_trimmed_mc", "trim_step"):
        if not rows.get(row):
            raise SummaryError(f"{path}: no {row} samples")
    return rows


# FIGURES

def spread(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
    return mean, sigma


def trim_yield(values):
    """Number of trimmed outputs inside the window, and the one farthest from the target."""
    inside = sum(1 for value in values if WINDOW[0] <= value <= WINDOW[1])
    worst = max(values, key=lambda value: abs(value - TARGET))
    return inside, worst


def read_controls(folder):
    """The two runs with mismatch off, which show what the process draw alone moves."""
    controls = []
    for seed in (1, 2):
        path = os.path.join(folder, f"process_only_{seed}")
        if read_text(os.path.join(path, "status")).strip() != "0":
            raise SummaryError(f"{path}: the run failed")
        figures = read_figure_lines(os.path.join(path, "post.log"))
        figures.update(read_figure_lines(os.path.join(path, "run.log")))
        for needed in ("vref_trimmed_v", "probe_a_ua", "probe_b_ua", "probe_c_ua"):
            if needed not in figures:
                raise SummaryError(f"{path}: no {needed}")
        controls.append(figures)
    return controls


def draws(samples, controls):
    """Change of the short probe between the two process-only seeds, and the relative sigma of the small
    pair's difference over the samples with both draws, in percent."""
    good = [sample["figures"] for sample in samples if sample["status"] == 0]
    if len(good) < 2:
        raise SummaryError("fewer than two samples ran")
    first, second = controls[0]["probe_c_ua"], controls[1]["probe_c_ua"]
    process = abs(first - second) / abs(first + second) * 200
    pair_mean = spread([(figures["probe_a_ua"] + figures["probe_b_ua"]) / 2 for figures in good])[0]
    mismatch = spread([figures["probe_a_ua"] - figures["probe_b_ua"] for figures in good])[1] / abs(pair_mean) * 100
    if process == 0 or mismatch == 0:
        raise SummaryError(f"a draw does not move: process {process:.3g} %, mismatch {mismatch:.3g} %")
    return process, mismatch


# WRITING

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def crossings_section(runs):
    lines = heading("Crossings", "-")
    lines += [
        "Every bench ran once at each corner below, outside CI, through",
        "``signoff sim bench/crossings.toml BENCH --corner NAME``. That configuration",
        "has the benches of the CI configuration and no limits, so nothing is judged",
        "there. The core is simulated on its extracted layout (capacitance only), the",
        "other blocks on their schematics; bench core simulates its own devices. Benches",
        "core and tc sweep 0 to 70 C themselves, so their figures do not change with the",
        "corner's temperature.",
        "",
    ]
    lines += table(["Corner", "Process, supply, temperature"], [[name, words] for name, words in CORNERS])
    failed = [(bench, corner, run["error"]) for (bench, corner), run in sorted(runs.items()) if run["error"]]
    lines += heading("Main figures", "~")
    header = ["Corner"] + [f"{bench}.{name}" for bench, name in MAIN]
    rows = []
    for corner, _ in CORNERS:
        row = [corner]
        for bench, name in MAIN:
            run = runs[(bench, corner)]
            row.append("failed" if run["error"] else run["figures"].get(name, "not printed"))
        rows.append(row)
    lines += table(header, rows)
    lines += heading("Failed runs", "~")
    if failed:
        lines += table(["Bench", "Corner", "Reason"], [list(item) for item in failed])
    else:
        lines += ["No run failed.", ""]
    for bench in BENCHES:
        lines += heading(f"Bench {bench}", "~")
        names = []
        for corner, _ in CORNERS:
            names += [name for name in runs[(bench, corner)]["figures"] if name not in names]
        rows = []
        for corner, _ in CORNERS:
            run = runs[(bench, corner)]
            cells = [run["figures"].get(name, "failed" if run["error"] else "not printed") for name in names]
            rows.append([corner] + cells + [str(run["seconds"])])
        lines += table(["Corner"] + names + ["Run time (s)"], rows)
    return lines


def events_section(events):
    lines = heading("Supply events", "~")
    lines += [
        "Benches ramp and dip at every corner, once for each supply event. Each cell gives the largest",
        "error of vref against its DC value over the tail of the run (tail_error_pct, in %) and vfilt less",
        "vcore where the bypass opens (open_error_mv, in mV).",
        "",
    ]
    rows = []
    for name, _, parameters in EVENTS:
        row = [f"{name} ({parameters})"]
        for corner, _ in CORNERS:
            run = events[(name, corner)]
            if run["error"]:
                row.append("failed")
            else:
                figures = run["figures"]
                row.append(f"{figures.get('tail_error_pct', 'not printed')} %, "
                           f"{figures.get('open_error_mv', 'not printed')} mV")
        rows.append(row)
    lines += table(["Event"] + [corner for corner, _ in CORNERS], rows)
    failed = [(name, corner, run["error"]) for (name, corner), run in sorted(events.items()) if run["error"]]
    if failed:
        lines += table(["Event", "Corner", "Reason"], [list(item) for item in failed])
    return lines


def process_section(samples, controls):
    lines = heading("Process statistics with mismatch", "-")
    good = [sample for sample in samples if sample["status"] == 0]
    vrefs = [sample["figures"]["vref_trimmed_v"] for sample in good]
    inside, worst = trim_yield(vrefs) if vrefs else (0, float("nan"))
    process, mismatch = draws(samples, controls)
    control_pair = max(abs(figures["probe_a_ua"] - figures["probe_b_ua"]) / figures["probe_a_ua"] * 100
                       for figures in controls)
    codes = [int(sample["figures"]["code"]) for sample in good]
    saturated = sum(1 for code in codes if code in (0, 63))
    mean, sigma = spread(vrefs)
    lines += [
        f"The trim_dc deck ran on {len(samples)} samples of the kit's process statistics with mismatch",
        "(the ``mc`` section of the kit's combined model library, with MC_MM_SWITCH set after it),",
        "with ``.option seed`` set to the sample's number, at 1.8 V and 27 C, with the core",
        "extracted and the other blocks on their schematics (``bench/process_mc.sh``). vref is read in normal mode at the code that the search",
        "would pick from the test-mode sweep and the comparator offset, as in bench trim_dc.",
        "Probe devices in the deck show that both draws move. Two control runs with mismatch",
        "off (seeds 1 and 2, process alone) move the current of a 7/0.15 um nfet_01v8 by",
        f"{process:.2f} % and vref after the search from {controls[0]['vref_trimmed_v']:.5f} to",
        f"{controls[1]['vref_trimmed_v']:.5f} V. With both draws, the difference of two 1/0.5 um devices",
        f"spreads {mismatch:.2f} % of their mean (one sigma). Note that in the control runs the two small",
        f"devices still differ by up to {control_pair:.2f} %, so in ngspice the kit's process draw is",
        "not one value shared by every device.",
        "",
    ]
    rows = [
        ["Samples run", f"{len(good)} of {len(samples)}"],
        ["Trim yield (vref after the search within 0.6895 to 0.7105 V)",
         f"{inside} of {len(samples)} ({inside / len(samples) * 100:.1f} %)"],
        ["vref after the search, mean and sigma", f"{mean:.5f} V, {sigma * 1e3:.2f} mV"],
        ["vref after the search, least and greatest", f"{min(vrefs):.5f} V, {max(vrefs):.5f} V"],
        ["Farthest from 0.700 V", f"{worst:.5f} V"],
        ["Saturated codes (0 or 63)", f"{saturated}"],
    ]
    lines += table(["Figure", "Value"], rows)
    failed = [sample["seed"] for sample in samples if sample["status"] != 0]
    outside = [sample for sample in good if not WINDOW[0] <= sample["figures"]["vref_trimmed_v"] <= WINDOW[1]]
    if failed:
        lines += [f"Samples whose run failed (seeds): {', '.join(str(seed) for seed in failed)}.", ""]
    if outside:
        lines += heading("Samples outside the window", "~")
        lines += table(["Seed", "Code", "vref (V)", "Offset (mV)"],
                       [[str(sample["seed"]), f"{sample['figures']['code']:.0f}",
                         f"{sample['figures']['vref_trimmed_v']:.5f}", f"{sample['figures']['offset_mv']:.3f}"]
                        for sample in outside])
    return lines


def mismatch_section(rows):
    lines = heading("Mismatch, 300 samples", "-")
    lines += [
        "``signoff sim signoff/wander_volt.toml trim_dc --corner tt --samples 300`` drew mismatch",
        "alone (MC_MM_SWITCH on, process statistics off) at tt, 1.8 V and 27 C, with the core",
        "extracted and the other blocks on their schematics.",
        "CI runs 30 of these samples.",
        "",
    ]
    table_rows = []
    for row, unit, scale in (("vref_trimmed_mc", "V", 1), ("trim_step", "%", 1)):
        values = [value * scale for _, value in rows[row]]
        mean, sigma = spread(values)
        where, worst = max(rows[row], key=lambda item: abs(item[1] - TARGET) if row == "vref_trimmed_mc" else item[1])
        table_rows.append([row, str(len(values)), f"{mean:.5g}", f"{sigma:.3g}", f"{min(values):.5g}",
                           f"{max(values):.5g}", f"{worst:.5g} ({where})", unit])
    lines += table(["Row", "Samples", "Mean", "Sigma", "Least", "Greatest", "Worst sample", "Unit"], table_rows)
    inside, _ = trim_yield([value for _, value in rows["vref_trimmed_mc"]])
    lines += [f"{inside} of {len(rows['vref_trimmed_mc'])} samples lie within 0.6895 to 0.7105 V.", ""]
    return lines


def write(runs_folder, mc_folder, mismatch_folder, notes):
    runs = {(bench, corner): read_run(runs_folder, bench, corner) for bench in BENCHES for corner, _ in CORNERS}
    events = {(name, corner): read_run(runs_folder, bench, corner, name)
              for name, bench, _ in EVENTS for corner, _ in CORNERS}
    samples = read_samples(mc_folder)
    controls = read_controls(mc_folder)
    lines = heading("Crossings and mismatch", "=")
    lines += [
        "This file is generated by ``bench/crossings_summary.py`` from the runs of",
        "``make crossings`` and ``make mismatch``. Edit the generator, not this file.",
        "",
        "The CI corners (tt, slow and fast) do not cross process against supply and",
        "temperature. These runs do, once, at the corners that the specification's",
        "ranges allow, and record every figure, failures included. At sf and fs the",
        "trim is expected to saturate (finding 12 of the design review, until a coarse",
        "trim exists), and the tables show where it does.",
        "",
    ]
    lines += notes
    lines += crossings_section(runs)
    lines += events_section(events)
    lines += process_section(samples, controls)
    if mismatch_folder and os.path.isdir(mismatch_folder) and not os.path.exists(os.path.join(mismatch_folder, "seconds")):
        lines += heading("Mismatch, 300 samples", "-")
        lines += ["``make mismatch`` was started for this file but did not finish, so no figure of it is",
                  "recorded here.", ""]
    elif mismatch_folder and os.path.isdir(mismatch_folder):
        lines += mismatch_section(read_mismatch(mismatch_folder))
    else:
        lines += heading("Mismatch, 300 samples", "-")
        lines += ["``make mismatch`` has not been run for this file.", ""]
    return "\n".join(lines).rstrip() + "\n"


def run_notes(folders):
    """Commit and run time of each part, from the files that make leaves beside the runs."""
    lines = []
    for label, folder in folders:
        if folder and os.path.isdir(folder) and not os.path.exists(os.path.join(folder, "seconds")):
            lines.append(f"- {label}: started, did not finish.")
        elif folder and os.path.isdir(folder):
            commit = read_text(os.path.join(folder, "commit")).strip()
            seconds = read_text(os.path.join(folder, "seconds")).strip()
            if not seconds.isdigit():
                raise SummaryError(f"{folder}/seconds: not a number")
            lines.append(f"- {label}: commit {commit}, {int(seconds) / 60:.1f} minutes.")
    return ["The runs behind this file:", ""] + lines + [""] if lines else []


def run_list():
    """The runs of make crossings, one a line for bench/run_crossings.sh: the run's name, its bench, its corner
    and its parameters as signoff's --at takes them, joined by commas (- for none)."""
    lines = []
    for corner, _ in CORNERS:
        lines += [f"{bench} {bench} {corner} -" for bench in BENCHES]
        lines += [f"{name} {bench} {corner} {parameters.replace(' ', ',')}" for name, bench, parameters in EVENTS]
    return lines


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--list-runs", action="store_true", help="print the runs of make crossings and stop")
    parser.add_argument("--runs")
    parser.add_argument("--mc")
    parser.add_argument("--mismatch")
    parser.add_argument("--output")
    args = parser.parse_args(argv[1:])
    if args.list_runs:
        print("\n".join(run_list()))
        return 0
    for name in ("runs", "mc", "output"):
        if getattr(args, name) is None:
            parser.error(f"--{name} is required")
    try:
        notes = run_notes([("Crossing runs", args.runs), ("Process statistics with mismatch", args.mc),
                           ("Mismatch, 300 samples", args.mismatch)])
        text = write(args.runs, args.mc, args.mismatch, notes)
    except (SummaryError, OSError) as error:
        print(f"crossings_summary: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
