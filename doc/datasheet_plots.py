#!/usr/bin/env python3
# Generates the datasheet's plots (doc/datasheet_*.png) from one run folder of
# `signoff run signoff/anchron.toml`: python3 doc/datasheet_plots.py RUNDIR OUTDIR.
# Each PNG names its run below the plot. The committed ones were made from the run
# folder of the clean-clone .ci/run of commit a99424c.

import argparse
import csv
import io
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from anchron import figures as fig  # noqa: E402
from anchron.waves import MeasureError  # noqa: E402

LIMITS = ROOT / "signoff" / "anchron.limits.toml"
CONFIG = ROOT / "signoff" / "anchron.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES = range(64)
EDGES = ("rise", "fall")
NETLIST = "fine line and decoder extracted, other blocks schematic"
LARGEST_PNG = 60_000
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue",
           "ff_cold": "tab:purple"}


# inputs

def read_limits(limits=LIMITS, config=CONFIG):
    """Temperature of each corner and the spec rows by name."""
    try:
        locked = tomllib.loads(limits.read_text())
        own = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(str(error)) from None
    temperatures = {corner["name"]: corner["temp"] for corner in locked.get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in temperatures]
    if missing:
        raise MeasureError(f"{limits}: no temperature for {', '.join(missing)}")
    rows = {row["name"]: row for row in locked.get("spec", []) + own.get("spec", [])}
    return temperatures, rows


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is no finite number")
    return value


def code_table(path, columns):
    """{code: {column: value}} for exactly the codes 0 to 63."""
    try:
        with open(path, newline="") as source:
            reader = csv.DictReader(source)
            absent = [name for name in ("code",) + columns
                      if name not in (reader.fieldnames or [])]
            if absent:
                raise MeasureError(f"{path}: no column {', '.join(absent)}")
            table = {}
            for row in reader:
                where = f"{path} line {reader.line_num}"
                code = number(row["code"], where)
                if code != int(code) or int(code) in table:
                    raise MeasureError(f"{where}: code {row['code']} is odd or repeated")
                table[int(code)] = {name: number(row[name], where) for name in columns}
    except OSError as error:
        raise MeasureError(str(error)) from None
    if sorted(table) != list(CODES):
        raise MeasureError(f"{path}: codes {sorted(table)[:3]}... are not 0 to 63")
    return table


def log_figures(path):
    try:
        return fig.read_figures(path.read_text(errors="replace"))
    except OSError as error:
        raise MeasureError(str(error)) from None


