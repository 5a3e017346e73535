import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from anchron import model
from anchron.waves import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = model.PIN_PERIOD_NS * 1e-9
HIGH = model.PIN_HIGH_NS * 1e-9 + 50e-12
START = model.PIN_START_NS * 1e-9 + 25e-12

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


def known_params():
    """A parameter set whose every value differs by edge, tap and stage."""
    params = {"ring_p0_ns": 3.5, "ring_p7_ns": 3.64, "ring_start_ns": 0.06}
    for number, edge in enumerate(model.EDGES):
        params[f"latency_{edge}_ps"] = 2500.0 + 30 * number
        for tap in range(1, 8):
            params[f"coarse_{edge}_ps_{tap}"] = 50.0 + tap + 3 * number
            params[f"boundary_{edge}_ps_{tap}"] = 0.5 * tap - 2 * number
        for stage in range(7):
            params[f"fast_{edge}_ps_{stage}"] = 60.0 + stage + 4 * number
            params[f"slow_{edge}_ps_{stage}"] = 66.0 + 1.5 * stage + 5 * number
    return params


def wave(time, moments, swing, slope=40e-12):
    """A wave that starts low and crosses swing/2 at each moment, alternately up and down."""
    value = np.zeros_like(time)
    for index, moment in enumerate(sorted(moments)):
        step = np.clip((time - moment) / slope + 0.5, 0, 1) * swing
        value = value + (step if index % 2 == 0 else -step)
    return value


def circuit():
    """Block delays of a made-up circuit in ps, with the costs of a slow stage on the next."""
    return {
        "arrival": {"rise": [500 + 57 * tap + (tap % 2) for tap in range(8)],
                    "fall": [480 + 55 * tap - (tap % 3) for tap in range(8)]},
        "mux": {"rise": [300 + 0.3 * tap for tap in range(8)],
                "fall": [320 - 0.2 * tap for tap in range(8)]},
        "fast": {"rise": [79, 66, 77, 66.5, 77.5, 66, 77, 72],
                 "fall": [67, 77, 66, 77.5, 66.5, 77, 66, 87]},
        "slow": {"rise": [82.5, 72.5, 84.5, 73, 84, 72.5, 84.5],
                 "fall": [69, 83, 72.5, 84, 73, 84.5, 73]},
        # by the output edge of the fast stage after the slow one, and at the last stage
        "cost": {"rise": 3.5, "fall": 5.2},
        "last": {"rise": 5.2, "fall": 4.2},
        "output": {"rise": 1072.5, "fall": 1092.7},
        # the first period after a fine code change comes out this much early
        "unsettled": 8.0,
    }


def node_delays(parts, code, edge, settled=True):
    """Delays from the pin of each node of the pin-mode run, in ps."""
    tap, fine = code >> 3, code & 7
    delays = {f"t{index}": parts["arrival"][edge][index] for index in range(8)}
    moment = delays[f"t{tap}"] + parts["mux"][edge][tap]
    delays["mux_out"] = moment
    for stage in range(8):
        moment += parts["slow" if stage < fine else "fast"][edge][stage]
        if stage == fine == 7:
            moment += parts["last"][edge]
        elif stage == fine > 0:
            # n1 follows the pin's edge, and every stage inverts
            other = "fall" if edge == "rise" else "rise"
            moment += parts["cost"][edge if stage % 2 == 0 else other]
        if stage == 1 and not settled:
            moment -= parts["unsettled"]
        delays[model.LINE[stage + 1]] = moment
    delays["pad"] = moment + parts["output"][edge]
    return delays


def synthetic_run(parts, schedule=model.SCHEDULE, vdd=1.2, vddio=3.3):
    """Waves of the pin-mode run for the schedule, with the warm-up period at the first code."""
    time = np.arange(0, (len(schedule) + 1) * PERIOD, 2e-12)
    codes = [schedule[0]] + list(schedule)
    pin = []
    for period in range(len(codes)):
        pin += [START + period * PERIOD, START + period * PERIOD + HIGH]
    waves = {"in": (time, wave(time, pin, vdd))}
    for node in model.TAP_NODES[1:]:
        moments = []
        for period, code in enumerate(codes):
            settled = period == 0 or (code & 7) == (codes[period - 1] & 7)
            for edge, base in zip(model.EDGES, pin[2 * period:2 * period + 2]):
                moments.append(base + node_delays(parts, code, edge, settled)[node] * 1e-12)
        swing = vddio if node == "pad" else vdd
        value = wave(time, moments, swing)
        if model.sense_of(node) < 0:
            value = swing - value
        waves[node] = (time, value)
    return waves


