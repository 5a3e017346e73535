"""Tests of the co-simulation bench's reading and judging (anchron.cosim).

The scenario below is a made-up record on an 80 MHz reference: a reset inside
the first self-test's count, a second self-test to its exit, ring periods of
4.0 ns at fine code 0 and 4.1 ns at fine code 7.
"""

import numpy as np
import pytest

from anchron import cosim
from anchron.waves import MeasureError

VDD, VDDIO = 1.2, 3.3
NS = 1e-9
STEP = 10e-12
STOP = 1275 * NS
EDGE = 50e-12
REF = 12.5 * NS

STATES = [
    ("S_ABORT", 6.265), ("S_IDLE", 31.265), ("S_ABORT", 43.765), ("S_IDLE", 93.765),
    ("S_PARK", 156.25), ("S_CODE", 181.25), ("S_DISCARD_P0", 206.25), ("S_COUNT_P0", 256.25),
    ("S_ABORT", 343.75), ("S_IDLE", 418.75),
    ("S_PARK", 493.75), ("S_CODE", 518.75), ("S_DISCARD_P0", 543.75), ("S_COUNT_P0", 593.75),
    ("S_CHECK_P0", 793.75), ("S_DISCARD_P7", 806.25), ("S_COUNT_P7", 831.25),
    ("S_CHECK_P7", 1031.25), ("S_STOP", 1043.75), ("S_RESTORE", 1068.75),
    ("S_UNPARK", 1081.25), ("S_DIVIDE_P0", 1106.25),
]


def log_text(count_p0=12, count_p7=12, reset_state="S_COUNT_P0", flags="0 0 0 0 0",
             states=STATES):
    restarted, zero, overflow, implausible, error = flags.split()
    lines = ["Circuit: anchron co-simulation",
             "cosim: setup window=16 discard=2 ref_period_ps=12500 code_normal=21"]
    p0 = p7 = 0
    for name, at in states:
        if name == "S_PARK":
            p0 = p7 = 0
        if name in ("S_DISCARD_P7", "S_RESTART") and at > 700:
            p0 = count_p0
        if name == "S_STOP":
            p7 = count_p7
        late = at > 1040
        lines.append(
            f"cosim: state {name} at_ps={round(at * 1000)} count_p0={p0} count_p7={p7} "
            f"restarted={restarted if late else 0} zero={zero if late else 0} "
            f"overflow={overflow if late else 0} implausible={implausible if late else 0} "
            f"error={error if late else 0}")
        if name == "S_COUNT_P0" and at < 300:
            lines.append(f"cosim: reset state {reset_state} at_ps=325000")
    lines.append("vdd_v = 1.2")
    return "\n".join(lines) + "\n"


def ramp(time, events, start_level):
    """A logic wave from (time in ns, level 0/1) events with 50 ps edges."""
    value = np.full_like(time, float(start_level))
    level = start_level
    for at, new in events:
        at = at * NS
        if new == level:
            continue
        share = np.clip((time - at) / EDGE, 0.0, 1.0)
        value = np.where(time >= at, level + (new - level) * share, value)
        level = new
    return value * VDD


def code_events(changes):
    """Per-bit events from (time in ns, code) changes, the code starting at 0."""
    bits = {bit: [] for bit in range(6)}
    for at, code in changes:
        for bit in range(6):
            bits[bit].append((at, (code >> bit) & 1))
    return bits


def ring_events(windows):
    """Ring clock events: rests high, runs at the given periods in windows (ns)."""
    events = []
    for begin, end, period in windows:
        moment = begin
        while moment + period <= end:
            events += [(moment, 0), (moment + period / 2, 1)]
            moment += period
    return events


def scenario(p0=4.0, p7=4.1, pad_dip=None, ring_late=None, park_with_pin=False,
             ring_off=325.05):
    time = np.arange(0, STOP + STEP / 2, STEP)
    ref = []
    k = 0
    while 6.25 + 12.5 * k < STOP / NS:
        ref += [(6.25 + 12.5 * k, 1), (12.5 + 12.5 * k, 0)]
        k += 1
    pin = [(125, 1), (130, 0), (135, 1), (140, 0), (145, 1),
           (460, 0), (465, 1), (470, 0), (475, 1),
           (1250, 0), (1255, 1), (1260, 0), (1265, 1)]
    ring = ring_events([(209.3, 325.0, p0), (546.8, 806.25, p0), (806.3, 1031.3, p7)])
    if ring_late:
        ring += [(ring_late, 0), (ring_late + 1, 1)]
        ring.sort()
    release = 1081.3 if park_with_pin else 1106.3
    waves = {
        "ref": ramp(time, ref, 0),
        "rst": ramp(time, [(40, 1), (325, 0), (362.5, 1)], 0),
        "in": ramp(time, pin, 0),
        "ring_clk": ramp(time, ring, 1),
        "ring_en": ramp(time, [(206.3, 1), (ring_off, 0), (543.8, 1), (1031.35, 0)], 0),
        "pin_en": ramp(time, [(44.8, 1), (156.3, 0), (343.8, 1), (493.8, 0), (1081.3, 1)], 0),
        "park_b": ramp(time, [(69.8, 1), (156.3, 0), (368.8, 1), (493.8, 0), (release, 1)], 0),
    }
    bits = code_events([(118.8, 21), (181.3, 56), (343.8, 0), (456.3, 21), (518.8, 56),
                        (806.3, 63), (1068.8, 21)])
    for bit in range(6):
        waves[f"c{bit}"] = ramp(time, bits[bit], 0)
    # the pad follows the pin 3 ns later, scaled to vddio
    pad = np.interp(time - 3 * NS, time, waves["in"]) / VDD * VDDIO
    if pad_dip:
        begin, end = pad_dip[0] * NS, pad_dip[1] * NS
        pad = np.where((time > begin) & (time < end), 0.5 * VDDIO, pad)
    waves["pad"] = pad
    return {name: (time, value) for name, value in waves.items()}


