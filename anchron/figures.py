"""Row figures from the raw delays and waveforms that the benches write.

Delays are in ps. D(code) is the mean of the rising and falling delays of a
code, and a corner's LSB is its mean fine step (D(7) - D(0)) / 7.
"""

import re

import numpy as np

from anchron.waves import MeasureError, crossings, full_edges

FIGURE_LINE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Every 'name = number' line of an ngspice log, as {name: float}.

    A name printed with a value that is no number (a failed measure prints
    an empty or odd value) is kept as NaN, so that a later use fails.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            figures[name] = float(word)
        except ValueError:
            figures[name] = float("nan")
    return figures


def code_delays(figures, codes):
    """Mean delay of each code from its rise_<code>_ps and fall_<code>_ps."""
    delays = {}
    for code in codes:
        pair = []
        for edge in ("rise", "fall"):
            name = f"{edge}_{code}_ps"
            if name not in figures:
                raise MeasureError(f"no figure {name}")
            value = figures[name]
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"{name} = {value} is no delay")
            pair.append(value)
        delays[code] = sum(pair) / 2
    return delays


def fine_step(delays):
    """The mean fine step, (D(7) - D(0)) / 7, in ps."""
    return (delays[7] - delays[0]) / 7


def fine_dnl(delays):
    """DNL of the seven fine steps, in LSB."""
    lsb = fine_step(delays)
    if lsb == 0:
        raise MeasureError("the fine step is zero, so there is no LSB")
    return [(delays[code + 1] - delays[code]) / lsb - 1 for code in range(7)]


def edge_dnl(figures, edge, lsb):
    """DNL of the seven fine steps of one edge alone, against the mean LSB, in LSB."""
    if lsb == 0:
        raise MeasureError("the fine step is zero, so there is no LSB")
    delays = edge_delays(figures, edge, range(8))
    return [(delays[code + 1] - delays[code]) / lsb - 1 for code in range(7)]


def edge_delays(figures, edge, codes):
    """Delays of one edge ("rise" or "fall") of each code, in ps."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"no edge {edge!r}")
    code_delays(figures, codes)
    return {code: figures[f"{edge}_{code}_ps"] for code in codes}


def boundary_codes(figures):
    """Coarse boundaries (8k) whose codes 8k - 1 and 8k both have delays."""
    codes = {int(match.group(1)) for name in figures
             for match in [re.fullmatch(r"(?:rise|fall)_(\d+)_ps", name)] if match}
    return [code for code in range(8, 64, 8) if {code - 1, code} <= codes]


def boundary_edge_steps(figures, lsb, tops):
    """Steps across the boundaries in tops, each as {"mean", "rise", "fall"}, in LSB.

    Every edge is judged against the mean LSB, so a single-edge step of 1
    means one mean fine step.
    """
    if lsb == 0:
        raise MeasureError("the fine step is zero, so there is no LSB")
    if not tops:
        raise MeasureError("no coarse boundary to judge")
    codes = sorted({code for top in tops for code in (top - 1, top)})
    means = code_delays(figures, codes)
    steps = {}
    for top in tops:
        step = {"mean": (means[top] - means[top - 1]) / lsb}
        for edge in ("rise", "fall"):
            delays = edge_delays(figures, edge, (top - 1, top))
            step[edge] = (delays[top] - delays[top - 1]) / lsb
        steps[top] = step
    return steps


def boundary_steps(delays):
    """Steps across the seven coarse boundaries (8k - 1 to 8k), in LSB."""
    lsb = fine_step(delays)
    if lsb == 0:
        raise MeasureError("the fine step is zero, so there is no LSB")
    return [(delays[8 * tap] - delays[8 * tap - 1]) / lsb
            for tap in range(1, 8)]


def smallest_step(delays):
    """Smallest step between neighbouring codes of a sweep, in ps."""
    codes = sorted(delays)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"the sweep's codes are not consecutive: {codes}")
    return min(delays[b] - delays[a] for a, b in zip(codes, codes[1:]))


def matched_edges(time, pin, pad, vdd, vddio, window):
    """Match every pin edge with the pad edge it must cause.

    An edge of the pin (at vdd/2) is served when the next pad edge not yet
    used has the same sense, swings fully (10 % to 90 % of vddio) and gets
    there within window seconds. Pin edges whose window runs past the record
    are not judged. A pad edge that no pin edge claims counts as an error
    too. Returns (errors, served), served being a list of (pin time, sense,
    delay) in time order, the delay in seconds from the pin at vdd/2 to the
    pad at vddio/2.
    """
    pin_events = sorted(
        [(t, 1) for t in crossings(time, pin, vdd / 2, 1)]
        + [(t, -1) for t in crossings(time, pin, vdd / 2, -1)])
    pin_events = [event for event in pin_events
                  if event[0] + window <= time[-1]]
    if not pin_events:
        raise MeasureError("the pin has no edge to judge")
    pad_events = full_edges(time, pad, 0.1 * vddio, 0.9 * vddio)
    half = {sense: crossings(time, pad, vddio / 2, sense) for sense in (1, -1)}

    errors = 0
    served = []
    cursor = 0
    first = pin_events[0][0]
    for moment, sense in pin_events:
        while cursor < len(pad_events) and pad_events[cursor][0] <= moment:
            if pad_events[cursor][0] > first:
                errors += 1
            cursor += 1
        if (cursor < len(pad_events) and pad_events[cursor][1] == sense
                and pad_events[cursor][0] <= moment + window):
            done = pad_events[cursor][0]
            middle = half[sense][(half[sense] > moment) & (half[sense] <= done)]
            served.append((moment, sense, middle[-1] - moment))
            cursor += 1
        else:
            errors += 1
    return errors, served


def pin_edges(time, pin, pad, vdd, vddio, window):
    """Pin edges matched with pad edges as in matched_edges.

    Returns (errors, rising delays, falling delays) in seconds.
    """
    errors, served = matched_edges(time, pin, pad, vdd, vddio, window)
    rising = [delay for _, sense, delay in served if sense > 0]
    falling = [delay for _, sense, delay in served if sense < 0]
    return errors, rising, falling


def edges_of_sense(served, count):
    """Delays of each sense, as {sense: [delays]}, at least count of each."""
    found = {}
    for sense in (1, -1):
        found[sense] = [delay for _, edge, delay in served if edge == sense]
        if len(found[sense]) < count:
            raise MeasureError(
                f"{len(found[sense])} edges of sense {sense}, {count} needed")
    return found


def first_edges(served, count):
    """Delays of the first count edges of each sense, as {sense: [delays]}."""
    return {sense: delays[:count]
            for sense, delays in edges_of_sense(served, count).items()}


def last_edges(served, count):
    """Delays of the last count edges of each sense, as {sense: [delays]}."""
    return {sense: delays[-count:]
            for sense, delays in edges_of_sense(served, count).items()}


def idle_edges(served, gap, settled=2):
    """Delays around every pause of the pin longer than gap seconds.

    served is matched_edges' list with every pin edge served. For each pause
    returns a dict with its start, length and level ("low" after a falling
    edge, "high" after a rising one), the delays of the last settled edges
    of each sense before it, and the first delay of each sense after it,
    before the next pause. The settled edges leave out the last one before
    the pause: where the latency exceeds half a period, every other edge
    still has its follower in flight, and that one has none.
    """
    moments = [moment for moment, _, _ in served]
    starts = [index for index in range(1, len(served))
              if moments[index] - moments[index - 1] > gap]
    bounds = [0] + starts + [len(served)]
    pauses = []
    for number, index in enumerate(starts):
        before = served[bounds[number]:index - 1]
        after = served[index:bounds[number + 2]]
        start = moments[index - 1]
        try:
            last = last_edges(before, settled)
            first = {sense: delays[0]
                     for sense, delays in first_edges(after, 1).items()}
        except MeasureError as error:
            raise MeasureError(f"pause at {start:.4e} s: {error}") from None
        pauses.append({"start": start, "length": moments[index] - start,
                       "level": "high" if served[index - 1][1] > 0 else "low",
                       "settled": last, "first": first})
    return pauses


def largest_step(time, moments, before, after):
    """Largest time step of a record within [t - before, t + after] of each moment."""
    steps = np.diff(time)
    largest = 0.0
    for moment in moments:
        inside = (time[1:] > moment - before) & (time[:-1] < moment + after)
        if np.any(inside):
            largest = max(largest, float(np.max(steps[inside])))
    return largest


def rise_fall(rising, falling):
    """|mean rising delay - mean falling delay|, in the delays' unit."""
    if not rising or not falling:
        raise MeasureError("no matched rising or falling edge to compare")
    return abs(float(np.mean(rising)) - float(np.mean(falling)))


