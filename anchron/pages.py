"""Pattern and settle runs as rst pages: python3 -m anchron.pages {pattern,settle} FOLDER."""

import argparse
import sys
from pathlib import Path

from anchron import pattern as pat
from anchron.crossings import Run, load_config, table
from anchron.post import SETTLE_LSB, SETTLE_PS
from anchron.waves import MeasureError

GENERATOR = "python3 -m anchron.pages"
CONFIG = "benches/pattern.toml"


def find_runs(folder, bench):
    """Every run of bench in folder, by (corner, name, value) of its --at setting.

    A run's files are BENCH.CORNER.NAME_VALUE.{status,time,log,command} beside its folder.
    """
    runs = {}
    for status in sorted(Path(folder).glob(f"{bench}.*.status")):
        label = status.name[:-len(".status")]
        parts = label.split(".")
        if len(parts) != 3 or "_" not in parts[2]:
            raise MeasureError(f"{status}: not named {bench}.CORNER.NAME_VALUE")
        corner, setting = parts[1], parts[2]
        name, value = setting.split("_", 1)
        # signoff writes a number as it reads it, so code=36 runs in CORNER_code_36.0
        cases = sorted((Path(folder) / label / "spec" / bench).glob(f"{corner}_{name}_*"))
        if len(cases) > 1:
            raise MeasureError(f"{label}: runs {', '.join(case.name for case in cases)}")
        case = cases[0].name if cases else f"{corner}_{setting}"
        run = Run(folder, bench, corner, label=label, case=case)
        command = status.with_name(label + ".command")
        try:
            run.command = command.read_text().strip()
        except OSError as error:
            raise MeasureError(f"{command}: {error}") from None
        runs[corner, name, value] = run
    if not runs:
        raise MeasureError(f"{folder}: no runs of {bench}")
    return runs


def nanoseconds(text):
    """A time as --at gives it (1250p, 2n), in ns."""
    scale = {"p": 1e-3, "n": 1.0}
    try:
        return float(text[:-1]) * scale[text[-1]]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{text} is no time in ps or ns") from None


def netlist_words(run):
    if run.netlist == "extracted, schematic":
        return "fine line extracted, other blocks schematic"
    return run.netlist


def fixed(value, digits=2):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def number(value, digits=2):
    return "failed" if value is None else fixed(value, digits)


def run_lines(runs):
    lines = []
    for key, run in runs.items():
        lines.append([run.command, run.corner, netlist_words(run), str(run.status),
                      f"{run.cpu_s:.0f}"])
    return lines


def run_section(runs):
    text = ["Runs", "----", "",
            "Each figure above comes from one of these runs, with its CPU seconds from "
            "``/usr/bin/time`` around ``signoff sim`` (one ngspice thread, post script included).",
            ""]
    text += table(["command", "corner", "netlist", "exit", "CPU (s)"], run_lines(runs),
                  [46, 10, 24, 6, 8])
    failed = [f"{run.command} (exit {run.status}: {run.last_line})"
              for run in runs.values() if run.status != 0]
    if failed:
        text += ["Failed runs: " + "; ".join(failed) + ".", ""]
    return text


GROUPS = {1: ("rising", "low"), -1: ("falling", "high")}


def code_table(runs, corners, code):
    header = ["figure"] + corners
    columns = [runs.get((corner, "code", code)) for corner in corners]

    def row(about, name, digits=2):
        return [about] + [number(run.value(name), digits) if run else "not run"
                          for run in columns]

    lines = [row("LSB (ps)", "lsb_ps"),
             row("rising delay after six bits low (ns)", "rise_delay_ns", 4),
             row("falling delay after seven bits high (ns)", "fall_delay_ns", 4),
             row("rising spread (ps)", "rise_spread_ps"),
             row("rising spread (LSB)", "rise_spread_lsb", 3),
             row("falling spread (ps)", "fall_spread_ps"),
             row("falling spread (LSB)", "fall_spread_lsb", 3)]
    for sense, prefix in ((1, "rise"), (-1, "fall")):
        edge, level = GROUPS[sense]
        for bits in range(1, 8):
            cells = []
            for run in columns:
                if run is None:
                    cells.append("not run")
                    continue
                offset = run.figures.get(f"{prefix}_after_{bits}_offset_ps")
                spread = run.figures.get(f"{prefix}_after_{bits}_spread_ps")
                cells.append("" if offset is None else f"{fixed(offset)} ({fixed(spread)})")
            if any(cells):
                count = next((run.figures.get(f"{prefix}_after_{bits}_edges")
                              for run in columns if run), None)
                noun = "bit" if bits == 1 else "bits"
                about = f"{edge} after {bits} {noun} {level}"
                if count:
                    about += f", {count:.0f} edge" + ("" if count == 1 else "s")
                lines.append([about + ", offset (spread) in ps"] + cells)
    return table(header, lines, [34] + [16] * len(corners))


