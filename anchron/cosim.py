"""Co-simulation bench, the self-test controller in Icarus around the whole circuit: python3 -m anchron.cosim."""

import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from anchron.bench import corner_inputs
from anchron import figures as fig
from anchron import fingers
from anchron import logic
from anchron.waves import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TOP_SOURCE = "benches/cosim/anchron_cosim_top.sv"
TOP = "anchron_cosim_top"
DECK = "benches/cosim.sp"
VVP = "anchron_cosim.vvp"
WAVES = ("ref", "rst", "in", "pad", "ring_clk", "ring_en", "pin_en", "park_b",
         "c0", "c1", "c2", "c3", "c4", "c5")

# a reset clears the code register
CODE_AFTER_RESET = 0
# a divided ring cycle is four ring periods
DIVIDE = 4
# ring_en falls on the reset or on the edge that enters S_CHECK_P7, behind the bridges only
AT_ONCE_S = 1e-9
# the pad must be released at least this many reference cycles after pin_en
PARK_AFTER_PIN_CYCLES = 1
# the measured reference period must match the controller's parameter
REF_TOLERANCE = 1e-3

NAME = r"S_[A-Z0-9_]+"
STATE = re.compile(
    rf"cosim: state ({NAME}) at_ps=(\d+) count_p0=(\d+) count_p7=(\d+) restarted=([01]) "
    r"zero=([01]) overflow=([01]) implausible=([01]) error=([01])")
RESET = re.compile(rf"cosim: reset state ({NAME}) at_ps=(\d+)")
SETUP = re.compile(
    r"cosim: setup window=(\d+) discard=(\d+) ref_period_ps=(\d+) code_normal=(\d+)")


@dataclass
class State:
    name: str
    time: float
    count_p0: int
    count_p7: int
    flags: dict


@dataclass
class Record:
    window: int = None
    discard: int = None
    ref_period: float = None
    code_normal: int = None
    states: list = field(default_factory=list)
    resets: list = field(default_factory=list)


def read_log(text):
    """The controller's lines of an ngspice log, read strictly into a Record.

    Every line that starts with 'cosim:' must parse in full; the setup line
    must come once, and at least one state must be reported.
    """
    record = Record()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("cosim:"):
            continue
        if match := STATE.fullmatch(line):
            name, at, p0, p7, *flags = match.groups()
            record.states.append(State(name, int(at) * 1e-12, int(p0), int(p7), dict(zip(
                ("restarted", "zero", "overflow", "implausible", "error"),
                (flag == "1" for flag in flags)))))
        elif match := RESET.fullmatch(line):
            record.resets.append((match[1], int(match[2]) * 1e-12))
        elif match := SETUP.fullmatch(line):
            if record.window is not None:
                raise MeasureError(f"line {number}: a second setup line")
            record.window, record.discard = int(match[1]), int(match[2])
            record.ref_period = int(match[3]) * 1e-12
            record.code_normal = int(match[4])
        else:
            raise MeasureError(f"line {number} cannot be parsed: {line}")
    if record.window is None:
        raise MeasureError("no setup line from the controller")
    if not record.states:
        raise MeasureError("the controller reported no state")
    if any(b.time < a.time for a, b in zip(record.states, record.states[1:])):
        raise MeasureError("the controller's states run backwards in time")
    return record


def expected_count(window, ref_period, period):
    """Divided ring cycles in a window of reference cycles: window T / (4 P)."""
    if period <= 0 or ref_period <= 0 or window <= 0:
        raise MeasureError(f"window {window}, reference {ref_period} s, period {period} s")
    return window * ref_period / (DIVIDE * period)


def count_error(counts, expected):
    """Largest |count - expected| over the fine codes, with the code where it is.

    counts and expected map a fine code (0, 7) to a count and to its expected
    value.
    """
    if not counts or set(counts) != set(expected):
        raise MeasureError(f"counts {sorted(counts)} against expected {sorted(expected)}")
    worst = max(counts, key=lambda code: abs(counts[code] - expected[code]))
    return abs(counts[worst] - expected[worst]), worst


def code_at(waves, moment, vdd):
    """The code the analog block sees at a moment, from its six lines."""
    code = 0
    for bit in range(6):
        time, value = waves[f"c{bit}"]
        if moment < time[0] or moment > time[-1]:
            raise MeasureError(f"no code sample at {moment:.4e} s")
        level = np.interp(moment, time, value)
        if vdd * 0.1 < level < vdd * 0.9:
            raise MeasureError(f"code bit {bit} at {level:.3f} V at {moment:.4e} s")
        code |= (level >= vdd / 2) << bit
    return code


def edges(waves, name, level, sense):
    time, value = waves[name]
    return crossings(time, value, level, sense)


def runs(record):
    """Split the states into self-tests: lists of states from S_PARK on."""
    found, current = [], None
    for state in record.states:
        if state.name == "S_PARK":
            current = [state]
            found.append(current)
        elif current is not None:
            current.append(state)
            if state.name == "S_IDLE":
                current = None
    return found


