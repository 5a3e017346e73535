"""Self-test logic bench: python3 -m anchron.logic.

A command bench of signoff with no corners. It synthesises the self-test
controller on sg13g2_stdcell, runs the self-checking bench around the model in
Icarus, and runs the reset test on the RTL and on the synthesised netlist. The
run folder is $SIGNOFF_DIR, or build/logic outside signoff.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RTL = [
    "rtl/anchron_selftest_pkg.sv",
    "rtl/anchron_sync.sv",
    "rtl/anchron_ring_divider.sv",
    "rtl/anchron_ring_counter.sv",
    "rtl/anchron_sequential_divider.sv",
    "rtl/anchron_selftest.sv",
]
MODEL = "model/anchron_model.sv"
BENCH = "benches/logic/anchron_selftest_tb.sv"
RESET_BENCH = "benches/logic/anchron_selftest_reset_tb.sv"
TOP = "anchron_selftest"

BENCH_CASES = (
    "normal_mode", "plausible_range",
    "dr7_tt", "dr7_ss_hot", "dr7_ss_cold", "dr7_ff_cold",
    "range_fast_edge", "range_3p00ns", "range_4p00ns", "range_5p00ns", "range_slow_edge",
    "beyond_fast_edge", "beyond_fast_1p00ns", "beyond_slow_edge", "beyond_slow_p7_only",
    "ring_stopped", "ring_stops_at_fine7",
    "three_edge_slowest", "three_edge_cleared_by_restart", "three_edge_at_fine7",
    "code_change_during_selftest",
    "dr6_fastest", "dr6_three_edge_fastest", "dr6_overflow", "dr6_zero_count",
    "reset_idle", "reset_park", "reset_code", "reset_discard_p0", "reset_count_p0",
    "reset_check_p0", "reset_discard_p7", "reset_count_p7", "reset_check_p7",
    "reset_restart", "reset_stop", "reset_restore", "reset_unpark",
    "reset_divide_p0", "reset_divide_p7", "reset_divide_step",
    "reset_short_pulse", "reset_late_in_cycle", "reset_abort", "after_resets",
)

RESET_CASES = ("power_up", "count")

OUTPUTS = (
    "code", "pin_en", "ring_en", "park_b", "busy", "valid", "error", "restarted",
    "flag_zero", "flag_overflow", "flag_implausible",
    "count_p0", "count_p7", "period_p0", "period_p7", "step",
)

RESET_PHASES = {
    "power_up_at_assertion": ("ring_en",),
    "power_up_in_reset": OUTPUTS,
    "power_up_released": OUTPUTS,
    "count_at_assertion": ("ring_en",),
    "count_in_reset": OUTPUTS,
    "count_released": OUTPUTS,
}

NAME = r"[a-z0-9_]+"
NUMBER = r"[-+]?\d+(?:\.\d+)?"
PATTERNS = {
    "case": re.compile(rf"case: ({NAME}) (begin|end failures=(\d+))"),
    "check": re.compile(rf"check: ({NAME}) (pass|FAIL) (\S.*)"),
    "period": re.compile(
        rf"period: ({NAME}) (p0|p7) given_ps=({NUMBER}) reported_ps=({NUMBER})"),
    "step": re.compile(
        rf"step: ({NAME}) given_ps=({NUMBER}) reported_ps=({NUMBER})"),
    "unknown": re.compile(rf"unknown: ({NAME}) ({NAME}) bits=(\d+)"),
    "summary": re.compile(
        r"summary: cases=(\d+) (failures|unknown)=(\d+)"),
}


class LogicError(Exception):
    """A bench that did not run, or output that cannot be read."""


@dataclass
class Log:
    cases: dict = field(default_factory=dict)
    periods: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    unknowns: dict = field(default_factory=dict)
    summary: tuple = None


def read_log(text, expected_cases):
    """Read a bench's output strictly into a Log.

    Lines of the bench's own forms must parse in full and sit in an open case.
    Other lines (the simulator's, the model's) are passed over unless they
    report an error or a failure.
    """
    log = Log()
    open_case = None
    fails = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        keyword = line.split(":", 1)[0] if ":" in line else None
        if keyword not in PATTERNS:
            if re.search(r"error|fail|fatal", line, re.IGNORECASE):
                raise LogicError(f"line {number}: {line}")
            continue
        match = PATTERNS[keyword].fullmatch(line)
        if not match:
            raise LogicError(f"line {number} cannot be parsed: {line}")
        if log.summary is not None:
            raise LogicError(f"line {number} follows the summary: {line}")

        if keyword == "case":
            name, word, count = match.groups()
            if word == "begin":
                if open_case is not None:
                    raise LogicError(f"line {number}: case {name} begins inside {open_case}")
                if name in log.cases:
                    raise LogicError(f"line {number}: case {name} runs twice")
                open_case, fails = name, 0
            else:
                if name != open_case:
                    raise LogicError(f"line {number}: case {name} ends but was not open")
                if int(count) != fails:
                    raise LogicError(
                        f"line {number}: case {name} counts {count} failures, "
                        f"its checks {fails}")
                log.cases[name] = fails
                open_case = None
        elif keyword == "summary":
            if open_case is not None:
                raise LogicError(f"line {number}: summary inside case {open_case}")
            cases, kind, count = match.groups()
            log.summary = (int(cases), kind, int(count))
        else:
            name = match.group(1)
            if keyword == "unknown":
                phase = name
                if open_case is None or not phase.startswith(open_case):
                    raise LogicError(f"line {number}: phase {phase} outside its case")
                key = (phase, match.group(2))
                if key in log.unknowns:
                    raise LogicError(f"line {number}: {phase} {key[1]} reported twice")
                log.unknowns[key] = int(match.group(3))
                continue
            if name != open_case:
                raise LogicError(f"line {number}: {keyword} of {name} outside its case")
            if keyword == "check":
                fails += match.group(2) == "FAIL"
            elif keyword == "period":
                log.periods.append(
                    (name, match.group(2), float(match.group(3)), float(match.group(4))))
            elif keyword == "step":
                log.steps.append((name, float(match.group(2)), float(match.group(3))))

    if open_case is not None:
        raise LogicError(f"case {open_case} never ended")
    if log.summary is None:
        raise LogicError("no summary line: the bench did not finish")
    missing = [name for name in expected_cases if name not in log.cases]
    if missing:
        raise LogicError(f"cases missing from the output: {', '.join(missing)}")
    extra = [name for name in log.cases if name not in expected_cases]
    if extra:
        raise LogicError(f"cases not expected: {', '.join(extra)}")
    if log.summary[0] != len(log.cases):
        raise LogicError(f"summary counts {log.summary[0]} cases, the log {len(log.cases)}")
    return log


def bench_failures(log):
    """Failed checks of the bench, which must agree with its summary."""
    failures = sum(log.cases.values())
    cases, kind, count = log.summary
    if kind != "failures" or count != failures:
        raise LogicError(f"summary gives {kind}={count}, the checks {failures} failures")
    return failures


def period_error_pct(periods):
    """Largest |reported - given| / given of the reported periods, in %."""
    if not periods:
        raise LogicError("no reported period")
    worst = 0.0
    for case, name, given, reported in periods:
        if not (math.isfinite(given) and given > 0 and math.isfinite(reported)):
            raise LogicError(f"{case} {name}: given {given} ps, reported {reported} ps")
        worst = max(worst, abs(reported - given) / given * 100)
    return worst


def reset_unknown(log, phases):
    """Outputs with an unknown bit over the reset test's phases."""
    count = 0
    for phase, signals in phases.items():
        for signal in signals:
            if (phase, signal) not in log.unknowns:
                raise LogicError(f"reset test gives no {signal} in {phase}")
            count += log.unknowns[(phase, signal)] > 0
    unexpected = [key for key in log.unknowns if key[1] not in phases.get(key[0], ())]
    if unexpected:
        raise LogicError(f"reset test reports unexpected signals: {unexpected}")
    cases, kind, total = log.summary
    if kind != "unknown" or total != count:
        raise LogicError(f"summary gives {kind}={total}, the lines {count} unknown outputs")
    return count


