"""Post scripts of the benches: python3 -m anchron.post BENCH [FOLDER].

Each reads what its deck wrote in the run folder ($SIGNOFF_DIR unless a
folder is given) and prints the bench's figures as 'name = number'. A missing
or garbled record raises, so the run fails rather than printing a zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from anchron import figures as fig
from anchron import pattern as pat
from anchron.waves import MeasureError, read_wrdata

PIN_CODES = (0, 7, 56, 63)
IDLE_CODES = (0, 56, 63)
# the LSB comes from settled edges at codes 0 and 7; code 7 has no pause
LSB_CODE = 7
# a measured edge loses accuracy when the step near it exceeds 20 ps
EDGE_STEP = 20e-12
BOUNDARY_CODES = (0, 7) + tuple(code for tap in range(1, 8)
                                for code in (8 * tap - 1, 8 * tap))


def log_figures(folder):
    path = Path(folder) / "run.log"
    try:
        return fig.read_figures(path.read_text(errors="replace"))
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None


def need(figures, name):
    value = figures.get(name)
    if value is None or value != value:
        raise MeasureError(f"no figure {name}")
    return value


def fine(folder):
    figures = log_figures(folder)
    delays = fig.code_delays(figures, range(8))
    step = fig.fine_step(delays)
    result = {"step_ps": step,
              "dnl_lsb": max(abs(d) for d in fig.fine_dnl(delays))}
    for edge in ("rise", "fall"):
        edges = fig.edge_delays(figures, edge, (0, 7))
        result[f"step_{edge}_ps"] = (edges[7] - edges[0]) / 7
        result[f"dnl_{edge}_lsb"] = max(abs(d) for d in fig.edge_dnl(figures, edge, step))
    result["dnl_edge_lsb"] = max(result["dnl_rise_lsb"], result["dnl_fall_lsb"])
    return result


def boundary(folder):
    figures = log_figures(folder)
    delays = fig.code_delays(figures, BOUNDARY_CODES)
    steps = fig.boundary_steps(delays)
    lsb = fig.fine_step(delays)
    result = {"lsb_ps": lsb, "step_min_lsb": min(steps),
              "step_max_lsb": max(steps)}
    for tap in ("t0", "t1"):
        lags = [need(figures, f"lag_{tap}_{edge}_ps") for edge in ("rise", "fall")]
        result[f"lag_{tap}_lsb"] = max(abs(lag) for lag in lags) / lsb
    return result


def boundary_mc(folder):
    """Boundary steps of one mismatch sample, mean and single edges, in its own LSB."""
    figures = log_figures(folder)
    lsb = fig.fine_step(fig.code_delays(figures, (0, 7)))
    tops = fig.boundary_codes(figures)
    if 8 not in tops or len(tops) < 2:
        raise MeasureError(f"boundaries {tops}: the 7 to 8 step and one more are needed")
    steps = fig.boundary_edge_steps(figures, lsb, tops)
    result = {"lsb_ps": lsb}
    for top, step in steps.items():
        for kind, value in step.items():
            result[f"step_{top}_{kind}_lsb"] = value
    means = [step["mean"] for step in steps.values()]
    result["step_min_lsb"] = min(means)
    result["step_max_lsb"] = max(means)
    result["edge_step_min_lsb"] = min(step[edge] for step in steps.values()
                                      for edge in ("rise", "fall"))
    return result


def pin(folder):
    figures = log_figures(folder)
    vdd, vddio = need(figures, "vdd_v"), need(figures, "vddio_v")
    period = need(figures, "period_ns") * 1e-9
    result = {"errors": 0}
    # latency at the slow corners nears one period, so each pin edge gets two;
    # edges are matched in order, so a lost or wrong-sense pad edge still counts
    skews, overlaps = [], []
    for code in PIN_CODES:
        waves = read_wrdata(Path(folder) / f"pin_{code}.txt",
                            ("pin", "pad", "gate_p", "gate_n"))
        time, pin_wave = waves["pin"]
        overlaps.append(fig.longest_overlap(
            time, waves["gate_p"][1], waves["gate_n"][1], vddio) * 1e12)
        errors, rising, falling = fig.pin_edges(
            time, pin_wave, waves["pad"][1], vdd, vddio, 2 * period)
        result["errors"] += errors
        # the first edge of each sense starts from the operating point, not from a settled period
        skews.append(fig.rise_fall(rising[1:], falling[1:]) * 1e12)
        result[f"rise_fall_{code}_ps"] = skews[-1]
    result["rise_fall_ps"] = max(skews)
    result["overlap_ps"] = max(overlaps)
    for name, unit in (("core", "mw"), ("io", "mw")):
        result[f"{name}_{unit}"] = max(
            need(figures, f"{name}_{code}_{unit}") for code in PIN_CODES)
    return result


def ring(folder):
    figures = log_figures(folder)
    vdd, vddio = need(figures, "vdd_v"), need(figures, "vddio_v")
    names = ("ring_en", "f0", "fine_out", "divided", "pad")
    waves = read_wrdata(Path(folder) / "ring.txt", names)
    time = waves["ring_en"][0]
    level = vdd / 2

    enable = fig.crossings(time, waves["ring_en"][1], level, 1)
    disable = fig.crossings(time, waves["ring_en"][1], level, -1)
    fine_seven = fig.crossings(time, waves["f0"][1], level, 1)
    if len(enable) != 1 or len(disable) != 1:
        raise MeasureError("ring_en must rise and fall once")
    fine_seven = fine_seven[(fine_seven > enable[0]) & (fine_seven < disable[0])]
    if len(fine_seven) != 1:
        raise MeasureError("the fine code must step to 7 once inside the ring window")
    on, switch, off = enable[0], fine_seven[0], disable[0]

    out = waves["fine_out"][1]
    period_0 = fig.ring_period(time, out, level, on, switch)
    period_7 = fig.ring_period(time, out, level, switch, off)
    delays = fig.code_delays(figures, (56, 63))
    direct = (delays[63] - delays[56]) / 7 * 1e-12
    return {
        "p0_ns": period_0 * 1e9,
        "p7_ns": period_7 * 1e9,
        "divided_ratio": fig.edge_ratio(time, out, waves["divided"][1], level, on, off),
        "direct_step_ps": direct * 1e12,
        "ring_step_ps": (period_7 - period_0) / 14 * 1e12,
        "step_error_pct": fig.step_error_pct(period_0, period_7, direct),
        "start_ns": fig.ring_start(time, out, level, on) * 1e9,
        "pad_low_ns": fig.time_below(time, waves["pad"][1], 0.9 * vddio,
                                     on, time[-1]) * 1e9,
    }


def idle_record(folder, code, vdd, vddio, period):
    """Every pin edge of a code's record with its pad delay, and the record's time."""
    waves = read_wrdata(Path(folder) / f"idle_{code}.txt", ("pin", "pad"))
    time, pin_wave = waves["pin"]
    errors, served = fig.matched_edges(
        time, pin_wave, waves["pad"][1], vdd, vddio, 2 * period)
    if errors:
        raise MeasureError(f"code {code}: {errors} pin edges without their pad edge")
    return time, served


def idle(folder):
    figures = log_figures(folder)
    vdd, vddio = need(figures, "vdd_v"), need(figures, "vddio_v")
    period = need(figures, "period_ns") * 1e-9
    pause = need(figures, "idle_ns") * 1e-9
    if pause <= 4 * period:
        raise MeasureError(f"an idle of {pause:.3e} s is no longer than four periods")

    settled, spreads, errors, result = {}, [], {}, {}
    edge_step, idle_step = 0.0, 0.0
    for code in IDLE_CODES + (LSB_CODE,):
        time, served = idle_record(folder, code, vdd, vddio, period)
        edge_step = max(edge_step, fig.largest_step(
            time, [moment for moment, _, _ in served], period, 2 * period))
        idle_step = max(idle_step, float(np.max(np.diff(time))))
        pauses = fig.idle_edges(served, 4 * period)
        if code == LSB_CODE:
            if pauses:
                raise MeasureError(f"code {code} must run without a pause")
            groups = [fig.last_edges(served[:-1], 2)]
        else:
            levels = sorted(entry["level"] for entry in pauses)
            if levels != ["high", "low"]:
                raise MeasureError(f"code {code}: pauses {levels}, expected one low and one high")
            short = [entry["length"] for entry in pauses if entry["length"] < 0.99 * pause]
            if short:
                raise MeasureError(f"code {code}: a pause of {short[0]:.3e} s is shorter than the idle")
            groups = [entry["settled"] for entry in pauses]
            for entry in pauses:
                for sense, name in ((1, "rise"), (-1, "fall")):
                    errors[f"{code}_{entry['level']}_{name}"] = (
                        entry["first"][sense] - entry["settled"][sense][-1])
        settled[code] = {sense: groups[0][sense][-1] for sense in (1, -1)}
        for sense in (1, -1):
            delays = [delay for group in groups for delay in group[sense]]
            spreads.append(max(delays) - min(delays))

    if edge_step > EDGE_STEP * 1.001:
        raise MeasureError(f"a step of {edge_step:.3e} s near a measured edge, "
                           f"{EDGE_STEP:.0e} s at most")
    delays = {code: sum(pair.values()) / 2 for code, pair in settled.items()}
    lsb = (delays[LSB_CODE] - delays[0]) / LSB_CODE
    if lsb <= 0:
        raise MeasureError(f"the fine step {lsb:.3e} s is not positive")
    result["lsb_ps"] = lsb * 1e12
    for name, error in errors.items():
        result[f"error_{name}_ps"] = error * 1e12
    result["error_ps"] = max(abs(error) for error in errors.values()) * 1e12
    result["error_lsb"] = result["error_ps"] / result["lsb_ps"]
    result["settled_spread_lsb"] = max(spreads) / lsb
    result["edge_step_ps"] = edge_step * 1e12
    result["idle_step_ps"] = idle_step * 1e12
    return result


# pattern bench: a pad edge must follow its pin edge within this window
PATTERN_WINDOW = 10e-9
PATTERN_LSB_CODES = (0, 7)


def settled_pair(folder, name, vdd, vddio, window):
    """Last settled delay of each sense of a record without a pause."""
    waves = read_wrdata(Path(folder) / name, ("pin", "pad"))
    time, pin_wave = waves["pin"]
    errors, served = fig.matched_edges(time, pin_wave, waves["pad"][1], vdd, vddio, window)
    if errors:
        raise MeasureError(f"{name}: {errors} pin edges without their pad edge")
    return {sense: delays[-1]
            for sense, delays in fig.last_edges(served[:-1], 1).items()}


def pattern(folder):
    figures = log_figures(folder)
    vdd, vddio = need(figures, "vdd_v"), need(figures, "vddio_v")
    bit = need(figures, "bit_ns") * 1e-9
    pstart = need(figures, "pstart_ns") * 1e-9
    result = {"code": need(figures, "code"), "bit_ns": bit * 1e9}

    delays = {}
    for code in PATTERN_LSB_CODES:
        pair = settled_pair(folder, f"pattern_lsb_{code}.txt", vdd, vddio, PATTERN_WINDOW)
        delays[code] = sum(pair.values()) / 2
    lsb = (delays[7] - delays[0]) / 7
    if lsb <= 0:
        raise MeasureError(f"the fine step {lsb:.3e} s is not positive")
    result["lsb_ps"] = lsb * 1e12

    # a lost or runt pad edge is a result here, so the delays are printed only without one
    waves = read_wrdata(Path(folder) / "pattern.txt", ("pin", "pad"))
    time, pin_wave = waves["pin"]
    pat.check_pin(pin_events(time, pin_wave, vdd), pstart, bit)
    errors, served = fig.matched_edges(
        time, pin_wave, waves["pad"][1], vdd, vddio, PATTERN_WINDOW)
    measured = pat.check_pin(served, pstart, bit) if not errors else []
    errors += pat.wrong_matches(measured, bit)
    result["errors"] = errors
    result["edges"] = pat.measured_count()
    if errors:
        return result
    if len(measured) != pat.measured_count():
        raise MeasureError(f"{len(measured)} measured edges, the pattern has {pat.measured_count()}")

    worst = 0.0
    spreads = pat.spreads(measured)
    for sense, name in ((1, "rise"), (-1, "fall")):
        entry = spreads[sense]
        worst = max(worst, entry["spread"])
        result[f"{name}_spread_ps"] = entry["spread"] * 1e12
        result[f"{name}_spread_lsb"] = entry["spread"] / lsb
        result[f"{name}_delay_ns"] = entry["reference"] * 1e9
        for bits, group in entry["groups"].items():
            result[f"{name}_after_{bits}_edges"] = group["edges"]
            result[f"{name}_after_{bits}_offset_ps"] = group["offset"] * 1e12
            result[f"{name}_after_{bits}_spread_ps"] = group["spread"] * 1e12
    result["spread_ps"] = worst * 1e12
    result["spread_lsb"] = worst / lsb
    return result


def pin_events(time, pin_wave, vdd):
    return sorted([(t, 1) for t in fig.crossings(time, pin_wave, vdd / 2, 1)]
                  + [(t, -1) for t in fig.crossings(time, pin_wave, vdd / 2, -1)])


# settle bench: settled within 0.1 LSB, and tightly within 0.05 ps
SETTLE_LSB = 0.1
SETTLE_PS = 0.05e-12
SETTLE_LSB_CODES = (0, 7)


def settle(folder):
    figures = log_figures(folder)
    vdd, vddio = need(figures, "vdd_v"), need(figures, "vddio_v")
    period = need(figures, "period_ns") * 1e-9
    names = ("pin", "pad") + tuple(f"c{bit}" for bit in range(6))
    waves = read_wrdata(Path(folder) / "settle.txt", names)
    time, pin_wave = waves["pin"]
    errors, served = fig.matched_edges(
        time, pin_wave, waves["pad"][1], vdd, vddio, PATTERN_WINDOW)
    if errors:
        raise MeasureError(f"{errors} pin edges without their pad edge")
    steps = pat.code_steps(time, [waves[f"c{bit}"][1] for bit in range(6)], vdd)
    if not steps:
        raise MeasureError("the code never changes")
    groups = pat.bursts(served, 1.5 * period)

    # each burst's code and whether a change came in the pause before it
    starts = [group[0][0] for group in groups]
    code = steps[0][1]
    codes, changes = [], []
    for index, begin in enumerate(starts):
        before = [step for step in steps if (starts[index - 1] if index else 0) < step[0] < begin]
        if len(before) > 1:
            raise MeasureError(f"{len(before)} code changes before the burst at {begin:.4e} s")
        if before:
            if before[0][1] != code:
                raise MeasureError(f"a change from code {before[0][1]} while the code is {code}")
            if index == 0:
                raise MeasureError("a code change before the first burst")
            last = groups[index - 1][-1]
            if before[0][0] < last[0] + last[2]:
                raise MeasureError(f"the code changes at {before[0][0]:.4e} s, before the "
                                   "last pad edge of the burst ahead of it")
            code = before[0][2]
        codes.append(code)
        changes.append(before[0] if before else None)
    if any(step[0] > starts[-1] for step in steps):
        raise MeasureError("a code change after the last burst")

    # settled delays: the last edge of each sense but the burst's last, as in the idle bench
    settled = {}
    for index, group in enumerate(groups):
        if index and changes[index] is None and codes[index] not in settled:
            pair = fig.last_edges(group[:-1], 1)
            settled[codes[index]] = sum(delays[0] for delays in pair.values()) / 2
    missing = [code for code in SETTLE_LSB_CODES if code not in settled]
    if missing:
        raise MeasureError(f"no settled burst at code {missing[0]}")
    lsb = (settled[7] - settled[0]) / 7
    if lsb <= 0:
        raise MeasureError(f"the fine step {lsb:.3e} s is not positive")
    result = {"lsb_ps": lsb * 1e12}

    worst, tight = 0.0, 0.0
    found = 0
    for index, change in enumerate(changes):
        if change is None:
            continue
        if index + 1 >= len(groups) or changes[index + 1] is not None:
            raise MeasureError(f"no settled burst after the change at {change[0]:.4e} s")
        pause = starts[index] - groups[index - 1][-1][0]
        pause_settled = starts[index + 1] - groups[index][-1][0]
        if abs(pause - pause_settled) > 1e-12:
            raise MeasureError(f"the pauses before the bursts after the change at "
                               f"{change[0]:.4e} s differ by {abs(pause - pause_settled):.3e} s")
        moment, old, new = change
        changed, reference = groups[index], groups[index + 1]
        name = f"{old}_{new}"
        result[f"gap_{name}_ns"] = (starts[index] - moment) * 1e9
        loose = pat.settling(changed, reference, moment, SETTLE_LSB * lsb)
        close = pat.settling(changed, reference, moment, SETTLE_PS)
        for sense, edge in ((1, "rise"), (-1, "fall")):
            pairs = [(entry, other) for entry, other in zip(changed, reference)
                     if entry[1] == sense]
            result[f"first_error_{name}_{edge}_ps"] = (pairs[0][0][2] - pairs[0][1][2]) * 1e12
            for number, (entry, other) in enumerate(pairs, 1):
                result[f"time_{name}_{edge}_{number}_ns"] = (entry[0] - moment) * 1e9
                result[f"error_{name}_{edge}_{number}_ps"] = (entry[2] - other[2]) * 1e12
            result[f"settle_{name}_{edge}_ns"] = loose[sense] * 1e9
            result[f"settle_tight_{name}_{edge}_ns"] = close[sense] * 1e9
            worst, tight = max(worst, loose[sense]), max(tight, close[sense])
        found += 1
    result["changes"] = found
    result["settle_ns"] = worst * 1e9
    result["settle_tight_ns"] = tight * 1e9
    return result


BENCHES = {"fine": fine, "boundary": boundary, "boundary_mc": boundary_mc, "pin": pin,
           "ring": ring, "idle": idle, "pattern": pattern, "settle": settle}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m anchron.post {{{','.join(BENCHES)}}} [FOLDER]",
              file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("anchron.post: no run folder (SIGNOFF_DIR is unset)", file=sys.stderr)
        return 2
    try:
        result = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"anchron.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
