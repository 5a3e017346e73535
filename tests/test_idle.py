import shutil
from pathlib import Path

import numpy as np
import pytest

from anchron import figures as fig
from anchron import post
from anchron.waves import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 5e-9
PAUSE = 200e-9
SLOPE = 0.3e-9
GRID = 10e-12


def schedule(pauses=True):
    """Pin edges as the idle bench drives them: (start of ramp, sense)."""
    edges = [(1e-9 + index * PERIOD / 2, 1 if index % 2 == 0 else -1)
             for index in range(10)]
    if not pauses:
        return edges
    start_b = 1e-9 + 4.5 * PERIOD + PAUSE
    edges += [(start_b + index * PERIOD / 2, 1 if index % 2 == 0 else -1)
              for index in range(11)]
    start_c = start_b + 5 * PERIOD + PAUSE
    edges += [(start_c, -1), (start_c + PERIOD / 2, 1)]
    return edges


def record(delays, pauses=True, grid=GRID):
    """Pin and pad of a code: delays[(index, sense)] or delays[sense] per edge.

    Every ramp corner lies on the time grid, which is fine near the edges and
    coarse in the pauses, so crossings come out exact.
    """
    edges = schedule(pauses)
    stop = edges[-1][0] + 3 * PERIOD
    pin_t, pin_v, pad_t, pad_v = [0.0], [0.0], [0.0], [0.0]
    for index, (moment, sense) in enumerate(edges):
        delay = delays.get((index, sense), delays[sense])
        pin_t += [moment, moment + 50e-12]
        pin_v += [pin_v[-1], 1.2 if sense > 0 else 0.0]
        middle = moment + 25e-12 + delay
        pad_t += [middle - SLOPE / 2, middle + SLOPE / 2]
        pad_v += [pad_v[-1], 3.3 if sense > 0 else 0.0]
    pin_t.append(stop)
    pin_v.append(pin_v[-1])
    pad_t.append(stop)
    pad_v.append(pad_v[-1])
    fine = [np.arange(moment - PERIOD, moment + 2.5 * PERIOD, grid)
            for moment, _ in edges]
    time = np.unique(np.round(np.concatenate(
        fine + [np.arange(0, stop, 5e-9), pin_t, pad_t]) / 1e-13) * 1e-13)
    time = time[(time >= 0) & (time <= stop)]
    return time, np.interp(time, pin_t, pin_v), np.interp(time, pad_t, pad_v)


def served(delays):
    time, pin, pad = record(delays)
    errors, matched = fig.matched_edges(time, pin, pad, 1.2, 3.3, 2 * PERIOD)
    assert errors == 0
    return matched


# edge indices of the first rise after the low pause and the first fall after the high one
AFTER_LOW = 10
AFTER_HIGH = 21


def test_idle_edges_known_answer():
    matched = served({1: 3.0e-9, -1: 2.9e-9, (AFTER_LOW, 1): 3.004e-9,
                      (AFTER_HIGH, -1): 2.897e-9})
    pauses = fig.idle_edges(matched, 4 * PERIOD)
    assert [entry["level"] for entry in pauses] == ["low", "high"]
    assert pauses[0]["length"] == pytest.approx(PAUSE, rel=1e-9)
    assert pauses[0]["first"][1] - pauses[0]["settled"][1][-1] == pytest.approx(4e-12, abs=1e-15)
    assert pauses[0]["first"][-1] - pauses[0]["settled"][-1][-1] == pytest.approx(0, abs=1e-15)
    assert pauses[1]["first"][-1] - pauses[1]["settled"][-1][-1] == pytest.approx(-3e-12, abs=1e-15)


def test_idle_edges_leave_out_the_edge_before_a_pause():
    # the last edge before each pause has no follower in flight, so it is no settled edge
    matched = served({1: 3.0e-9, -1: 2.9e-9, (9, -1): 2.95e-9, (20, 1): 3.05e-9})
    pauses = fig.idle_edges(matched, 4 * PERIOD)
    assert pauses[0]["settled"][-1] == pytest.approx([2.9e-9, 2.9e-9], abs=1e-15)
    assert pauses[1]["settled"][1] == pytest.approx([3.0e-9, 3.0e-9], abs=1e-15)


def test_idle_edges_need_settled_edges_before_a_pause():
    matched = served({1: 3.0e-9, -1: 2.9e-9})
    with pytest.raises(MeasureError):
        fig.idle_edges(matched[6:], 4 * PERIOD)
    with pytest.raises(MeasureError):
        fig.idle_edges(matched[:-1], 4 * PERIOD)


def test_largest_step_near_edges():
    # a step that reaches into a window counts
    time = np.array([0, 1, 2, 10, 11, 12, 30, 31], dtype=float)
    assert fig.largest_step(time, [1.5], 0.4, 0.4) == pytest.approx(1)
    assert fig.largest_step(time, [1.5], 0.4, 0.6) == pytest.approx(8)
    assert fig.largest_step(time, [11.5], 0.2, 0.2) == pytest.approx(1)
    assert fig.largest_step(time, [1.5, 11.5], 0.2, 0.2) == pytest.approx(1)


def write_run(folder, records, log="idle_run.log"):
    shutil.copy(CASES / log, folder / "run.log")
    for code, (time, pin, pad) in records.items():
        np.savetxt(folder / f"idle_{code}.txt", np.column_stack([time, pin, time, pad]))