def test_period_delays_known_answer():
    parts = circuit()
    delays = model.period_delays(synthetic_run(parts), 1.2, 3.3, len(model.SCHEDULE) + 1)
    expected = node_delays(parts, 16, "fall")
    assert delays[(3, "fall")]["t2"] == pytest.approx(expected["t2"], abs=0.05)
    assert delays[(3, "fall")]["xfine.n3"] == pytest.approx(expected["xfine.n3"], abs=0.05)
    assert delays[(8, "rise")]["pad"] == pytest.approx(node_delays(parts, 63, "rise")["pad"],
                                                      abs=0.05)


def test_fit_gives_every_code():
    parts = circuit()
    delays = model.period_delays(synthetic_run(parts), 1.2, 3.3, len(model.SCHEDULE) + 1)
    blocks = model.block_delays(delays, model.SCHEDULE)
    params = model.fit(blocks)
    for code in range(64):
        for edge in model.EDGES:
            assert model.predict(params, code, edge) == pytest.approx(
                node_delays(parts, code, edge)["pad"], abs=0.05), (code, edge)
    assert params["coarse_fall_ps_2"] == pytest.approx(55 - 2 + 1, abs=0.05)
    assert params["boundary_rise_ps_7"] == pytest.approx(2.1, abs=0.05)
    assert params["fast_rise_ps_3"] == pytest.approx(66.5, abs=0.05)
    # stage 3 of a falling pin edge: its own 84 ps, less the 3.5 ps that its slow input costs
    # its rising output, plus the 5.2 ps that it costs the falling output of stage 4
    assert params["slow_fall_ps_3"] == pytest.approx(84 - 3.5 + 5.2, abs=0.05)
    assert model.fit_residual(params, blocks) < 0.05


def test_a_glitch_fails():
    waves = synthetic_run(circuit())
    time, value = waves["xfine.n4"]
    value = value.copy()
    value[(time > 20e-9) & (time < 20.2e-9)] = 1.2 - value[(time > 20e-9) & (time < 20.2e-9)]
    waves["xfine.n4"] = (time, value)
    with pytest.raises(MeasureError, match="xfine.n4"):
        model.period_delays(waves, 1.2, 3.3, len(model.SCHEDULE) + 1)


def test_a_missing_tap_fails():
    schedule = (0, 8, 16, 28, 36, 47, 55, 55)
    delays = model.period_delays(synthetic_run(circuit(), schedule), 1.2, 3.3, len(schedule) + 1)
    with pytest.raises(MeasureError, match="taps"):
        model.fit(model.block_delays(delays, schedule))


def test_a_schedule_without_a_slow_cost_fails():
    schedule = (0, 8, 16, 24, 39, 47, 55, 63)
    delays = model.period_delays(synthetic_run(circuit(), schedule), 1.2, 3.3, len(schedule) + 1)
    with pytest.raises(MeasureError, match="cost"):
        model.fit(model.block_delays(delays, schedule))


def test_code_sources_step_before_each_period():
    lines = model.code_sources((0, 8, 63), 7.2, 0.3).splitlines()
    assert lines[3] == "Vc3 c3 0 pwl(0 0 14.100n 0 14.150n {vdd})"
    assert lines[0] == "Vc0 c0 0 pwl(0 0 21.300n 0 21.350n {vdd})"
    assert lines[4] == "Vc4 c4 0 pwl(0 0 21.300n 0 21.350n {vdd})"


