"""Block runs, fit and checks of the real-number model: python3 -m anchron.model."""

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from anchron.bench import corner_inputs
from anchron import figures as fig
from anchron import fingers
from anchron.waves import MeasureError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "anchron.spice"
MODEL = ROOT / "model" / "anchron_model.sv"
MODEL_CODES = ROOT / "model" / "anchron_model_codes.sv"

# the sweep's pin, so that both see the same edge history
PIN_HIGH_NS = 3.5
PIN_PERIOD_NS = 7.2
PIN_START_NS = 0.1
PIN_EDGE_NS = 0.05
# the run goes on this long after the last pin edge, past the slowest corner's latency
TAIL_NS = 6.0

# Largest time step of the pin-mode run and of the sweep. Both must use the same step,
# because the sweep holds the fitted model against its absolute delays, and a 20 ps step
# put the whole path 6 to 8 ps late at tt against 10 ps.
STEP_PS = 10

# Codes of the measured periods of the pin-mode run, after one warm-up period at the first.
# Every tap is selected once. Fine code 0 gives the fast stages, 7 the slow ones, and 4 what a
# slow stage costs the fast stage after it. The fine line's enables settle slowly after a fine
# code change, so the period after one serves the taps alone.
SCHEDULE = (0, 8, 16, 28, 36, 47, 55, 63)
# the code changes this long before a period starts, while no edge is in the mux or fine line
CODE_ADVANCE_NS = 0.3

LINE = ["mux_out"] + [f"xfine.n{stage}" for stage in range(1, 8)] + ["fine_out"]
TAPS = [f"t{tap}" for tap in range(8)]
TAP_NODES = ["in"] + TAPS + LINE + ["pad"]

# The ring settles at once after its start, but the period after the fine code steps to 7
# is left out, because the fine line's enables are still moving.
RING_SKIP = (0, 1)
RING_COUNT = 1

EDGES = ("rise", "fall")

HEADER = """.include {header}
.include {netlist}
.include {top}

.csparam vdd_cs={{vdd}}
.csparam vddio_cs={{vddio}}

Vdd vdd 0 {{vdd}}
Vddio vddio 0 {{vddio}}
Cpad pad 0 5p
Xdut in pad c0 c1 c2 c3 c4 c5 pin_en ring_en park_b ring_clk vdd 0 vddio 0 anchron
"""

TAP_DECK = """Anchron model: pin-mode run over the taps and both fine end codes
{header}
Vsource source 0 pwl({pin})
Rsource source in 50
Vpin_en pin_en 0 {{vdd}}
Vring_en ring_en 0 0
Vpark_b park_b 0 {{vdd}}

* code pins, each changed while the line is quiet
{codes}

* block outputs start at their levels for a low input, as in the sweep
.nodeset v(xdut.pin_buf)=0 v(xdut.line_in)=0 v(xdut.a_in)=0 v(xdut.b_in)={{vdd}}
+ v(xdut.t0)=0 v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0
+ v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.mux_out)={{vdd}} v(xdut.fine_out)={{vdd}}
+ v(xdut.out_p)=0 v(xdut.out_n)={{vddio}} v(pad)=0 v(ring_clk)={{vdd}}

.save {saved}

.control
echo "vdd_v = $&vdd_cs"
echo "vddio_v = $&vddio_cs"
tran {step}p {stop}n
wrdata taps.txt {saved}
.endc
.end
"""

