"""Block benches at the crossing corners, as an rst page: python3 -m anchron.crossings."""

import argparse
import sys
import tomllib
from pathlib import Path

from anchron import figures as fig
from anchron.waves import MeasureError

GENERATOR = "python3 -m anchron.crossings"

# figures shown for each bench, with the limit row that judges them
FIGURES = {
    "front_coarse": [
        ("tap0_rise_ps", "input to t0, rising", None),
        ("tap0_fall_ps", "input to t0, falling", None),
        ("coarse_step_ps", "coarse step, mean of t0 to t7", None),
        ("coarse_step_min_ps", "smallest tap-to-tap step", None),
        ("coarse_step_max_ps", "largest tap-to-tap step", None),
        ("lag_split_rise_ps", "B minus A at the splitter, rising", None),
        ("lag_split_fall_ps", "B minus A at the splitter, falling", None),
        ("lag_t0_rise_ps", "B minus A at t0, rising", None),
        ("lag_t0_fall_ps", "B minus A at t0, falling", None),
        ("lag_t1_rise_ps", "B minus A at t1, rising", None),
        ("lag_t1_fall_ps", "B minus A at t1, falling", None),
        ("front_core_mw", "front end and coarse line power, 200 MHz", None),
        ("mux_core_mw", "tap mux power, 200 MHz", None),
    ],
    "front_mux": [
        ("code0_ps", "input to mux output, coarse code 0", None),
        ("code7_ps", "input to mux output, coarse code 7", None),
        ("mux_step_ps", "mean step over the coarse codes", None),
        ("mux_step_min_ps", "smallest step", None),
        ("mux_step_max_ps", "largest step", None),
        ("mux_from_tap_spread_ps", "spread of the tap-to-output delay", None),
        ("mux_wrong_codes", "codes not taking their own tap", None),
    ],
    "fine": [
        ("rise_0_ps", "delay at code 0, rising input", None),
        ("fall_0_ps", "delay at code 0, falling input", None),
        ("rise_7_ps", "delay at code 7, rising input", None),
        ("fall_7_ps", "delay at code 7, falling input", None),
        ("step_ps", "fine step", "fine_step"),
        ("dnl_lsb", "largest fine DNL, no mismatch", "fine_dnl"),
    ],
    "boundary": [
        ("rise_0_ps", "delay at code 0, rising input", None),
        ("fall_0_ps", "delay at code 0, falling input", None),
        ("lsb_ps", "fine step", "fine_step"),
        ("step_min_lsb", "smallest boundary step", "boundary_step_min"),
        ("step_max_lsb", "largest boundary step", "boundary_step_max"),
        ("lag_t0_lsb", "largest B minus A at t0", None),
        ("lag_t1_lsb", "largest B minus A at t1", None),
    ],
    "idle": [
        ("lsb_ps", "fine step at the pad", None),
        ("error_lsb", "first edge after 200 ns idle against a settled edge", "idle_error"),
        ("settled_spread_lsb", "spread of the settled edges", "idle_settled"),
    ],
}