def test_read_log_known_answer():
    record = cosim.read_log(log_text(count_p0=12, count_p7=11))
    assert record.window == 16 and record.discard == 2
    assert record.ref_period == pytest.approx(12.5e-9)
    assert record.code_normal == 21
    assert record.resets == [("S_COUNT_P0", pytest.approx(325e-9))]
    stop = [state for state in record.states if state.name == "S_STOP"][0]
    assert (stop.count_p0, stop.count_p7) == (12, 11)


@pytest.mark.parametrize("text, message", [
    ("cosim: state S_IDLE at_ps=10\n", "cannot be parsed"),
    ("cosim: state S_IDLE at_ps=1x0 count_p0=0 count_p7=0 restarted=0 zero=0 overflow=0 "
     "implausible=0 error=0\n", "cannot be parsed"),
    ("vdd_v = 1.2\n", "no setup line"),
    ("cosim: setup window=16 discard=2 ref_period_ps=12500 code_normal=21\n", "no state"),
])
def test_read_log_rejects_garbled_or_missing(text, message):
    with pytest.raises(MeasureError, match=message):
        cosim.read_log(text)


def test_read_log_rejects_states_out_of_order():
    text = log_text(states=[("S_IDLE", 100.0), ("S_PARK", 50.0)])
    with pytest.raises(MeasureError, match="backwards"):
        cosim.read_log(text)


def test_expected_count_known_answer():
    # 16 cycles of 12.5 ns over four periods of 4 ns
    assert cosim.expected_count(16, 12.5e-9, 4e-9) == pytest.approx(12.5)
    with pytest.raises(MeasureError):
        cosim.expected_count(16, 12.5e-9, 0.0)


def test_count_error_picks_the_worst_in_both_orders():
    assert cosim.count_error({0: 12, 7: 12}, {0: 12.5, 7: 12.2}) == (pytest.approx(0.5), 0)
    assert cosim.count_error({0: 12, 7: 12}, {0: 12.2, 7: 12.5}) == (pytest.approx(0.5), 7)
    with pytest.raises(MeasureError):
        cosim.count_error({0: 12}, {0: 12.5, 7: 12.2})


def test_code_at_known_answer_and_mid_level():
    waves = scenario()
    assert cosim.code_at(waves, 150e-9, VDD) == 21
    assert cosim.code_at(waves, 700e-9, VDD) == 56
    assert cosim.code_at(waves, 900e-9, VDD) == 63
    with pytest.raises(MeasureError, match="code bit"):
        cosim.code_at(waves, 118.825e-9, VDD)


def test_judge_known_answer():
    record = cosim.read_log(log_text(count_p0=12, count_p7=12))
    figures, failed = cosim.judge(record, scenario(), VDD, VDDIO)
    assert failed == []
    assert figures["p0_ns"] == pytest.approx(4.0, abs=1e-3)
    assert figures["p7_ns"] == pytest.approx(4.1, abs=1e-3)
    # 200 ns / 16 ns = 12.5 at code 0, 200 ns / 16.4 ns = 12.195 at code 7
    assert figures["count_error"] == pytest.approx(0.5, abs=1e-3)
    assert figures["count_error_code"] == 0
    assert figures["pad_low_ns"] == 0
    assert figures["failures"] == 0


def test_judge_count_error_at_code_seven():
    record = cosim.read_log(log_text(count_p0=13, count_p7=10))
    figures, _ = cosim.judge(record, scenario(), VDD, VDDIO)
    assert figures["count_error"] == pytest.approx(12.195 - 10, abs=1e-2)
    assert figures["count_error_code"] == 7


def test_judge_counts_pad_dip_while_parked():
    record = cosim.read_log(log_text())
    figures, failed = cosim.judge(record, scenario(pad_dip=(600, 602)), VDD, VDDIO)
    assert figures["pad_low_ns"] == pytest.approx(2.0, abs=0.05)
    assert failed == []


def test_judge_fails_flags_reset_outside_count_and_order():
    record = cosim.read_log(log_text(reset_state="S_CODE", flags="1 0 0 1 0"))
    figures, failed = cosim.judge(record, scenario(), VDD, VDDIO)
    assert set(failed) == {"reset_in_count", "complete_no_flag"}
    assert figures["failures"] == 2

    record = cosim.read_log(log_text())
    _, failed = cosim.judge(record, scenario(ring_late=350.0), VDD, VDDIO)
    assert failed == ["reset_ring_quiet"]

    _, failed = cosim.judge(record, scenario(park_with_pin=True), VDD, VDDIO)
    assert failed == ["exit_park_after_pin"]

    _, failed = cosim.judge(record, scenario(ring_off=340.0), VDD, VDDIO)
    assert failed == ["reset_ring_at_once"]


def test_judge_rejects_a_record_without_the_second_self_test():
    record = cosim.read_log(log_text(states=STATES[:10]))
    with pytest.raises(MeasureError, match="self-tests"):
        cosim.judge(record, scenario(), VDD, VDDIO)