def ring_period(time, node, level, start, stop, skip=2):
    """Mean period of the rising crossings of node between start and stop.

    The first skip periods after start are left out, so the ring has
    settled. At least three periods must remain.
    """
    rising = crossings(time, node, level, 1)
    rising = rising[(rising > start) & (rising < stop)][skip:]
    if len(rising) < 4:
        raise MeasureError(
            f"{len(rising)} ring edges between {start:.3e} and {stop:.3e} s")
    return (rising[-1] - rising[0]) / (len(rising) - 1)


def edge_ratio(time, fast, slow, level, start, stop):
    """Rising edges of fast over rising edges of slow between start and stop."""
    counts = []
    for node in (fast, slow):
        rising = crossings(time, node, level, 1)
        counts.append(np.count_nonzero((rising > start) & (rising < stop)))
    if counts[1] == 0:
        raise MeasureError("the divided clock has no edge")
    return counts[0] / counts[1]


def ring_start(time, node, level, enable):
    """Time from enable to the end of the first full period of node."""
    events = np.sort(np.concatenate(
        [crossings(time, node, level, 1), crossings(time, node, level, -1)]))
    events = events[events > enable]
    if len(events) < 3:
        raise MeasureError("the ring did not complete a full period")
    return events[2] - enable


def step_error_pct(period_0, period_7, direct_step):
    """How far (P7 - P0) / 14 lies from the direct step, in percent."""
    if direct_step <= 0:
        raise MeasureError(f"direct step {direct_step} is not positive")
    return 100 * abs((period_7 - period_0) / 14 - direct_step) / direct_step


def time_below(time, value, level, start, stop):
    """Seconds that value spends below level between start and stop."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if len(t) < 2:
        raise MeasureError("no samples in the window")
    low, high = np.minimum(v[:-1], v[1:]), np.maximum(v[:-1], v[1:])
    span = np.where(high > low, high - low, 1.0)
    share = np.clip((level - low) / span, 0.0, 1.0)
    share = np.where(high > low, share, (low < level).astype(float))
    return float(np.sum(np.diff(t) * share))


def longest_overlap(time, gate_p, gate_n, vddio, threshold=0.7):
    """Longest time both output devices conduct, judged at their gates.

    The pmos is on while its gate is more than threshold below vddio and the
    nmos while its gate is more than threshold above ground. Returns 0 when
    they never conduct together.
    """
    both = ((vddio - gate_p) > threshold) & (gate_n > threshold)
    longest, begin = 0.0, None
    for index, on in enumerate(both):
        if on and begin is None:
            begin = time[index]
        elif not on and begin is not None:
            longest = max(longest, time[index] - begin)
            begin = None
    if begin is not None:
        longest = max(longest, time[-1] - begin)
    return longest
