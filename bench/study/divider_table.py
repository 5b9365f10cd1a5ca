#!/usr/bin/env python3
"""Tables of the divider study from the run logs of bench divider."""

import argparse
import math
import os
import re
import sys

CORNERS = ["tt", "slow", "fast"]
TEMPERATURES = [0, 27, 70]
TARGETS_MV = [400, 700]


class TableError(Exception):
    pass


def read_figures(path):
    """Figures printed as 'name = number' by the deck's echo lines."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"([a-z][a-z0-9_]*) = (\S+)", line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise TableError(f"{path}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise TableError(f"{where}: no figure {name}")
    return figures[name]


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {item}" for item in row[1:])
    return "\n".join(lines)


def seconds(value):
    return f"{value * 1e3:.3g} ms" if value < 1 else f"{value:.3g} s"


def tables(folder):
    runs = {corner: read_figures(os.path.join(folder, "spec", "divider", corner, "run.log")) for corner in CORNERS}
    squares = []
    for corner in CORNERS:
        for celsius in TEMPERATURES:
            row = [corner, str(celsius)]
            for length, mv in (("l040", 200), ("l040", 350), ("l015", 350), ("l100", 350)):
                row.append(f"{figure(runs[corner], f'per_square_{length}_fa_{mv}mv_{celsius}c', corner):.3g}")
            squares.append(row)
    divider = []
    for target in TARGETS_MV:
        for corner in CORNERS:
            for celsius in TEMPERATURES:
                figures = runs[corner]
                tag = f"{target}mv_{celsius}c"
                get = lambda name: figure(figures, name, f"{corner}, {tag}")
                divider.append([f"{target / 1000:.1f}", corner, str(celsius),
                                f"{get(f'divider_fa_{tag}'):.3g}", f"{get(f'well_leak_fa_{tag}'):.3g}",
                                f"{get(f'ratio_error_mv_config_{tag}'):+.3g}", f"{get(f'ratio_error_mv_low_{tag}'):+.3g}",
                                f"{get(f'op_gap_uv_{tag}'):+.3g}", seconds(get(f"settle_1pct_s_config_{tag}")),
                                seconds(get(f"settle_s_config_{tag}")), seconds(get(f"settle_s_low_{tag}"))])
    return "\n\n".join([
        rst_table(["Corner", "Temperature (C)", "L 0.4 um at 0.2 V (fA)", "L 0.4 um at 0.35 V (fA)",
                   "L 0.15 um at 0.35 V (fA)", "L 1 um at 0.35 V (fA)"], squares),
        rst_table(["Target (V)", "Corner", "Temperature (C)", "Divider current (fA)", "Well leakage (fA)",
                   "Tap less half the top (mV)", "Same, floor lowered (mV)", "Operating point less final (uV)",
                   "Settling to 1%", "Settling to 0.05%", "Same, floor lowered"], divider)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="signoff --out folder of bench divider at tt, slow and fast")
    args = parser.parse_args()
    try:
        print(tables(args.folder))
    except TableError as error:
        print(f"divider_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
