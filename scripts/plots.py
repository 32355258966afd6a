#!/usr/bin/env python3
# =============================================================================
#  plots.py                      datasheet curves from sign-off runs
# =============================================================================
"""Draws the datasheet's curves from a sign-off run folder and the code record."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIZE = (5.0, 3.6)
DPI = 100


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
#  Inputs
# -----------------------------------------------------------------------------
def columns(path):
    """Numeric columns of an ngspice wrdata file with a header line."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise PlotError(f"{path} holds no sweep")
    names = lines[0].split()
    data = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    return {name: [row[i] for row in data] for i, name in enumerate(names)}


def first_sample(folder, prefix):
    matches = sorted(folder.glob(prefix + "_sample_1"))
    if not matches:
        raise PlotError(f"no run {prefix}_sample_1 under {folder}")
    return matches[0]


def code_delays(log):
    delays = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^delay_code(\d+)_ps = ([-+0-9.eE]+)$", line.strip())
        if match:
            delays[int(match.group(1))] = float(match.group(2))
    if sorted(delays) != list(range(16)):
        raise PlotError(f"{log} lacks some code delays")
    return [delays[code] for code in range(16)]


def code_record(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 8:
            raise PlotError(f"{path}: unexpected line {line!r}")
        rows.append((words[0], float(words[1]), float(words[2]), float(words[7])))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


# -----------------------------------------------------------------------------
#  Curves
# -----------------------------------------------------------------------------
def finish(figure, axes, title, note, path, legend_size=7, legend_columns=1):
    """Title, legend and the run's name at the foot, then the PNG."""
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=legend_size, ncol=legend_columns)
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def butterfly(spec, label, out):
    run = first_sample(spec / "snm", "tt_temp_105_vdd_1.08")
    forced_q = columns(run / "butterfly_q.dat")
    forced_qb = columns(run / "butterfly_qb.dat")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(forced_q["v(xdut.q)"], forced_q["v(xdut.qb)"], label="QB against Q forced")
    axes.plot(forced_qb["v(xdut.q)"], forced_qb["v(xdut.qb)"], label="Q against QB forced")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    finish(figure, axes, "Read butterfly, tt, 1.08 V, 105 C, schematic", f"{label}, {run.name}",
           out / "lucidread_butterfly.png")


def write_sweep(spec, label, out):
    run = first_sample(spec / "write_margin", "tt_temp_-40_vdd_1.08")
    sweep = columns(run / "write_sweep.dat")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(sweep["v(bl)"], sweep["v(xdut.q)"], label="Q")
    axes.plot(sweep["v(bl)"], sweep["v(xdut.qb)"], label="QB")
    axes.invert_xaxis()
    axes.set_xlabel("BL (V), falling")
    axes.set_ylabel("storage node (V)")
    finish(figure, axes, "Write sweep, tt, 1.08 V, -40 C, schematic", f"{label}, {run.name}",
           out / "lucidread_write_sweep.png")


def timer(spec, label, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in ("ss_cold", "tt", "ff_hot"):
        delays = code_delays(spec / "timing_core" / corner / "run.log")
        axes.plot(range(16), delays, marker="o", markersize=3, label=corner)
    axes.set_xlabel("RM code")
    axes.set_ylabel("RWL to SAE (ps)")
    finish(figure, axes, "Replica timer delay over code, extracted core", f"{label}, timing_core bench",
           out / "lucidread_timer.png")


def access(record, out):
    rows = code_record(record)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for process in ("ss_cold", "sf_cold", "tt", "fs_hot", "ff_hot"):
        for temp, style in ((105.0, "-"), (-40.0, "--")):
            points = sorted((vdd, ns) for name, vdd, t, ns in rows if name == process and t == temp)
            if points:
                axes.plot([p[0] for p in points], [p[1] for p in points], style, marker="o", markersize=3,
                          label=f"{process.split('_')[0]}, {temp:.0f} C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("CLK to Q (ns)")
    finish(figure, axes, "Access time over supply at the calibrated code, model",
           "make record-codes, doc/records/codes.txt", out / "lucidread_access.png", legend_size=6, legend_columns=2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "lucidread"),
                        help="sign-off run folder of the lucidread configuration")
    parser.add_argument("--label", required=True, help="the run's name, printed on every plot")
    parser.add_argument("--record", default=str(ROOT / "doc" / "records" / "codes.txt"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    out = Path(args.out)
    try:
        butterfly(spec, args.label, out)
        write_sweep(spec, args.label, out)
        timer(spec, args.label, out)
        access(Path(args.record), out)
    except (PlotError, OSError, KeyError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