def inl_delays(bend_code, bend_ps):
    """Delays with a straight 6 ps step, 8 ps on the rising edge, and one code bent."""
    delays = {}
    for code in range(64):
        delays[(code, "rise")] = 1000 + 8.0 * code + (bend_ps if code == bend_code else 0)
        delays[(code, "fall")] = 1000 + 4.0 * code + (bend_ps if code == bend_code else 0)
    return delays


def test_inl_known_answer():
    # a bend of 12 ps at code 20 on both edges is 2 LSB of the 6 ps mean step
    assert model.largest_inl(inl_delays(20, 12.0)) == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [((20, 12.0), (40, -6.0)), ((20, -6.0), (40, 12.0))])
def test_inl_takes_the_largest_in_both_orders(first, second):
    delays = inl_delays(*first)
    for edge in model.EDGES:
        delays[(second[0], edge)] += second[1]
    assert model.largest_inl(delays) == pytest.approx(2.0)


def test_inl_needs_every_code():
    delays = inl_delays(20, 0.0)
    del delays[(33, "rise")]
    with pytest.raises(MeasureError):
        model.largest_inl(delays)


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_model_error_in_both_orders(worse):
    transistors = inl_delays(0, 0.0)
    modelled = dict(transistors)
    better = "fall" if worse == "rise" else "rise"
    modelled[(9, worse)] += 3.0
    modelled[(50, better)] -= 1.5
    error, code, edge, lsb = model.model_error(modelled, transistors)
    assert lsb == pytest.approx(6.0)
    assert error == pytest.approx(0.5)
    assert (code, edge) == (9, worse)


def test_model_error_needs_the_same_codes():
    transistors = inl_delays(0, 0.0)
    modelled = dict(transistors)
    del modelled[(5, "fall")]
    with pytest.raises(MeasureError):
        model.model_error(modelled, transistors)


def ring_waves(period_0, period_7, start=0.06e-9):
    time = np.arange(0, 60e-9, 1e-12)
    enable = wave(time, [1e-9], 1.2)
    fine = wave(time, [24e-9], 1.2)
    moments = [1e-9 + start]
    while moments[-1] < 60e-9:
        period = period_0 if moments[-1] < 24e-9 else period_7
        moments.append(moments[-1] + period / 2)
    clock = 1.2 - wave(time, moments[:-1], 1.2)
    return {"ring_en": (time, enable), "c0": (time, fine), "ring_clk": (time, clock)}


def test_ring_known_answer():
    figures = model.ring_figures(ring_waves(3.5e-9, 3.64e-9), 1.2)
    assert figures["ring_p0_ns"] == pytest.approx(3.5, abs=1e-3)
    assert figures["ring_p7_ns"] == pytest.approx(3.64, abs=0.02)
    assert figures["ring_start_ns"] == pytest.approx(0.06, abs=1e-3)


def test_stopped_ring_fails():
    waves = ring_waves(3.5e-9, 3.64e-9)
    time, clock = waves["ring_clk"]
    waves["ring_clk"] = (time, np.where(time > 10e-9, 1.2, clock))
    with pytest.raises(MeasureError):
        model.ring_figures(waves, 1.2)


@needs_icarus
def test_model_gives_the_equation(tmp_path):
    params = known_params()
    model.write_parameters(tmp_path / "params.txt", params)
    delays = model.run_model(tmp_path, tmp_path / "params.txt")
    for code in range(64):
        for edge in model.EDGES:
            assert delays[(code, edge)] == pytest.approx(model.predict(params, code, edge),
                                                         abs=0.001), (code, edge)
    # code 9 rising: latency, first coarse step and offset, first slow step
    assert delays[(9, "rise")] == pytest.approx(2500 + 51 + 0.5 + 6)


@needs_icarus
@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_short.txt",
                                  "model_params_twice.txt"])
def test_model_refuses_a_bad_parameter_file(tmp_path, case):
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, CASES / case)


@needs_icarus
def test_model_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, tmp_path / "absent.txt")


@needs_icarus
def test_model_ring_and_pad_in_self_test(tmp_path):
    binary = tmp_path / "ring.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model.MODEL),
                    str(Path(__file__).parent / "anchron_model_ring_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "failures = 0" in run.stdout, run.stdout