def first(run, name):
    for state in run:
        if state.name == name:
            return state
    return None


class Checks:
    """Named pass/fail checks, printed as they are made."""

    def __init__(self):
        self.failed = []

    def __call__(self, name, passed, detail):
        print(f"check: {name} {'pass' if passed else 'FAIL'} {detail}")
        if not passed:
            self.failed.append(name)
        return passed


def exit_order(check, label, waves, vdd, start, ref_period):
    """ring_en falls at start, the ring stops before the code and pin_en move,
    and park_b follows pin_en. Returns the moments ring_en falls and park_b rises.
    """
    level = vdd / 2
    ring_off = edges(waves, "ring_en", level, -1)
    ring_off = ring_off[ring_off >= start - ref_period]
    pin_on = edges(waves, "pin_en", level, 1)
    park_off = edges(waves, "park_b", level, 1)
    if not len(ring_off):
        raise MeasureError(f"{label}: ring_en never falls")
    ring_off = ring_off[0]
    check(f"{label}_ring_at_once", abs(ring_off - start) <= AT_ONCE_S,
          f"ring_en falls {(ring_off - start) * 1e9:.3f} ns after {start * 1e9:.3f} ns")
    pin_on, park_off = pin_on[pin_on > ring_off], park_off[park_off > ring_off]
    if not len(pin_on) or not len(park_off):
        raise MeasureError(f"{label}: pin_en or park_b never rises after the ring stops")
    pin_on, park_off = pin_on[0], park_off[0]
    # the ring's last edge before it is enabled again
    ring_on = edges(waves, "ring_en", level, 1)
    ring_on = ring_on[ring_on > ring_off]
    again = ring_on[0] if len(ring_on) else np.inf
    ring = np.concatenate([edges(waves, "ring_clk", level, 1),
                           edges(waves, "ring_clk", level, -1)])
    ring_last = max(ring[ring < again], default=ring_off)
    code_moves = [moment for bit in range(6)
                  for sense in (1, -1)
                  for moment in edges(waves, f"c{bit}", level, sense)
                  if ring_off < moment < park_off]
    code_first = min(code_moves, default=pin_on)
    check(f"{label}_ring_quiet", ring_last < min(code_first, pin_on),
          f"last ring edge {ring_last * 1e9:.3f} ns, code moves {code_first * 1e9:.3f} ns, "
          f"pin_en {pin_on * 1e9:.3f} ns")
    check(f"{label}_park_after_pin", park_off - pin_on >= PARK_AFTER_PIN_CYCLES * ref_period,
          f"pin_en {pin_on * 1e9:.3f} ns, park_b {park_off * 1e9:.3f} ns")
    return ring_off, park_off


