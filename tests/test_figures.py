import numpy as np
import pytest

from anchron import figures as fig
from anchron.waves import MeasureError


def delays_from_steps(steps, start=100.0):
    delays = {0: start}
    for code, step in enumerate(steps):
        delays[code + 1] = delays[code] + step
    return delays


def test_read_figures_takes_name_value_lines():
    text = "Circuit: x\nrise_0_ps = 101.5\n  fall_0_ps=99.5 \nvin#branch 1 2\ntpd = \n"
    figures = fig.read_figures(text)
    assert figures["rise_0_ps"] == 101.5
    assert figures["fall_0_ps"] == 99.5
    assert "vin#branch" not in figures


def test_failed_measure_is_no_delay():
    figures = fig.read_figures("rise_0_ps = \nfall_0_ps = 99\n")
    with pytest.raises(MeasureError):
        fig.code_delays(figures, [0])
    figures = fig.read_figures("rise_0_ps = abc\nfall_0_ps = 99\n")
    with pytest.raises(MeasureError):
        fig.code_delays(figures, [0])


def test_missing_code_fails():
    figures = {"rise_0_ps": 1.0, "fall_0_ps": 1.0, "rise_1_ps": 2.0}
    with pytest.raises(MeasureError):
        fig.code_delays(figures, [0, 1])


def test_code_delay_is_the_mean_of_both_edges():
    figures = {"rise_3_ps": 110.0, "fall_3_ps": 90.0}
    assert fig.code_delays(figures, [3]) == {3: 100.0}


def test_fine_step_and_dnl_known_answer():
    delays = delays_from_steps([6, 6, 9, 6, 6, 3, 6])
    assert fig.fine_step(delays) == pytest.approx(6.0)
    assert fig.fine_dnl(delays) == pytest.approx([0, 0, 0.5, 0, 0, -0.5, 0])


def test_fine_step_catches_a_reversed_line():
    delays = delays_from_steps([-6] * 7)
    assert fig.fine_step(delays) == pytest.approx(-6.0)


def test_boundary_steps_known_answer():
    delays = {}
    for tap in range(8):
        for fine in range(8):
            delays[8 * tap + fine] = 1000 + tap * 50.0 + fine * 6.0 + (3.0 if tap == 5 else 0)
    steps = fig.boundary_steps(delays)
    assert steps[0] == pytest.approx(8 / 6)
    assert steps[4] == pytest.approx(11 / 6)
    assert steps[5] == pytest.approx(5 / 6)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_step_in_both_orders(order):
    steps = [5.0, 7.0, -2.0, 4.0][::order]
    delays = delays_from_steps(steps)
    assert fig.smallest_step(delays) == pytest.approx(-2.0)


def test_smallest_step_needs_consecutive_codes():
    with pytest.raises(MeasureError):
        fig.smallest_step({0: 1.0, 2: 3.0})


def square(period, count, delay_rise, delay_fall, swing, slope, invert=False,
           drop=None, step=2e-12):
    """A pin square wave and the pad that it should give."""
    stop = period * count + 5e-9
    time = np.arange(0, stop, step)
    pin_t, pin_v, pad_t, pad_v = [0.0], [0.0], [0.0], [swing if invert else 0.0]
    for index in range(2 * count):
        moment = 1e-9 + index * period / 2
        rising = index % 2 == 0
        pin_t += [moment, moment + 50e-12]
        pin_v += [pin_v[-1], 1.2 if rising else 0.0]
        if drop is not None and index in drop:
            continue
        target = swing if rising != invert else 0.0
        start = moment + (delay_rise if rising else delay_fall) - slope / 2
        pad_t += [start, start + slope]
        pad_v += [pad_v[-1], target]
    pin_t.append(stop)
    pin_v.append(pin_v[-1])
    pad_t.append(stop)
    pad_v.append(pad_v[-1])
    return time, np.interp(time, pin_t, pin_v), np.interp(time, pad_t, pad_v)


def test_pin_edges_known_answer():
    time, pin, pad = square(5e-9, 6, 1.0e-9, 1.2e-9, 3.3, 0.4e-9)
    errors, rising, falling = fig.pin_edges(time, pin, pad, 1.2, 3.3, 5e-9)
    assert errors == 0
    assert len(rising) >= 5 and len(falling) >= 5
    assert np.mean(rising) == pytest.approx(1.0e-9 - 25e-12, abs=2e-12)
    assert np.mean(falling) == pytest.approx(1.2e-9 - 25e-12, abs=2e-12)
    assert fig.rise_fall(rising, falling) == pytest.approx(0.2e-9, abs=2e-12)