def load_config(path):
    """The configuration with its included files, as (corners, spec rows)."""
    corners, rows = {}, {}
    parts = [Path(path)]
    while parts:
        part = parts.pop()
        try:
            data = tomllib.loads(part.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{part}: {error}") from None
        if "include" in data:
            parts.append(Path(data["include"]))
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return corners, rows


def read_number(path, words):
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    try:
        values = [float(word) for word in lines[-1].split()]
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: no line of {words} numbers at its end") from None
    if len(values) != words:
        raise MeasureError(f"{path}: no line of {words} numbers at its end")
    return values


class Run:
    """One `signoff sim` of one bench at one corner, as `make crossings` leaves it.

    Its exit status, CPU time and printed output lie beside its folder. A
    run that signoff failed keeps what it printed, and its missing figures
    show as failed. A missing or garbled record raises instead, so that no
    page is written from part of the runs.
    """

    def __init__(self, folder, bench, corner, label=None, case=None):
        self.bench, self.corner = bench, corner
        # label names the run's files, case its deck's folder (CORNER_NAME_VALUE under --at)
        base = Path(folder) / (label or f"{bench}.{corner}")
        self.status = int(read_number(base.with_name(base.name + ".status"), 1)[0])

        # /usr/bin/time heads its file with a note when the command failed
        user, system, _ = read_number(base.with_name(base.name + ".time"), 3)
        self.cpu_s = user + system

        log = base.with_name(base.name + ".log")
        try:
            lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
        except OSError as error:
            raise MeasureError(f"{log}: {error}") from None
        self.last_line = lines[-1] if lines else ""

        # signoff writes NAME.schematic.spice for a schematic and NAME.spice for an extracted layout
        kinds = {"extracted" if name.name.count(".") == 1 else name.name.split(".")[-2]
                 for name in (base / "netlists").glob("*.spice")}
        if not kinds and self.status == 0:
            raise MeasureError(f"{base}: no netlists")
        self.netlist = ", ".join(sorted(kinds)) or "unknown"

        self.figures = {}
        run = base / "spec" / bench / (case or corner)
        for name in ("run.log", "post.log"):
            if (run / name).exists():
                self.figures.update(fig.read_figures((run / name).read_text(errors="replace")))

    def value(self, name):
        """The figure, or None when a failed run did not print it."""
        value = self.figures.get(name)
        if value is not None and value == value:
            return value
        if self.status != 0:
            return None
        raise MeasureError(f"{self.bench} at {self.corner}: no figure {name} "
                           "in a run that signoff passed")


def verdict(value, row):
    low, high = row.get("min"), row.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(row):
    if row is None:
        return ""
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".rstrip()
    if low is not None:
        return f"at least {low:g} {unit}".rstrip()
    return f"at most {high:g} {unit}".rstrip()


def table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return text + [""]


def page(runs, config, corners, rows, benches, later):
    names = list(corners)
    results, misses, failures = [], [], []
    for bench in benches:
        netlists = sorted({runs[bench, corner].netlist for corner in names})
        for figure, about, row_name in FIGURES[bench]:
            row = rows[row_name] if row_name else None
            cells = [f"{bench}.{figure}", about, ", ".join(netlists), limit_text(row)]
            for corner in names:
                value = runs[bench, corner].value(figure)
                if value is None:
                    cells.append("failed")
                    continue
                text = f"{value:.4g}"
                if row is not None:
                    judged = verdict(value, row)
                    text += f" ({judged})"
                    if judged == "missed":
                        misses.append(f"{bench}.{figure} at {corner} ({value:.4g} {row['unit']})")
                cells.append(text)
            results.append(cells)
    for bench in later:
        results.append([bench, "not run yet", "", ""] + [""] * len(names))
    for bench in benches:
        for corner in names:
            run = runs[bench, corner]
            if run.status != 0:
                failures.append(f"{bench} at {corner} (exit {run.status}: {run.last_line})")

    corner_lines = [[name, corners[name]["process"], f"{corners[name]['vdd']:.2f}",
                     f"{corners[name]['params']['vddio']:.1f}", f"{corners[name]['temp']:g}"]
                    for name in names]
    cpu_lines = [[bench] + [f"{runs[bench, corner].cpu_s:.0f}" for corner in names]
                 for bench in benches]
    cpu_lines += [[bench] + ["not run yet"] * len(names) for bench in later]

    text = [
        "Crossing corners",
        "================",
        "",
        f"This page is generated by ``{GENERATOR}`` from the runs of ``make crossings``. "
        "Change the generator or rerun the target rather than editing the page.",
        "",
        "The locked corners move both device types, the supplies and the temperature "
        "together toward slow or fast. The crossings below pull them apart: one device "
        "type slow and the other fast at either end of the temperature range, and fast "
        "devices at low core supply and high temperature. The block benches run once "
        "at each crossing, outside CI and with no mismatch samples. Each run is one "
        f"``signoff sim {config} BENCH --corner CORNER --samples 0``.",
        "",
    ]
    text += table(["corner", "process", "vdd (V)", "vddio (V)", "temperature (C)"],
                  corner_lines, [20, 20, 20, 20, 20])
    text += [
        "Results",
        "-------",
        "",
        f"Every figure below comes from the configuration ``{config}``, from the bench "
        "named in its first column and the corner of its column. The netlist column says "
        "whether the blocks were simulated as schematics or as extracted layouts (the fine "
        "line is the only block drawn, so 'extracted, schematic' means the fine line extracted and "
        "the rest as schematics). A "
        "verdict compares the figure with the specification's limit. The fine DNL here "
        "has no mismatch, while the specification's row holds it under mismatch. "
        "A boundary step of s LSB means that one coarse step is 7 + s fine steps.",
        "",
    ]
    text += table(["figure", "about", "netlist", "limit"] + names, results,
                  [14, 18, 8, 8] + [10] * len(names))
    if misses:
        text += ["Limits missed: " + "; ".join(misses) + ".", ""]
    else:
        text += ["No printed figure misses its limit.", ""]
    if failures:
        text += ["Failed runs: " + "; ".join(failures) + ".", ""]
    else:
        text += ["Every run finished.", ""]
    text += [
        "CPU time",
        "--------",
        "",
        "CPU seconds of each run, from ``/usr/bin/time`` around ``signoff sim``, with one "
        "ngspice thread and the post script included.",
        "",
    ]
    text += table(["bench"] + names, cpu_lines, [20] + [16] * len(names))
    return "\n".join(text).rstrip() + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("folder")
    parser.add_argument("--config", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--later", nargs="*", default=[])
    parser.add_argument("--output")
    args = parser.parse_args(argv[1:])
    try:
        corners, rows = load_config(args.config)
        for name in args.corners:
            if name not in corners:
                raise MeasureError(f"{args.config}: no corner {name}")
        for bench in args.benches:
            if bench not in FIGURES:
                raise MeasureError(f"no figures chosen for bench {bench}")
        runs = {(bench, corner): Run(args.folder, bench, corner)
                for bench in args.benches for corner in args.corners}
        text = page(runs, args.config, {name: corners[name] for name in args.corners},
                    rows, args.benches, args.later)
    except MeasureError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