def judge(record, waves, vdd, vddio):
    """Checks and figures of one co-simulation. Returns (figures, failed checks)."""
    check = Checks()
    level = vdd / 2

    ref = edges(waves, "ref", level, 1)
    if len(ref) < 3:
        raise MeasureError("the reference has fewer than three rising edges")
    measured = (ref[-1] - ref[0]) / (len(ref) - 1)
    check("ref_period", abs(measured / record.ref_period - 1) < REF_TOLERANCE,
          f"{measured * 1e9:.4f} ns in the deck, {record.ref_period * 1e9:.4f} ns in the controller")

    tests = runs(record)
    if len(tests) != 2:
        raise MeasureError(f"{len(tests)} self-tests started, the bench makes two")
    aborted, complete = tests
    # the power-up reset comes before any self-test
    resets = [reset for reset in record.resets if reset[1] > aborted[0].time]
    if len(resets) != 1:
        raise MeasureError(f"{len(resets)} resets during the self-tests, the bench makes one")
    reset_state, reset_time = resets[0]
    check("reset_in_count", reset_state in ("S_COUNT_P0", "S_COUNT_P7")
          and reset_time < complete[0].time,
          f"reset in {reset_state} at {reset_time * 1e9:.3f} ns")
    check("reset_aborts", [state.name for state in aborted][-2:] == ["S_ABORT", "S_IDLE"],
          "the first self-test ends " + " ".join(state.name for state in aborted[-2:]))

    # the complete self-test: counts, flags and the exit
    names = [state.name for state in complete]
    wanted = ["S_PARK", "S_CODE", "S_DISCARD_P0", "S_COUNT_P0", "S_CHECK_P0", "S_DISCARD_P7",
              "S_COUNT_P7", "S_CHECK_P7", "S_STOP", "S_RESTORE", "S_UNPARK"]
    if names[:len(wanted)] != wanted:
        raise MeasureError(f"the second self-test runs {' '.join(names)}")
    after_p7 = complete[len(wanted) - 3]
    flags = [name for name, value in after_p7.flags.items() if value]
    check("complete_no_flag", not flags, "flags " + (" ".join(flags) or "none"))
    counts = {0: after_p7.count_p0, 7: after_p7.count_p7}

    # ring periods at fine codes 0 and 7 in the same ring window
    ring_on = edges(waves, "ring_en", level, 1)
    ring_on = ring_on[ring_on > first(complete, "S_CODE").time]
    fine_seven = edges(waves, "c0", level, 1)
    fine_seven = fine_seven[fine_seven > first(complete, "S_COUNT_P0").time]
    ring_off = edges(waves, "ring_en", level, -1)
    ring_off = ring_off[ring_off > first(complete, "S_COUNT_P7").time]
    if not len(ring_on) or not len(fine_seven) or not len(ring_off):
        raise MeasureError("the second self-test's ring window is not in the record")
    time, ring = waves["ring_clk"]
    periods = {0: fig.ring_period(time, ring, level, ring_on[0], fine_seven[0]),
               7: fig.ring_period(time, ring, level, fine_seven[0], ring_off[0])}
    expected = {code: expected_count(record.window, record.ref_period, period)
                for code, period in periods.items()}
    error, worst = count_error(counts, expected)

    # exit orders, code and pad
    _, released_aborted = exit_order(check, "reset", waves, vdd, reset_time, record.ref_period)
    _, released_complete = exit_order(check, "exit", waves, vdd, first(complete, "S_CHECK_P7").time,
                                      record.ref_period)
    pin_time, pin = waves["in"]
    pin_edges = np.sort(np.concatenate([crossings(pin_time, pin, level, 1),
                                        crossings(pin_time, pin, level, -1)]))
    park_on = edges(waves, "park_b", level, -1)
    pad_time, pad = waves["pad"]
    low = 0.0
    for label, test, released in (("reset", aborted, released_aborted),
                                  ("exit", complete, released_complete)):
        parked = park_on[(park_on > test[0].time - record.ref_period) & (park_on < released)]
        after = pin_edges[pin_edges > released]
        if not len(parked) or not len(after):
            raise MeasureError(f"{label}: no park_b fall, or no pin edge after the release")
        low += fig.time_below(pad_time, pad, 0.9 * vddio, parked[0], after[0])

    code_normal = {
        "code_before": (first(aborted, "S_PARK").time, record.code_normal),
        "code_after_reset": (aborted[-1].time + record.ref_period, CODE_AFTER_RESET),
        "code_restored": (released_complete, record.code_normal),
    }
    for name, (moment, wanted_code) in code_normal.items():
        seen = code_at(waves, moment, vdd)
        check(name, seen == wanted_code, f"code {seen} at {moment * 1e9:.3f} ns, "
              f"expected {wanted_code}")

    errors, served = fig.matched_edges(pin_time, pin, pad, vdd, vddio, 10e-9)
    check("normal_pin_edges", errors == 0 and len(served) >= 12,
          f"{len(served)} pin edges reached the pad, {errors} did not")

    figures = {
        "count_error": error,
        "count_error_code": worst,
        "count_p0": counts[0],
        "count_p7": counts[7],
        "expected_p0": expected[0],
        "expected_p7": expected[7],
        "p0_ns": periods[0] * 1e9,
        "p7_ns": periods[7] * 1e9,
        "pad_low_ns": low * 1e9,
        "failures": len(check.failed),
    }
    return figures, check.failed


def compile_controller(folder):
    sources = [ROOT / TOP_SOURCE] + [ROOT / path for path in logic.RTL]
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(Path(folder) / VVP), "-s", TOP,
         *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"iverilog: {result.stdout}{result.stderr}".strip())


def write_deck(folder, header, netlist):
    """The bench deck with the corner's header and netlist in front of it."""
    lines = (ROOT / DECK).read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]])
    deck = Path(folder) / "cosim.sp"
    deck.write_text(text + "\n")
    return deck


ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation interrupted|"
                    r"aborted|icarus shim failed|time reversal|^\s*sorry:", re.IGNORECASE)


def run_ngspice(folder, deck):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(Path(folder) / "cosim.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (Path(folder) / "cosim.log").read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if code != 0 or bad:
        raise MeasureError(f"ngspice exit {code}: {'; '.join(bad[:3])}")
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main():
    inputs = corner_inputs()
    if inputs is None:
        print("anchron.cosim: SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 2
    header, netlist, folder = inputs
    try:
        compile_controller(folder)
        netlist = fingers.nominal_netlist(header, netlist, folder)
        deck = write_deck(folder, header, netlist)
        text, cpu = run_ngspice(folder, deck)
        supplies = fig.read_figures(text)
        vdd, vddio = supplies.get("vdd_v"), supplies.get("vddio_v")
        if not vdd or not vddio:
            raise MeasureError("the deck printed no supplies")
        record = read_log(text)
        waves = read_wrdata(folder / "cosim.txt", WAVES)
        figures, failed = judge(record, waves, vdd, vddio)
    except MeasureError as error:
        print(f"anchron.cosim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    if failed:
        print(f"anchron.cosim: failed checks: {' '.join(failed)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
