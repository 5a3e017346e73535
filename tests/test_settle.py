import shutil
from pathlib import Path

import numpy as np
import pytest

from anchron import pattern as pat
from anchron import post
from anchron.waves import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 5e-9
START = 1e-9
SEGMENT = 45e-9
GAP = 1e-9
SLOPE = 0.3e-9
GRID = 10e-12
# codes by burst, as the bench drives them
CODES = (0, 7, 7, 8, 8, 7, 7, 0, 0, 56, 56)


def settled_delay(code, sense):
    return 2.8e-9 + 6e-12 * (code % 8) + 60e-12 * (code // 8) + (10e-12 if sense > 0 else -10e-12)


def record(errors=None, codes=CODES, change_at=None):
    """Pin, pad and code pins; errors[(burst, sense)] lists the delay error of each edge."""
    errors = errors or {}
    pin_t, pin_v, pad_t, pad_v = [0.0], [0.0], [0.0], [0.0]
    for burst, code in enumerate(codes):
        count = {1: 0, -1: 0}
        for index in range(12):
            moment = START + burst * SEGMENT + index * PERIOD / 2
            sense = 1 if index % 2 == 0 else -1
            shifts = errors.get((burst, sense), [])
            shift = shifts[count[sense]] if count[sense] < len(shifts) else 0.0
            count[sense] += 1
            pin_t += [moment, moment + 50e-12]
            pin_v += [pin_v[-1], 1.2 if sense > 0 else 0.0]
            middle = moment + 25e-12 + settled_delay(code, sense) + shift
            pad_t += [middle - SLOPE / 2, middle + SLOPE / 2]
            pad_v += [pad_v[-1], 3.3 if sense > 0 else 0.0]
    stop = START + len(codes) * SEGMENT
    pin_t.append(stop)
    pin_v.append(0.0)
    pad_t.append(stop)
    pad_v.append(0.0)
    time = np.unique(np.round(np.concatenate(
        [np.arange(0, stop, GRID), pin_t, pad_t]) / 1e-13) * 1e-13)
    columns = [np.interp(time, pin_t, pin_v), np.interp(time, pad_t, pad_v)]
    for bit in range(6):
        code_t, code_v = [0.0], [1.2 * ((codes[0] >> bit) & 1)]
        for burst in range(1, len(codes)):
            moment = START + burst * SEGMENT - GAP
            if change_at and burst in change_at:
                moment = change_at[burst]
            code_t += [moment, moment + 50e-12]
            code_v += [code_v[-1], 1.2 * ((codes[burst] >> bit) & 1)]
        code_t.append(stop)
        code_v.append(code_v[-1])
        columns.append(np.interp(time, code_t, code_v))
    return time, columns


def write_run(folder, time, columns, log="settle_run.log"):
    shutil.copy(CASES / log, folder / "run.log")
    np.savetxt(folder / "settle.txt",
               np.column_stack([part for column in columns for part in (time, column)]))


def run_post(folder, capsys):
    assert post.main(["post", "settle", str(folder)]) == 0
    return post.fig.read_figures(capsys.readouterr().out)


# the burst after each change, by the change's name
AFTER = {"0_7": 1, "7_8": 3, "8_7": 5, "7_0": 7, "0_56": 9}


def test_settle_known_answer(tmp_path, capsys):
    # 0.1 LSB is 0.6 ps
    errors = {(AFTER["0_7"], 1): [-3e-12, -0.4e-12, -0.04e-12],
              (AFTER["0_7"], -1): [-2e-12, -0.3e-12, 0.01e-12],
              (AFTER["7_8"], 1): [0.02e-12]}
    write_run(tmp_path, *record(errors))
    printed = run_post(tmp_path, capsys)
    assert printed["lsb_ps"] == pytest.approx(6.0, abs=1e-3)
    assert printed["changes"] == 5
    assert printed["gap_0_7_ns"] == pytest.approx(1.0, abs=1e-3)
    assert printed["first_error_0_7_rise_ps"] == pytest.approx(-3.0, abs=1e-3)
    assert printed["first_error_0_7_fall_ps"] == pytest.approx(-2.0, abs=1e-3)
    assert printed["settle_0_7_rise_ns"] == pytest.approx(6.0, abs=1e-3)
    assert printed["settle_0_7_fall_ns"] == pytest.approx(8.5, abs=1e-3)
    assert printed["settle_tight_0_7_rise_ns"] == pytest.approx(11.0, abs=1e-3)
    assert printed["settle_tight_0_7_fall_ns"] == pytest.approx(13.5, abs=1e-3)
    # settled from the first edge of each sense
    assert printed["settle_7_8_rise_ns"] == pytest.approx(1.0, abs=1e-3)
    assert printed["settle_tight_7_8_rise_ns"] == pytest.approx(1.0, abs=1e-3)
    assert printed["settle_7_8_fall_ns"] == pytest.approx(3.5, abs=1e-3)
    assert printed["settle_ns"] == pytest.approx(8.5, abs=1e-3)
    assert printed["settle_tight_ns"] == pytest.approx(13.5, abs=1e-3)
    assert printed["time_0_7_rise_2_ns"] == pytest.approx(6.0, abs=1e-3)
    assert printed["error_0_7_rise_2_ps"] == pytest.approx(-0.4, abs=1e-3)
    assert printed["time_0_7_fall_6_ns"] == pytest.approx(28.5, abs=1e-3)
    assert printed["error_0_7_fall_3_ps"] == pytest.approx(0.01, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_change_in_both_orders(tmp_path, capsys, swap):
    slow, fast = (AFTER["8_7"], -1), (AFTER["0_56"], 1)
    if swap:
        slow, fast = (AFTER["0_56"], -1), (AFTER["8_7"], 1)
    write_run(tmp_path, *record({slow: [2e-12, 2e-12, 2e-12, 0], fast: [2e-12]}))
    printed = run_post(tmp_path, capsys)
    assert printed["settle_ns"] == pytest.approx(1.0 + 2.5 + 15.0, abs=1e-3)


def test_an_edge_back_out_of_tolerance_counts(tmp_path, capsys):
    write_run(tmp_path, *record({(AFTER["7_0"], 1): [-3e-12, 0.1e-12, -1e-12, 0]}))
    printed = run_post(tmp_path, capsys)
    assert printed["settle_7_0_rise_ns"] == pytest.approx(16.0, abs=1e-3)


def test_unsettled_burst_fails(tmp_path):
    write_run(tmp_path, *record({(AFTER["0_56"], -1): [1e-12] * 6}))
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def test_change_with_an_edge_in_flight_fails(tmp_path):
    # the change lands 2 ns after the last pin edge, before its pad edge
    moment = START + 2 * SEGMENT + 5.5 * PERIOD + 2e-9
    write_run(tmp_path, *record(change_at={3: moment}))
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def test_missing_settled_burst_fails(tmp_path):
    write_run(tmp_path, *record(codes=(0, 7, 7, 8, 8, 7, 7, 0, 0, 56)))
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def test_no_change_fails(tmp_path):
    write_run(tmp_path, *record(codes=(0,) * 6))
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path):
    shutil.copy(CASES / "settle_run.log", tmp_path / "run.log")
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, *record())
    (tmp_path / "settle.txt").write_text("1 2 3 4\n5 6 nan\n")
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, *record(), log="settle_garbled.log")
    assert post.main(["post", "settle", str(tmp_path)]) == 1