def pattern_page(runs, corners):
    codes = sorted({value for (_, name, value) in runs if name == "code"},
                   key=lambda value: -float(value))
    bits = sorted({value for (corner, name, value) in runs if name == "bit"},
                  key=lambda value: -nanoseconds(value))
    text = [
        "Data-dependent delay",
        "====================",
        "",
        f"This page is generated by ``{GENERATOR} pattern`` from the runs of ``make pattern``. "
        "Change the generator or rerun the target rather than editing the page.",
        "",
        "The pattern bench drives the whole circuit, the top level with its 5 pF pad, "
        "through 50 ohm with PRBS7 (x^7 + x^6 + 1 from the all-ones seed) in 50 ps input "
        "edges. Five 200 MHz periods and the last 16 bits of the PRBS period run ahead of "
        "the measured period, so every measured edge carries the pattern's own history. "
        "All 64 edges of the period are measured, from the input at vdd/2 to the pad at "
        "vddio/2, against the pulse before each edge (the time since the previous input "
        "edge, in bits). Each pad edge must also swing from 10 % to 90 % of vddio with "
        "the input's sense.",
        "",
        "The spread of a sense is its largest delay less its smallest. An offset is the "
        "mean delay of the edges after pulses of one width less the delay of the edge "
        "after the longest pulse of that sense (six bits low before a rising edge, seven "
        "bits high before a falling one), and the spread in parentheses is that of the "
        "group. The LSB is the corner's mean fine step, (D(7) - D(0)) / 7, from settled "
        "200 MHz edges of the same run. A negative offset is an early edge.",
        "",
    ]
    for code in codes:
        title = f"Code {code}, 2.5 ns per bit"
        text += [title, "-" * len(title), ""]
        text += code_table(runs, corners, code)

    if bits:
        title = "Shorter bits at ss_hot, code 36"
        text += [title, "-" * len(title), ""]
        reference = runs.get(("ss_hot", "code", "36"))
        lsb = reference.value("lsb_ps") if reference else None
        chosen = [(nanoseconds(value), runs["ss_hot", "bit", value]) for value in bits]
        if reference is not None:
            chosen.insert(0, (reference.value("bit_ns"), reference))
        lines, passing = [], []
        for bit_ns, run in chosen:
            errors = run.value("errors")
            if bit_ns is None:
                raise MeasureError(f"{run.command}: no bit time")
            cells = [number(bit_ns), "failed" if errors is None else f"{errors:.0f}"]
            for prefix in ("rise", "fall"):
                spread = run.figures.get(f"{prefix}_spread_ps")
                if spread is None:
                    cells.append("")
                elif lsb:
                    cells.append(f"{fixed(spread)} ({fixed(spread / lsb, 3)})")
                else:
                    cells.append(fixed(spread))
            lines.append(cells)
            passing.append((bit_ns, errors == 0))
        text += ["Edges missed counts the input edges whose pad edge did not swing fully, had "
                 "the wrong sense or came out of order. Spreads are in ps, with LSB of the "
                 "2.5 ns run in parentheses, and are given only where no edge was missed.",
                 ""]
        text += table(["bit (ns)", "edges missed", "rising spread", "falling spread"],
                      lines, [16, 16, 20, 20])
        shortest = None
        for bit_ns, passed in sorted(passing, key=lambda entry: -entry[0]):
            if bit_ns is None or not passed:
                break
            shortest = bit_ns
        if shortest is None:
            text += ["No bit time run passes every edge.", ""]
        else:
            text += [f"The shortest bit time run at which every edge reaches the pad, at it "
                     f"and at every longer one, is {shortest:.2f} ns.", ""]
    text += run_section(runs)
    return "\n".join(text).rstrip() + "\n"


CHANGES = (("0", "7"), ("7", "0"), ("7", "8"), ("8", "7"), ("0", "56"))