RING_DECK = """Anchron model: self-test ring at coarse code 7, fine code 0 and then 7
{header}
Vsource source 0 0
Rsource source in 50
Vpin_en pin_en 0 0
Vpark_b park_b 0 0
Vring_en ring_en 0 pwl(0 0 {on}n 0 {on_end}n {{vdd}})
* Each code pin has a source of its own. With c1 and c2 tied to c0 through 0 V sources,
* gmin and source stepping failed on the operating point.
Vc0 c0 0 pwl(0 0 {switch}n 0 {switch_end}n {{vdd}})
Vc1 c1 0 pwl(0 0 {switch}n 0 {switch_end}n {{vdd}})
Vc2 c2 0 pwl(0 0 {switch}n 0 {switch_end}n {{vdd}})
Vc3 c3 0 {{vdd}}
Vc4 c4 0 {{vdd}}
Vc5 c5 0 {{vdd}}

* divide-by-four on kit flip-flops, as the self-test logic loads the ring clock
Xdivide2 half half_b ring_clk half_b ring_en vdd 0 sg13g2_dfrbp_1
Xdivide4 divided divided_b half_b divided_b ring_en vdd 0 sg13g2_dfrbp_1

* block outputs start at their levels with the line input low and the pad parked
.nodeset v(xdut.pin_buf)=0 v(xdut.line_in)=0 v(xdut.a_in)=0 v(xdut.b_in)={{vdd}}
+ v(xdut.t0)=0 v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0
+ v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.mux_out)={{vdd}} v(xdut.fine_out)={{vdd}}
+ v(xdut.out_p)={{vddio}} v(xdut.out_n)=0 v(pad)={{vddio}} v(ring_clk)={{vdd}}
+ v(half)=0 v(half_b)={{vdd}} v(divided)=0 v(divided_b)={{vdd}}

.save v(ring_en) v(c0) v(ring_clk)

.control
echo "vdd_v = $&vdd_cs"
tran 20p {stop}n
wrdata ring.txt v(ring_en) v(c0) v(ring_clk)
.endc
.end
"""