def test_pin_edges_delay_past_half_period():
    time, pin, pad = square(5e-9, 6, 3.0e-9, 3.1e-9, 3.3, 0.4e-9)
    errors, rising, falling = fig.pin_edges(time, pin, pad, 1.2, 3.3, 5e-9)
    assert errors == 0
    assert np.mean(rising) == pytest.approx(3.0e-9 - 25e-12, abs=2e-12)


def test_pin_edges_inverted_pad_fails_every_edge():
    time, pin, pad = square(5e-9, 6, 1.0e-9, 1.0e-9, 3.3, 0.4e-9, invert=True)
    errors, _, _ = fig.pin_edges(time, pin, pad, 1.2, 3.3, 5e-9)
    assert errors >= 10


def test_pin_edges_dropped_pulse_counts_two():
    time, pin, pad = square(5e-9, 6, 1.0e-9, 1.0e-9, 3.3, 0.4e-9, drop={4, 5})
    errors, _, _ = fig.pin_edges(time, pin, pad, 1.2, 3.3, 5e-9)
    assert errors == 2


def test_pin_edges_short_swing_counts():
    time, pin, pad = square(5e-9, 6, 1.0e-9, 1.0e-9, 2.8, 0.4e-9)
    errors, _, _ = fig.pin_edges(time, pin, pad, 1.2, 3.3, 5e-9)
    assert errors >= 10


@pytest.mark.parametrize("rising,falling", [([1.0, 1.2], [0.8]), ([0.8], [1.0, 1.2])])
def test_rise_fall_in_both_orders(rising, falling):
    assert fig.rise_fall(rising, falling) == pytest.approx(0.3)


def test_rise_fall_needs_both_edges():
    with pytest.raises(MeasureError):
        fig.rise_fall([1.0], [])


def oscillation(start, period, stop, step=1e-12):
    time = np.arange(0, stop, step)
    phase = np.clip(time - start, 0, None)
    value = np.where(time < start, 0.0, 0.6 - 0.6 * np.cos(2 * np.pi * phase / period))
    return time, value


def test_ring_period_and_start_known_answer():
    time, value = oscillation(2e-9, 2.2e-9, 40e-9)
    assert fig.ring_period(time, value, 0.6, 1e-9, 39e-9) == pytest.approx(2.2e-9, rel=1e-3)
    assert fig.ring_start(time, value, 0.6, 1e-9) == pytest.approx(
        2e-9 + 1.25 * 2.2e-9 - 1e-9, rel=1e-3)


def test_stopped_ring_fails():
    time = np.arange(0, 20e-9, 1e-12)
    value = np.zeros_like(time)
    with pytest.raises(MeasureError):
        fig.ring_period(time, value, 0.6, 1e-9, 19e-9)
    with pytest.raises(MeasureError):
        fig.ring_start(time, value, 0.6, 1e-9)


def test_step_error_known_answer_and_sign():
    assert fig.step_error_pct(2.200e-9, 2.200e-9 + 14 * 6.3e-12, 6.0e-12) == pytest.approx(5.0)
    assert fig.step_error_pct(2.200e-9, 2.200e-9 + 14 * 5.7e-12, 6.0e-12) == pytest.approx(5.0)
    assert fig.step_error_pct(2.200e-9 + 14 * 6e-12, 2.200e-9, 6.0e-12) == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        fig.step_error_pct(1e-9, 1e-9, 0.0)


def test_time_below_known_answer():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float) * 1e-9
    value = np.array([3.3, 3.3, 0.0, 0.0, 3.3, 3.3])
    assert fig.time_below(time, value, 1.65, 0, 5e-9) == pytest.approx(2e-9)
    assert fig.time_below(time, value, 1.65, 4e-9, 5e-9) == 0.0


def test_overlap_known_answer():
    time = np.arange(0, 10e-9, 1e-12)
    gate_p = np.where((time > 2e-9) & (time < 6e-9), 0.0, 3.3)
    gate_n = np.where((time > 5.5e-9) & (time < 8e-9), 3.3, 0.0)
    assert fig.longest_overlap(time, gate_p, gate_n, 3.3) == pytest.approx(0.5e-9, abs=2e-12)
    assert fig.longest_overlap(time, gate_p, 3.3 - 3.3 * (gate_p < 1), 3.3) == 0.0


def test_edge_ratio_known_answer_and_stopped_divider():
    time, fast = oscillation(0, 1e-9, 40.5e-9)
    _, slow = oscillation(0, 4e-9, 40.5e-9)
    assert fig.edge_ratio(time, fast, slow, 0.6, 0, 40.2e-9) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        fig.edge_ratio(time, fast, np.zeros_like(time), 0.6, 0, 40e-9)