def settle_page(runs):
    text = [
        "Code-change settling",
        "====================",
        "",
        f"This page is generated by ``{GENERATOR} settle`` from the runs of ``make settle``. "
        "Change the generator or rerun the target rather than editing the page.",
        "",
        "The settle bench runs the whole circuit, the top level with its 5 pF pad, in "
        "bursts of six 200 MHz periods, 45 ns apart, with the input low between them. "
        "Each code change is made a gap before a burst, after the previous burst's last "
        "edge has reached the pad. The burst after a change is followed by another at "
        "the same code after the same pause, whose edges give the settled delay of each "
        "edge with the same history.",
        "",
        "A change has settled at the first edge of a sense from which on every edge of "
        "that sense in the burst lies within the tolerance of its settled delay. The time "
        "runs from the change (code pins at vdd/2) to that input edge. Edges of one sense "
        "come every 5 ns, the first rising edge a gap after the change and the first "
        "falling one 2.5 ns later, so a time is known to that grid. The first error is "
        "the delay of the first edge of a sense after the change less its settled delay.",
        "",
    ]
    lines = []
    for (corner, name, value), run in runs.items():
        for old, new in CHANGES:
            change = f"{old}_{new}"
            cells = [corner, number(run.value(f"gap_{change}_ns")), f"{old} to {new}"]
            for prefix in ("first_error", "settle", "settle_tight"):
                for edge in ("rise", "fall"):
                    unit = "ps" if prefix == "first_error" else "ns"
                    cells.append(number(run.value(f"{prefix}_{change}_{edge}_{unit}"), 2))
            lines.append(cells)
    text += table(["corner", "gap (ns)", "code", "first error, rising (ps)",
                   "first error, falling (ps)", "to 0.1 LSB, rising (ns)",
                   "to 0.1 LSB, falling (ns)", "to 0.05 ps, rising (ns)",
                   "to 0.05 ps, falling (ns)"],
                  lines, [10, 8, 10, 12, 12, 12, 12, 12, 12])
    text += first_edge_bounds(runs)
    lsbs = [f"{run.value('lsb_ps'):.2f} ps at {corner}" for (corner, _, _), run in runs.items()
            if run.value("lsb_ps") is not None]
    text += [f"The LSB, from settled bursts at codes 0 and 7 of the same run, is "
             f"{', '.join(lsbs)}.", ""]
    text += run_section(runs)
    return "\n".join(text).rstrip() + "\n"


def first_edge(run, change, edge):
    """(time after the change, error) of the first edge of a sense after a change."""
    return (run.value(f"time_{change}_{edge}_1_ns") * 1e-9,
            run.value(f"error_{change}_{edge}_1_ps") * 1e-12)


def bound_text(samples):
    """samples are (time, error in units of the tolerance)."""
    try:
        low, high = pat.settling_bounds(samples, 1.0)
    except MeasureError:
        return f"over {max(moment for moment, _ in samples) * 1e9:.1f}"
    if low is None:
        return f"at most {high * 1e9:.1f}"
    return f"{low * 1e9:.1f} to {high * 1e9:.1f}"


def first_edge_bounds(runs):
    """How long after a change the first edge of each sense must come, from every gap run.

    The first edge after a change is compared across runs only, because it takes
    up what the change left behind, and the edges after it see little of it.
    """
    corners = sorted({corner for corner, _, _ in runs})
    text = ["Each gap run puts the first edge after a change at another time. The table "
            "below gives, for the first edge of each sense, the latest time after the "
            "change at which it was out of tolerance and the next time at which it was "
            "within, in ns. An edge sent at least the second time after the change meets "
            "the tolerance, on the runs made.", ""]
    lines = []
    for corner in corners:
        chosen = [run for key, run in runs.items() if key[0] == corner and run.status == 0]
        if not chosen:
            continue
        for old, new in CHANGES:
            change = f"{old}_{new}"
            cells = [corner, f"{old} to {new}"]
            for tolerance in ("lsb", "ps"):
                for edge in ("rise", "fall"):
                    # errors in units of each run's own tolerance
                    samples = []
                    for run in chosen:
                        limit = (SETTLE_LSB * run.value("lsb_ps") * 1e-12
                                 if tolerance == "lsb" else SETTLE_PS)
                        moment, error = first_edge(run, change, edge)
                        samples.append((moment, error / limit))
                    cells.append(bound_text(samples))
            lines.append(cells)
    text += table(["corner", "code", "to 0.1 LSB, rising", "to 0.1 LSB, falling",
                   "to 0.05 ps, rising", "to 0.05 ps, falling"],
                  lines, [12, 12, 19, 19, 19, 19])
    return text


def main(argv):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("bench", choices=("pattern", "settle"))
    parser.add_argument("folder")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output")
    args = parser.parse_args(argv[1:])
    try:
        runs = find_runs(args.folder, args.bench)
        if args.bench == "pattern":
            corners, _ = load_config(args.config)
            names = [name for name in corners if any(key[0] == name for key in runs)]
            text = pattern_page(runs, names)
        else:
            text = settle_page(runs)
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