def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def code_sources(schedule, period, advance):
    """PWL code pins that step through the schedule, one code a period.

    The first code holds through the warm-up period and the first measured
    one. Each later code comes in advance ns before its period starts.
    """
    volts = ("0", "{vdd}")
    lines = []
    for bit in range(6):
        level = bits(schedule[0])[bit]
        points = [f"0 {volts[level]}"]
        for index, code in enumerate(schedule[1:], start=2):
            new = bits(code)[bit]
            if new != level:
                moment = index * period - advance
                points.append(f"{moment:.3f}n {volts[level]} {moment + 0.05:.3f}n {volts[new]}")
                level = new
        lines.append(f"Vc{bit} c{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def pin_source(periods):
    """PWL points of the sweep's pulse for a number of periods, and the last edge's time in ns."""
    points = ["0 0"]
    for period in range(periods):
        rise = PIN_START_NS + period * PIN_PERIOD_NS
        fall = rise + PIN_EDGE_NS + PIN_HIGH_NS
        points.append(f"{rise:.3f}n 0 {rise + PIN_EDGE_NS:.3f}n {{vdd}} "
                      f"{fall:.3f}n {{vdd}} {fall + PIN_EDGE_NS:.3f}n 0")
    return "\n+ ".join(points), fall + PIN_EDGE_NS


def tap_deck(header, netlist):
    saved = " ".join(["v(in)"] + [f"v(xdut.{node})" for node in TAPS + LINE] + ["v(pad)"])
    pin, last = pin_source(len(SCHEDULE) + 1)
    return TAP_DECK.format(
        header=HEADER.format(header=header, netlist=netlist, top=TOP), pin=pin,
        codes=code_sources(SCHEDULE, PIN_PERIOD_NS, CODE_ADVANCE_NS),
        saved=saved, step=STEP_PS, stop=f"{last + TAIL_NS:.3f}")


def ring_deck(header, netlist, period_0, period_7):
    """The ring deck with windows sized from estimates of P0 and P7 in ns."""
    on = 1.0
    switch = on + (RING_SKIP[0] + RING_COUNT + 1) * period_0
    stop = switch + (RING_SKIP[1] + RING_COUNT + 1.5) * period_7
    return RING_DECK.format(
        header=HEADER.format(header=header, netlist=netlist, top=TOP),
        on=on, on_end=on + 0.05, switch=f"{switch:.3f}", switch_end=f"{switch + 0.05:.3f}",
        stop=f"{stop:.3f}")


# measurement

def sense_of(node):
    """+1 where the node follows the pin's edge, -1 where it inverts it."""
    if node in ("in", "pad") or node in TAPS:
        return 1
    position = LINE.index(node)
    return -1 if position % 2 == 0 else 1


def node_level(node, vdd, vddio):
    return vddio / 2 if node == "pad" else vdd / 2


def edge_times(time, wave, level, sense, count):
    """Crossings of each sense, which must number count each.

    A glitch through the level or a lost edge changes the count, so it fails
    rather than shifting every later edge.
    """
    found = {}
    for direction in (1, -1):
        found[direction * sense] = crossings(time, wave, level, direction)
    for direction, moments in found.items():
        if len(moments) != count:
            raise MeasureError(f"{len(moments)} crossings of sense {direction}, {count} expected")
    return found


def period_delays(waves, vdd, vddio, periods):
    """Delays from the pin of every node, for each period and edge of the pin.

    Returns {(period, edge): {node: delay in ps}} for the periods 1 to
    periods - 1; period 0 is the warm-up.
    """
    time, pin = waves["in"]
    pin_edges = edge_times(time, pin, vdd / 2, 1, periods)
    delays = {}
    for node in TAP_NODES[1:]:
        node_time, wave = waves[node]
        try:
            node_edges = edge_times(node_time, wave, node_level(node, vdd, vddio),
                                    sense_of(node), periods)
        except MeasureError as error:
            raise MeasureError(f"{node}: {error}") from None
        for period in range(1, periods):
            for edge, direction in zip(EDGES, (1, -1)):
                delay = node_edges[direction][period] - pin_edges[direction][period]
                if not 0 < delay < PIN_PERIOD_NS * 1e-9:
                    raise MeasureError(f"{node}: delay {delay:.4e} s in period {period}")
                delays.setdefault((period, edge), {})[node] = delay * 1e12
    return delays


def block_delays(delays, schedule):
    """Per measured period: its code and the delays of the blocks along the path, in ps.

    A period whose fine code differs from the one before it is marked
    unsettled, because the fine line's enables are still moving.
    """
    blocks = []
    for period, code in enumerate(schedule, start=1):
        tap = code >> 3
        before = schedule[max(period - 2, 0)]
        for edge in EDGES:
            node = delays[(period, edge)]
            line = [node[name] for name in LINE]
            blocks.append({
                "period": period, "code": code, "tap": tap, "fine": code & 7, "edge": edge,
                "settled": (before & 7) == (code & 7),
                "arrival": node[f"t{tap}"],
                "mux": node["mux_out"] - node[f"t{tap}"],
                "stages": [later - earlier for earlier, later in zip(line, line[1:])],
                "output": node["pad"] - node["fine_out"],
                "total": node["pad"],
            })
    return blocks


def output_sense(stage, edge):
    """The edge at a fine stage's output, for an edge of the pin."""
    if stage % 2 == 0:
        return edge
    return "fall" if edge == "rise" else "rise"


def mean_of(values, what):
    if not values:
        raise MeasureError(f"no settled period gives {what}")
    return float(np.mean(values))


def fit(blocks):
    """Model parameters from the block delays of the pin-mode run.

    The coarse step of tap k is the arrival at tap k less that at tap k - 1,
    and its boundary offset the mux's delay from tap k less that from tap 0,
    each read with that tap selected. Fast stage delays are read at fine
    code 0, and the latency is the one that fits every settled period best.

    A slow stage's edge is slower, which costs the fast stages after it a few
    picoseconds more, most of it in the next stage and some in the two after
    that, through the coupling between neighbouring stage nodes. So a slow
    delay is taken as the stage's own delay, less what its slow input cost
    it, plus what it costs the rest of the line. The sum over the slow stages
    then gives every fine code. That cost is read from stage 4 on (fine code
    4) for the inner stages, by the sense of the first fast stage's output
    edge, and from stage 7 on (fine code 7) for the last.
    """
    params = {}
    fast, slow, last = {}, {}, {}
    cost = {"rise": [], "fall": []}
    for edge in EDGES:
        mine = [block for block in blocks if block["edge"] == edge]
        by_tap = {}
        for block in mine:
            by_tap.setdefault(block["tap"], []).append(block)
        if sorted(by_tap) != list(range(8)):
            raise MeasureError(f"taps {sorted(by_tap)} measured, all eight needed")
        arrival = [np.mean([b["arrival"] for b in by_tap[tap]]) for tap in range(8)]
        mux = [np.mean([b["mux"] for b in by_tap[tap]]) for tap in range(8)]
        for tap in range(1, 8):
            params[f"coarse_{edge}_ps_{tap}"] = arrival[tap] - arrival[tap - 1]
            params[f"boundary_{edge}_ps_{tap}"] = mux[tap] - mux[0]

        settled = [block for block in mine if block["settled"]]
        fast[edge] = [mean_of([b["stages"][stage] for b in settled if b["fine"] == 0],
                              f"fast stage {stage}") for stage in range(8)]
        slow[edge] = [mean_of([b["stages"][stage] for b in settled if b["fine"] > stage],
                              f"slow stage {stage}") for stage in range(7)]
        output = mean_of([b["output"] for b in settled if b["fine"] == 0], "the output")
        for block in settled:
            stage = block["fine"]
            if 1 <= stage <= 6:
                cost[output_sense(stage, edge)].append(
                    sum(block["stages"][stage:]) - sum(fast[edge][stage:])
                    + block["output"] - output)
        last[edge] = mean_of([b["stages"][7] + b["output"] for b in settled if b["fine"] == 7],
                             "the last stage after a slow one") - fast[edge][7] - output

    for edge in EDGES:
        def cost_before(stage):
            if stage == 0:
                return 0.0
            if stage == 7:
                return last[edge]
            return mean_of(cost[output_sense(stage, edge)],
                           f"the cost of a slow stage before stage {stage}")

        for stage in range(7):
            params[f"fast_{edge}_ps_{stage}"] = fast[edge][stage]
            params[f"slow_{edge}_ps_{stage}"] = (slow[edge][stage] + cost_before(stage + 1)
                                                 - cost_before(stage))

        # the latency that fits every settled period best
        params[f"latency_{edge}_ps"] = 0.0
        params[f"latency_{edge}_ps"] = mean_of(
            [block["total"] - predict(params, block["code"], edge)
             for block in blocks if block["edge"] == edge and block["settled"]], "the latency")
    return {name: float(value) for name, value in params.items()}


def predict(params, code, edge):
    """Delay of a code in ps, by the model's own equation."""
    tap, fine = code >> 3, code & 7
    delay = params[f"latency_{edge}_ps"]
    delay += sum(params[f"coarse_{edge}_ps_{index}"] for index in range(1, tap + 1))
    if tap:
        delay += params[f"boundary_{edge}_ps_{tap}"]
    delay += sum(params[f"slow_{edge}_ps_{stage}"] - params[f"fast_{edge}_ps_{stage}"]
                 for stage in range(fine))
    return delay


def fit_residual(params, blocks):
    """Largest gap in ps between the model and the measured periods it was fitted to."""
    return max(abs(predict(params, block["code"], block["edge"]) - block["total"])
               for block in blocks if block["settled"])


def ring_figures(waves, vdd):
    """P0, P7 and the ring start, in ns, from the ring run."""
    time, enable = waves["ring_en"]
    _, fine = waves["c0"]
    _, ring = waves["ring_clk"]
    level = vdd / 2
    on = crossings(time, enable, level, 1)
    switch = crossings(time, fine, level, 1)
    if len(on) != 1 or len(switch) != 1 or switch[0] < on[0]:
        raise MeasureError("ring_en must rise once, and the fine code step to 7 after it")
    events = np.sort(np.concatenate([crossings(time, ring, level, 1),
                                     crossings(time, ring, level, -1)]))
    events = events[events > on[0]]
    if not len(events):
        raise MeasureError("the ring clock never moved")
    periods = []
    for start, stop, skip in ((on[0], switch[0], RING_SKIP[0]),
                              (switch[0], time[-1], RING_SKIP[1])):
        rising = crossings(time, ring, level, 1)
        rising = rising[(rising > start) & (rising < stop)][skip:]
        if len(rising) < RING_COUNT + 1:
            raise MeasureError(f"{len(rising)} ring edges between {start:.3e} and {stop:.3e} s, "
                               f"{RING_COUNT + 1} needed")
        rising = rising[:RING_COUNT + 1]
        periods.append((rising[-1] - rising[0]) / RING_COUNT * 1e9)
    return {"ring_p0_ns": periods[0], "ring_p7_ns": periods[1],
            "ring_start_ns": (events[0] - on[0]) * 1e9}


# the model

def write_parameters(path, params):
    with open(path, "w") as out:
        for name in sorted(params):
            out.write(f"{name} {params[name]:.6f}\n")


def run_model(folder, params_path):
    """Delays of every code and edge through the SystemVerilog model, in ps."""
    binary = Path(folder) / "anchron_model_codes.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(MODEL_CODES)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+anchron_params={params_path}"],
                         capture_output=True, text=True)
    (Path(folder) / "anchron_model_codes.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise MeasureError(f"vvp: {(run.stdout + run.stderr).strip()[-300:]}")
    return edge_delays(fig.read_figures(run.stdout), range(64))


def edge_delays(figures, codes):
    """{(code, edge): delay in ps} from rise_<code>_ps and fall_<code>_ps figures."""
    delays = {}
    for code in codes:
        for edge in EDGES:
            name = f"{edge}_{code}_ps"
            value = figures.get(name)
            if value is None or not np.isfinite(value) or value <= 0:
                raise MeasureError(f"no delay {name}")
            delays[(code, edge)] = value
    return delays


def mean_delays(delays):
    """Mean of both edges of every code."""
    codes = sorted({code for code, _ in delays})
    for code in codes:
        for edge in EDGES:
            if (code, edge) not in delays:
                raise MeasureError(f"code {code} has no {edge} delay")
    return {code: (delays[(code, "rise")] + delays[(code, "fall")]) / 2 for code in codes}


def largest_inl(delays):
    """Largest |INL| over 64 codes, in the corner's LSB.

    D is the mean of both edges. The INL is taken against the straight line
    through codes 0 and 63, and the LSB is the mean fine step (D(7) - D(0)) / 7.
    """
    mean = mean_delays(delays)
    if sorted(mean) != list(range(64)):
        raise MeasureError("the INL needs all 64 codes")
    lsb = fig.fine_step(mean)
    if lsb <= 0:
        raise MeasureError(f"the fine step {lsb} ps is not positive")
    slope = (mean[63] - mean[0]) / 63
    return max(abs(mean[code] - mean[0] - slope * code) for code in range(64)) / lsb


def model_error(model, transistors):
    """Largest |model - transistors| over every code and edge, in LSB of the transistors' mean step.

    Each edge is compared on its own, by absolute delay. The LSB is the mean
    step of the 64 transistor codes, (D(63) - D(0)) / 63 with D the mean of
    both edges. Returns (error in LSB, worst code, worst edge, LSB in ps).
    """
    if set(model) != set(transistors):
        raise MeasureError("the model and the transistors cover other codes")
    mean = mean_delays(transistors)
    lsb = (mean[max(mean)] - mean[min(mean)]) / (max(mean) - min(mean))
    if lsb <= 0:
        raise MeasureError(f"the mean step {lsb} ps is not positive")
    worst = max(transistors, key=lambda key: abs(model[key] - transistors[key]))
    return abs(model[worst] - transistors[worst]) / lsb, worst[0], worst[1], lsb


# block runs

def child_cpu_s():
    """User and system seconds of every child process that has ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_decks(folder, decks, processes):
    """Run the decks with at most processes ngspice runs at once; returns the CPU seconds."""
    pending = list(decks)
    running = []
    failed = []
    before = child_cpu_s()
    while pending or running:
        while pending and len(running) < processes:
            name, text = pending.pop(0)
            deck = Path(folder) / f"{name}.sp"
            deck.write_text(text)
            log = open(Path(folder) / f"{name}.log", "w")
            running.append((name, log, subprocess.Popen(
                ["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                stderr=subprocess.STDOUT)))
        name, log, process = running.pop(0)
        if process.wait() != 0:
            failed.append(name)
        log.close()
    after = child_cpu_s()
    if failed:
        raise MeasureError(f"ngspice failed in {', '.join(failed)}")
    return after - before


def log_figures(folder, name):
    return fig.read_figures((Path(folder) / f"{name}.log").read_text(errors="replace"))


def fit_corner(folder, header, netlist):
    """Block runs at the corner of the header, then the fit.

    Returns (params, report), the report holding the fit residual and the CPU
    time of the runs. The ring's windows are sized from the pin-mode run, so
    the two runs follow each other.
    """
    folder = Path(folder)
    cpu = run_decks(folder, [("model_taps", tap_deck(header, netlist))], 1)
    figures = log_figures(folder, "model_taps")
    vdd, vddio = figures.get("vdd_v"), figures.get("vddio_v")
    if not vdd or not vddio:
        raise MeasureError("the pin-mode run printed no supplies")
    waves = read_wrdata(folder / "taps.txt", TAP_NODES)
    delays = period_delays(waves, vdd, vddio, len(SCHEDULE) + 1)
    blocks = block_delays(delays, SCHEDULE)
    params = fit(blocks)

    # Ring periods are estimated as twice the path from the pin to the line's end at
    # code 63, and at code 56 with the fine steps taken off.
    last = [delays[(len(SCHEDULE), edge)]["fine_out"] for edge in EDGES]
    if SCHEDULE[-1] != 63:
        raise MeasureError("the last measured period must be at code 63")
    fine_range = np.mean([predict(params, 7, edge) - predict(params, 0, edge) for edge in EDGES])
    estimate_7 = 2e-3 * np.mean(last)
    estimate_0 = estimate_7 - 2e-3 * fine_range
    cpu += run_decks(folder, [("model_ring", ring_deck(header, netlist, estimate_0, estimate_7))], 1)
    ring_vdd = log_figures(folder, "model_ring").get("vdd_v")
    params.update(ring_figures(read_wrdata(folder / "ring.txt", ("ring_en", "c0", "ring_clk")),
                               ring_vdd or vdd))
    return params, {"fit_residual_ps": fit_residual(params, blocks), "cpu_s": cpu}


def main():
    inputs = corner_inputs()
    if inputs is None:
        print("anchron.model: SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 2
    header, netlist, folder = inputs
    try:
        netlist = fingers.nominal_netlist(header, netlist, folder)
        params, report = fit_corner(folder, header, netlist)
        write_parameters(folder / "anchron_params.txt", params)
        delays = run_model(folder, folder / "anchron_params.txt")
        inl = largest_inl(delays)
    except MeasureError as error:
        print(f"anchron.model: {error}", file=sys.stderr)
        return 1

    mean = mean_delays(delays)
    with open(folder / "model_delays.csv", "w") as table:
        table.write("code,rise_ps,fall_ps\n")
        for code in range(64):
            table.write(f"{code},{delays[(code, 'rise')]:.3f},{delays[(code, 'fall')]:.3f}\n")
    print(f"inl_lsb = {inl:.6g}")
    print(f"fine_step_ps = {fig.fine_step(mean):.6g}")
    print(f"lsb_ps = {(mean[63] - mean[0]) / 63:.6g}")
    print(f"latency_ps = {mean[0]:.6g}")
    print(f"coarse_step_ps = {(mean[56] - mean[0]) / 7:.6g}")
    offsets = [(params[f"boundary_rise_ps_{tap}"] + params[f"boundary_fall_ps_{tap}"]) / 2
               for tap in range(1, 8)]
    print(f"boundary_offset_ps = {max(offsets, key=abs):.6g}")
    print(f"p0_ns = {params['ring_p0_ns']:.6g}")
    print(f"p7_ns = {params['ring_p7_ns']:.6g}")
    print(f"ring_start_ns = {params['ring_start_ns']:.6g}")
    print(f"fit_residual_ps = {report['fit_residual_ps']:.6g}")
    print(f"cpu_s = {report['cpu_s']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