def test_code_steps_read_every_pin():
    time = np.linspace(0, 10e-9, 1001)
    low, high = np.zeros_like(time), np.full_like(time, 1.2)
    rise = np.where(time > 4e-9, 1.2, 0.0)
    fall = np.where(time > 4e-9, 0.0, 1.2)
    # 7 to 8: c0 to c2 fall and c3 rises together
    steps = pat.code_steps(time, [fall, fall, fall, rise, low, low], 1.2)
    assert len(steps) == 1
    assert steps[0][1:] == (7, 8)
    assert steps[0][0] == pytest.approx(4e-9, abs=1e-11)
    assert pat.code_steps(time, [low, high, low, low, low, low], 1.2) == []


def test_settling_needs_matching_bursts():
    changed = [(0.0, 1, 3e-9), (2.5e-9, -1, 3e-9)]
    with pytest.raises(MeasureError):
        pat.settling(changed, changed[:1], 0.0, 1e-13)
    with pytest.raises(MeasureError):
        pat.settling(changed, [(0.0, -1, 3e-9), (2.5e-9, 1, 3e-9)], 0.0, 1e-13)


def test_settling_bounds_from_several_runs():
    # two runs, their first edges 1 and 2 ns after the change
    samples = [(1e-9, -3e-12), (6e-9, 0.0), (2e-9, -0.8e-12), (7e-9, 0.0)]
    assert pat.settling_bounds(samples, 0.6e-12) == pytest.approx((2e-9, 6e-9))
    assert pat.settling_bounds(samples[::-1], 0.6e-12) == pytest.approx((2e-9, 6e-9))
    assert pat.settling_bounds(samples, 1e-12) == pytest.approx((1e-9, 2e-9))
    low, high = pat.settling_bounds(samples, 5e-12)
    assert low is None and high == pytest.approx(1e-9)
    with pytest.raises(MeasureError):
        pat.settling_bounds([(1e-9, 0.0), (6e-9, 1e-12)], 0.6e-12)
    with pytest.raises(MeasureError):
        pat.settling_bounds([], 0.6e-12)