def standard(errors_0=None, errors_56=None, settled_0=None, settled_56=None, errors_63=None):
    """Records of codes 0, 56, 63 and 7 with a 6 ps LSB and edges moved as given."""
    records = {}
    for code, base, moved in ((0, 2.8e-9, (errors_0 or {}) | (settled_0 or {})),
                              (56, 3.3e-9, (errors_56 or {}) | (settled_56 or {})),
                              (63, 3.342e-9, errors_63 or {})):
        delays = {1: base + 20e-12, -1: base - 20e-12}
        for key, shift in moved.items():
            delays[key] = delays[key[1]] + shift
        records[code] = record(delays)
    records[7] = record({1: 2.8e-9 + 20e-12 + 42e-12, -1: 2.8e-9 - 20e-12 + 42e-12},
                        pauses=False)
    return records


def run_post(folder, capsys):
    assert post.main(["post", "idle", str(folder)]) == 0
    return post.fig.read_figures(capsys.readouterr().out)


def test_idle_known_answer(tmp_path, capsys):
    write_run(tmp_path, standard({(AFTER_LOW, 1): 3e-12, (AFTER_HIGH, -1): 1.2e-12},
                                 {(AFTER_HIGH, -1): -4.8e-12, (AFTER_LOW + 1, -1): 0.6e-12}))
    printed = run_post(tmp_path, capsys)
    assert printed["lsb_ps"] == pytest.approx(6.0, abs=1e-3)
    assert printed["error_0_low_rise_ps"] == pytest.approx(3.0, abs=1e-3)
    assert printed["error_0_high_fall_ps"] == pytest.approx(1.2, abs=1e-3)
    assert printed["error_0_high_rise_ps"] == pytest.approx(0.0, abs=1e-3)
    assert printed["error_56_high_fall_ps"] == pytest.approx(-4.8, abs=1e-3)
    assert printed["error_56_low_fall_ps"] == pytest.approx(0.6, abs=1e-3)
    assert printed["error_ps"] == pytest.approx(4.8, abs=1e-3)
    assert printed["error_lsb"] == pytest.approx(0.8, abs=1e-3)
    assert printed["settled_spread_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert printed["edge_step_ps"] == pytest.approx(10.0, abs=0.1)
    assert printed["idle_step_ps"] > 1000


@pytest.mark.parametrize("swap", [False, True])
def test_idle_worst_error_in_both_orders(tmp_path, capsys, swap):
    small, large = {(AFTER_LOW, 1): 2.4e-12}, {(AFTER_HIGH, -1): -3.6e-12}
    if swap:
        small, large = large, small
    write_run(tmp_path, standard(small, large))
    printed = run_post(tmp_path, capsys)
    assert printed["error_lsb"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_settled_spread_in_both_orders(tmp_path, capsys, swap):
    # one settled rise before the low pause and one settled fall before the high pause moved
    small, large = {(6, 1): 0.3e-12}, {(17, -1): -0.9e-12}
    if swap:
        small, large = large, small
    write_run(tmp_path, standard(settled_0=small, settled_56=large))
    printed = run_post(tmp_path, capsys)
    assert printed["settled_spread_lsb"] == pytest.approx(0.15, abs=1e-3)


def test_idle_missing_record_fails(tmp_path):
    records = standard()
    del records[56]
    write_run(tmp_path, records)
    assert post.main(["post", "idle", str(tmp_path)]) == 1


def test_idle_garbled_log_fails(tmp_path):
    write_run(tmp_path, standard(), log="idle_garbled.log")
    assert post.main(["post", "idle", str(tmp_path)]) == 1


def test_idle_garbled_record_fails(tmp_path):
    write_run(tmp_path, standard())
    (tmp_path / "idle_0.txt").write_text("1 2 3 4\n5 6 nan\n")
    assert post.main(["post", "idle", str(tmp_path)]) == 1


def test_idle_lost_pad_edge_fails(tmp_path):
    records = standard()
    time, pin, pad = records[0]
    first = schedule()[AFTER_LOW][0]
    pad = np.where((time > first) & (time < first + PERIOD / 2 + 3e-9), 0.0, pad)
    records[0] = (time, pin, pad)
    write_run(tmp_path, records)
    assert post.main(["post", "idle", str(tmp_path)]) == 1


def test_idle_coarse_step_near_an_edge_fails(tmp_path):
    records = standard()
    delays = {1: 2.82e-9, -1: 2.78e-9}
    records[56] = record(delays, grid=25e-12)
    write_run(tmp_path, records)
    assert post.main(["post", "idle", str(tmp_path)]) == 1


def test_idle_short_pause_fails(tmp_path):
    write_run(tmp_path, standard(), log="idle_run_5us.log")
    assert post.main(["post", "idle", str(tmp_path)]) == 1


def test_idle_reversed_lsb_fails(tmp_path):
    records = standard()
    records[7] = record({1: 2.7e-9, -1: 2.7e-9}, pauses=False)
    write_run(tmp_path, records)
    assert post.main(["post", "idle", str(tmp_path)]) == 1


def test_idle_worst_at_fine_code_seven(tmp_path, capsys):
    write_run(tmp_path, standard({(AFTER_LOW, 1): 1.2e-12}, errors_63={(AFTER_LOW, 1): 2.7e-12}))
    printed = run_post(tmp_path, capsys)
    assert printed["error_63_low_rise_ps"] == pytest.approx(2.7, abs=1e-3)
    assert printed["error_lsb"] == pytest.approx(0.45, abs=1e-3)
