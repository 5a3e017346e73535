"""Data-dependent delay and code-change settling at the pad, from pin and pad records."""

import numpy as np

from anchron.waves import MeasureError, crossings

# PRBS7, x^7 + x^6 + 1, from the all-ones seed
SEED = 0x7F
LENGTH = 127
# The last 16 bits of the period run ahead of it, so that every measured edge has the
# pattern's own history. The longest run is seven bits.
WARMUP_BITS = 16


def prbs7(seed=SEED):
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must not be zero")
    bits = []
    for _ in range(LENGTH):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pattern_bits():
    """The bits the bench drives after its square periods: a warm-up of its last bits, then one period."""
    bits = prbs7()
    return bits[-WARMUP_BITS:] + bits


def source_lines():
    """The pattern part of the bench's PWL, one input edge a line.

    Bit k starts at pstart + k*bit. The square periods ahead of the pattern end low.
    """
    lines = []
    level = 0
    for index, bit in enumerate(pattern_bits()):
        if bit != level:
            old, new = ("0", "{vdd}") if bit else ("{vdd}", "0")
            lines.append(f"+ {{pstart+{index}*bit}} {old} {{pstart+{index}*bit+edge}} {new}")
            level = bit
    return lines


def expected_edges(pstart, bit):
    """(time of the ramp's start, sense) of every input edge of the pattern."""
    edges, level = [], 0
    for index, value in enumerate(pattern_bits()):
        if value != level:
            edges.append((pstart + index * bit, 1 if value else -1))
            level = value
    return edges


def check_pin(events, pstart, bit):
    """Hold the pin edges of a record against the pattern.

    events are (pin time, sense, ...) tuples in time order from the record's
    start. Every pattern edge must be on record within a quarter bit of its
    ramp's start, with its sense, and no other edge. Returns the events of the
    measured period (after the warm-up), each with the width in bits of the
    pulse before it appended.
    """
    expected = expected_edges(pstart, bit)
    inside = [event for event in events if event[0] > pstart - bit / 2]
    if len(inside) != len(expected):
        raise MeasureError(f"{len(inside)} pin edges after the square periods, "
                           f"the pattern has {len(expected)}")
    measured, previous = [], None
    for event, (start, want) in zip(inside, expected):
        moment, sense = event[0], event[1]
        if sense != want or not 0 <= moment - start <= bit / 4:
            raise MeasureError(f"a pin edge of sense {sense} at {moment:.4e} s, "
                               f"the pattern has sense {want} at {start:.4e} s")
        if start >= pstart + (WARMUP_BITS - 0.5) * bit:
            width = (moment - previous) / bit
            bits = round(width)
            if abs(width - bits) > 0.1:
                raise MeasureError(f"a pulse of {width:.3f} bits before {moment:.4e} s")
            measured.append(tuple(event) + (bits,))
        previous = moment
    return measured


def measured_count():
    """Edges of one pattern period, every one measured."""
    bits = prbs7()
    return sum(1 for index in range(LENGTH) if bits[index] != bits[index - 1])


def wrong_matches(measured, bit):
    """Edges whose delay lies over half a bit from the median of their sense.

    A pad pulse lost inside the pattern lets the next pad edge of the same sense
    serve a pin edge two bits early, which the delay shows.
    """
    wrong = 0
    for sense in (1, -1):
        delays = np.array([delay for _, edge, delay, _ in measured if edge == sense])
        if len(delays):
            wrong += int(np.count_nonzero(np.abs(delays - np.median(delays)) > bit / 2))
    return wrong


def spreads(measured):
    """Delay spread of each sense and of each pulse-width group.

    Returns {sense: {"spread": s, "reference": delay after the longest pulse,
    "groups": {bits: {"edges": n, "offset": mean - reference, "spread": s}}}}.
    """
    result = {}
    for sense in (1, -1):
        edges = [(bits, delay) for _, edge, delay, bits in measured if edge == sense]
        if len(edges) < 2:
            raise MeasureError(f"{len(edges)} measured edges of sense {sense}")
        longest = max(bits for bits, _ in edges)
        reference = float(np.mean([delay for bits, delay in edges if bits == longest]))
        delays = [delay for _, delay in edges]
        groups = {}
        for width in sorted({bits for bits, _ in edges}):
            inside = [delay for bits, delay in edges if bits == width]
            groups[width] = {"edges": len(inside),
                             "offset": float(np.mean(inside)) - reference,
                             "spread": max(inside) - min(inside)}
        result[sense] = {"spread": max(delays) - min(delays), "reference": reference,
                         "groups": groups}
    return result


def code_steps(time, bits, vdd):
    """Every change of a code driven on six pins, as (time, old code, new code).

    bits are the six pin waveforms, c0 first. A change is dated by the first
    pin to cross vdd/2 and read 0.5 ns after it, so that every pin has moved.
    """
    def code_at(moment):
        return sum(int(np.interp(moment, time, wave) > vdd / 2) << index
                   for index, wave in enumerate(bits))

    moments = []
    for wave in bits:
        for sense in (1, -1):
            moments += list(crossings(time, wave, vdd / 2, sense))
    steps = []
    for moment in sorted(moments):
        if steps and moment - steps[-1][0] < 0.5e-9:
            continue
        old, new = code_at(moment - 0.5e-9), code_at(moment + 0.5e-9)
        if old == new:
            raise MeasureError(f"the code pins moved at {moment:.4e} s and came back")
        steps.append((moment, old, new))
    return steps


def bursts(served, gap):
    """served split into bursts at every pause of the pin longer than gap."""
    groups = [[served[0]]]
    for entry in served[1:]:
        if entry[0] - groups[-1][-1][0] > gap:
            groups.append([])
        groups[-1].append(entry)
    return groups


def settling(changed, settled, change, tolerance):
    """Time from a code change to the edge of each sense from which on every edge is settled.

    changed and settled are the bursts after the change and after a pause of the
    same length at the new code, as (pin time, sense, delay) lists. An edge is
    settled when its delay lies within tolerance of the same edge of the settled
    burst. Returns {sense: seconds from the change to that pin edge}.
    """
    if len(changed) != len(settled):
        raise MeasureError(f"the burst after the change has {len(changed)} edges, "
                           f"the settled one {len(settled)}")
    result = {}
    for sense in (1, -1):
        pairs = [(moment, delay - other)
                 for (moment, edge, delay), (_, other_edge, other) in zip(changed, settled)
                 if edge == sense]
        if any(edge != other for (_, edge, _), (_, other, _) in zip(changed, settled)):
            raise MeasureError("the bursts after the change and settled differ in sense")
        if not pairs:
            raise MeasureError(f"no edge of sense {sense} after the change at {change:.4e} s")
        late = [index for index, (_, error) in enumerate(pairs) if abs(error) > tolerance]
        if late and late[-1] == len(pairs) - 1:
            raise MeasureError(f"the change at {change:.4e} s is not settled within "
                               f"{tolerance * 1e12:.3g} ps by the burst's last edge")
        first = late[-1] + 1 if late else 0
        result[sense] = pairs[first][0] - change
    return result


def settling_bounds(samples, tolerance):
    """Bounds on the settling time from edges of several runs.

    samples are (time after the change, error) of one change and sense. Returns
    (latest time out of tolerance or None, earliest time after it that is on
    record), so that the change settles between the two.
    """
    if not samples:
        raise MeasureError("no edges after the change")
    late = [moment for moment, error in samples if abs(error) > tolerance]
    last = max(late) if late else None
    after = [moment for moment, _ in samples if last is None or moment > last]
    if not after:
        raise MeasureError("not settled by the last edge on record")
    return last, min(after)