def need(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    return number(figures[name], f"{path}: {name}")


def sweep_delays(run):
    path = run / "spec" / "sweep" / "tt" / "sweep.csv"
    return {code: row["delay_ps"] for code, row in code_table(path, ("delay_ps",)).items()}


def model_delays(run, corner):
    path = run / "spec" / "model" / corner / "model_delays.csv"
    table = code_table(path, ("rise_ps", "fall_ps"))
    return {code: (row["rise_ps"] + row["fall_ps"]) / 2 for code, row in table.items()}


def model_parameters(run, corner):
    path = run / "spec" / "model" / corner / "anchron_params.txt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(str(error)) from None
    params = {}
    for index, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2 or words[0] in params:
            raise MeasureError(f"{path} line {index}: {line!r} is no single 'name value'")
        params[words[0]] = number(words[1], f"{path} line {index}")
    return params, path


def model_fine_step(run, corner):
    """The model's mean fine step, the sum of the seven slow-minus-fast stage delays over 7."""
    params, path = model_parameters(run, corner)
    total = 0.0
    for edge in EDGES:
        for stage in range(7):
            for kind in ("slow", "fast"):
                name = f"{kind}_{edge}_ps_{stage}"
                if name not in params:
                    raise MeasureError(f"{path}: no parameter {name}")
            total += params[f"slow_{edge}_ps_{stage}"] - params[f"fast_{edge}_ps_{stage}"]
    return total / len(EDGES) / 7


def fine_step(run, corner):
    path = run / "spec" / "fine" / corner / "run.log"
    figures = log_figures(path)
    try:
        return fig.fine_step(fig.code_delays(figures, range(8)))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def idle_error(run, corner):
    path = run / "spec" / "idle" / corner / "command.log"
    return need(log_figures(path), "error_lsb", path)


def read_run(run):
    run = Path(run)
    return {
        "sweep": sweep_delays(run),
        "model": {corner: model_delays(run, corner) for corner in CORNERS},
        "model_step": {corner: model_fine_step(run, corner) for corner in CORNERS},
        "fine_step": {corner: fine_step(run, corner) for corner in CORNERS},
        "idle_error": {corner: idle_error(run, corner) for corner in CORNERS},
    }


# linearity

def linearity(delays):
    """DNL of the steps into codes 1 to 63 and INL of codes 0 to 63, in LSB.

    The LSB is the mean fine step (D(7) - D(0)) / 7 and the reference is the
    straight line through codes 0 and 63, as for the model's INL row.
    """
    lsb = fig.fine_step(delays)
    if lsb <= 0:
        raise MeasureError(f"the fine step {lsb} ps is not positive")
    slope = (delays[63] - delays[0]) / 63
    dnl = [(delays[code] - delays[code - 1] - slope) / lsb for code in CODES[1:]]
    inl = [(delays[code] - delays[0] - slope * code) / lsb for code in CODES]
    return dnl, inl


# plots

def footer(figure, label, text):
    """Writes the run and source below the plot and returns the height it takes, as a fraction."""
    lines = textwrap.wrap(f"{label}. {text}", 112)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", va="bottom")
    return (len(lines) * 9 + 6) / (figure.get_figheight() * 72)


def delay_plot(data, label):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for corner in CORNERS:
        delays = data["model"][corner]
        axes.plot(list(CODES), [delays[code] / 1000 for code in CODES],
                  color=COLOURS[corner], label=f"model, {corner}")
    axes.plot(list(CODES), [data["sweep"][code] / 1000 for code in CODES], "o",
              markersize=3.5, fillstyle="none", color="black", label="transistors, tt")
    axes.set_xlabel("code")
    axes.set_ylabel("delay, pin to pad (ns)")
    axes.set_xlim(-1, 64)
    axes.grid(alpha=0.3)
    axes.set_title("Delay against code", fontsize=10)
    axes.legend(fontsize=8, ncol=2)
    bottom = footer(figure, label,
                    "Model fitted at each corner (spec/model), transistors from the "
                    f"sweep (spec/sweep), {NETLIST}. Mean of both edges.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return figure


def linearity_plot(data, rows, label):
    figure, (dnl_axes, inl_axes) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    series = [(f"model, {corner}", data["model"][corner], COLOURS[corner], "-")
              for corner in CORNERS]
    series.append(("transistors, tt", data["sweep"], "black", "o"))
    for name, delays, colour, style in series:
        dnl, inl = linearity(delays)
        size = {"markersize": 3, "fillstyle": "none"} if style == "o" else {"linewidth": 1}
        dnl_axes.plot(list(CODES[1:]), dnl, style, color=colour, label=name, **size)
        inl_axes.plot(list(CODES), inl, style, color=colour, label=name, **size)
    limit = rows["inl_model"]["max"]
    for sign in (1, -1):
        inl_axes.axhline(sign * limit, color="0.5", linestyle="--", linewidth=0.8)
    inl_axes.text(1, limit * 0.9, f"stretch limit ±{limit:g} LSB (model)",
                  fontsize=7, color="0.4", va="top")
    dnl_axes.set_ylabel("DNL (LSB)")
    inl_axes.set_ylabel("INL (LSB)")
    inl_axes.set_xlabel("code")
    inl_axes.set_xlim(-1, 64)
    for axes in (dnl_axes, inl_axes):
        axes.grid(alpha=0.3)
    figure.legend(*dnl_axes.get_legend_handles_labels(), loc="upper center", ncol=5,
                  fontsize=7, frameon=False)
    bottom = footer(figure, label,
                    "Model at each corner (spec/model), transistors from the sweep "
                    f"(spec/sweep), {NETLIST}. LSB is the corner's mean fine step, "
                    "against the line through codes 0 and 63.")
    figure.tight_layout(rect=(0, bottom, 1, 0.95))
    return figure


def temperature_plot(series, temperatures, limits, title, ylabel, label, text):
    """Points per corner at its temperature, one marker style for each series."""
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    markers = ("o", "s")
    for (name, values), marker in zip(series, markers):
        axes.plot([temperatures[corner] for corner in CORNERS],
                  [values[corner] for corner in CORNERS], marker, color="black",
                  fillstyle="full" if marker == "o" else "none", label=name)
    first = series[0][1]
    for corner in CORNERS:
        axes.annotate(corner, (temperatures[corner], first[corner]),
                      textcoords="offset points", xytext=(6, -3), fontsize=8,
                      color=COLOURS[corner])
    for name, value in limits:
        axes.axhline(value, color="tab:red", linestyle="--", linewidth=0.8)
        axes.annotate(name, (0, value), xycoords=("axes fraction", "data"),
                      textcoords="offset points", xytext=(4, 3), fontsize=7,
                      color="tab:red")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel(ylabel)
    axes.set_xlim(-60, 150)
    highest = max([value for _, value in limits] +
                  [values[corner] for _, values in series for corner in CORNERS])
    axes.set_ylim(0, 1.12 * highest)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    bottom = footer(figure, label, text)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    return figure


def fine_step_plot(data, temperatures, rows, label):
    row = rows["fine_step"]
    limits = [(f"limit {row['min']:g} ps", row["min"]), (f"limit {row['max']:g} ps", row["max"])]
    return temperature_plot(
        [("transistors, fine testbench", data["fine_step"]), ("model", data["model_step"])],
        temperatures, limits, "Fine step over temperature", "fine step (ps)", label,
        f"Transistors from spec/fine, {NETLIST}. Model from its fitted stage delays. "
        "Mean of both edges.")


def idle_plot(data, temperatures, rows, label):
    limit = rows["idle_error"]["max"]
    return temperature_plot(
        [("transistors, idle testbench", data["idle_error"])],
        temperatures, [(f"limit {limit:g} LSB", limit)],
        "First edge after 200 ns idle against a settled edge", "idle error (LSB)", label,
        f"Transistors from spec/idle, {NETLIST}. Worst of codes 0, 56 and 63, both edges, "
        "after idling low and high, in the corner's LSB.")


def write(figure, path):
    # A 64-colour palette keeps the antialiased curves of the linearity plot
    # at about a quarter of matplotlib's own RGBA file.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise MeasureError(f"{path} is {size} bytes, over {LARGEST_PNG}")
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from a signoff run folder")
    parser.add_argument("run", type=Path, help="run folder of signoff/anchron.toml")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--label", help="names the run in each plot (default: its folder)")
    args = parser.parse_args(argv)
    label = args.label or f"Run folder {args.run}"

    try:
        if not args.run.is_dir():
            raise MeasureError(f"{args.run} is no folder")
        temperatures, rows = read_limits()
        data = read_run(args.run)
        plots = {
            "datasheet_delay.png": delay_plot(data, label),
            "datasheet_linearity.png": linearity_plot(data, rows, label),
            "datasheet_fine_step.png": fine_step_plot(data, temperatures, rows, label),
            "datasheet_idle.png": idle_plot(data, temperatures, rows, label),
        }
        args.out.mkdir(parents=True, exist_ok=True)
        for name, figure in plots.items():
            size = write(figure, args.out / name)
            print(f"{args.out / name}: {size} bytes")
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