# running the tools

def run(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed ({result.returncode}), see {folder / log_name}")
    return (folder / log_name).read_text(errors="replace")


def kit_paths():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LogicError("PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    liberty = cells / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    verilog = cells / "verilog/sg13g2_stdcell.v"
    primitives = cells / "verilog/sg13g2_udp.v"
    for path in (liberty, verilog, primitives):
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    return liberty, verilog, primitives


SYNTHESIS = """read_liberty -lib {liberty}
read_slang {sources} --top {top} --best-effort-hierarchy
hierarchy -check -top {top}
synth -top {top}
select -assert-none t:$*latch*
# the divide-by-four on the flop of the ring bench, the rest on the smaller Q-only flop
dfflibmap -liberty {liberty} -dont_use sg13g2_dfrbpq_* anchron_ring_divider*
select -assert-count 2 anchron_ring_divider*/t:sg13g2_dfrbp_1
dfflibmap -liberty {liberty}
abc -liberty {liberty}
flatten
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert
select -assert-none t:$*
stat -liberty {liberty}
write_verilog -noattr -noexpr netlist.v
"""


def synthesise(folder, liberty):
    sources = " ".join(str(ROOT / path) for path in RTL)
    (folder / "synthesis.ys").write_text(
        SYNTHESIS.format(liberty=liberty, sources=sources, top=TOP))
    text = run(["yosys", "-s", "synthesis.ys"], folder, "synthesis.log")
    warnings = [line for line in text.splitlines() if line.startswith("Warning:")]
    if warnings:
        raise LogicError(f"synthesis warns: {warnings[0]}")


def functional_cells(verilog, folder):
    """The kit's cell models without their timing blocks, for Icarus.

    Icarus drives the delayed copies of the timing checks' signals for
    $setuphold but not for $recrem, so each flop's reset input would float.
    The copy ties every delayed signal to its pin.
    """
    text = verilog.read_text()
    text = re.sub(r"\n\s*specify\b.*?\bendspecify", "\n", text, flags=re.S)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    path = folder / "sg13g2_stdcell_functional.v"
    path.write_text(text)
    return path


def simulate(folder, name, top, sources):
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", "-s", top]
        + [str(source) for source in sources], folder, f"{name}.compile.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        liberty, verilog, primitives = kit_paths()
        synthesise(folder, liberty)
        cells = functional_cells(verilog, folder)
        rtl = [ROOT / path for path in RTL]
        model = ROOT / MODEL

        bench = read_log(simulate(folder, "bench", "anchron_selftest_tb",
                                  rtl + [model, ROOT / BENCH]), BENCH_CASES)
        reset_rtl = read_log(simulate(folder, "reset_rtl", "anchron_selftest_reset_tb",
                                      rtl + [model, ROOT / RESET_BENCH]), RESET_CASES)
        reset_netlist = read_log(simulate(
            folder, "reset_netlist", "anchron_selftest_reset_tb",
            [folder / "netlist.v", cells, primitives, model, ROOT / RESET_BENCH]), RESET_CASES)

        failures = bench_failures(bench)
        unknown = (reset_unknown(reset_rtl, RESET_PHASES)
                   + reset_unknown(reset_netlist, RESET_PHASES))
        error = period_error_pct(bench.periods)
    except (LogicError, OSError) as problem:
        print(f"anchron.logic: {problem}", file=sys.stderr)
        return 1

    # signoff names them logic.failures, logic.reset_unknown and logic.period_error_pct
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    print(f"period_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
