import shutil
from pathlib import Path

import numpy as np
import pytest

from anchron import pattern as pat
from anchron import post
from anchron.waves import MeasureError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
PERIOD = 5e-9
START = 1e-9
PSTART = START + 5 * PERIOD
SLOPE = 0.3e-9
GRID = 10e-12


def test_prbs7_known_answer():
    bits = pat.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    assert "".join(map(str, bits[:16])) == "0000001000001100"
    assert bits[-7:] == [1] * 7
    # every seven-bit word but all zeros once per period
    words = {tuple((bits + bits)[index:index + 7]) for index in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_deck_drives_the_generator_pattern():
    deck = (ROOT / "benches" / "pattern.sp").read_text().splitlines()
    lines = pat.source_lines()
    first = deck.index(lines[0])
    assert deck[first:first + len(lines) - 1] == lines[:-1]
    assert deck[first + len(lines) - 1] == lines[-1] + ")"


def pin_schedule(bit):
    square = [(START + index * PERIOD / 2, 1 if index % 2 == 0 else -1) for index in range(10)]
    return square + pat.expected_edges(PSTART, bit)


def record(bit, delay, edges=None, tail=5e-9):
    """Pin and pad of the bench: delay(index, sense, width in bits) per pin edge.

    Ramp corners lie on the time grid, so crossings come out exact.
    """
    edges = edges or pin_schedule(bit)
    stop = PSTART + 143 * bit + tail
    pin_t, pin_v, pad_t, pad_v = [0.0], [0.0], [0.0], [0.0]
    previous = None
    for index, (moment, sense) in enumerate(edges):
        width = None if previous is None else round((moment - previous) / bit)
        previous = moment
        pin_t += [moment, moment + 50e-12]
        pin_v += [pin_v[-1], 1.2 if sense > 0 else 0.0]
        middle = moment + 25e-12 + delay(index, sense, width)
        pad_t += [middle - SLOPE / 2, middle + SLOPE / 2]
        pad_v += [pad_v[-1], 3.3 if sense > 0 else 0.0]
    pin_t.append(stop)
    pin_v.append(pin_v[-1])
    pad_t.append(max(stop, pad_t[-1] + 1e-9))
    pad_v.append(pad_v[-1])
    stop = pad_t[-1]
    time = np.unique(np.round(np.concatenate(
        [np.arange(0, stop, GRID), pin_t, pad_t]) / 1e-13) * 1e-13)
    return time, np.interp(time, pin_t, pin_v), np.interp(time, pad_t, pad_v)


def settled(base):
    return lambda index, sense, width: base + (10e-12 if sense > 0 else -10e-12)


def history(base, early):
    """Edges after a one-bit pulse come out early by early[sense], after two by half of it."""
    def delay(index, sense, width):
        value = settled(base)(index, sense, width)
        if width == 1:
            value -= early[sense]
        elif width == 2:
            value -= early[sense] / 2
        return value
    return delay


def write_run(folder, bit, delay, log="pattern_run.log", lsb=6e-12):
    shutil.copy(CASES / log, folder / "run.log")
    for code, base in ((0, 2.8e-9), (7, 2.8e-9 + 7 * lsb)):
        time, pin, pad = record(bit, settled(base))
        keep = time <= START + 7 * PERIOD
        np.savetxt(folder / f"pattern_lsb_{code}.txt",
                   np.column_stack([time[keep], pin[keep], time[keep], pad[keep]]))
    time, pin, pad = record(bit, delay)
    np.savetxt(folder / "pattern.txt", np.column_stack([time, pin, time, pad]))


def run_post(folder, capsys):
    assert post.main(["post", "pattern", str(folder)]) == 0
    return post.fig.read_figures(capsys.readouterr().out)


def test_pattern_known_answer(tmp_path, capsys):
    write_run(tmp_path, 2.5e-9, history(3.1e-9, {1: 3.0e-12, -1: 1.2e-12}))
    printed = run_post(tmp_path, capsys)
    assert printed["lsb_ps"] == pytest.approx(6.0, abs=1e-3)
    assert printed["errors"] == 0 and printed["edges"] == 64
    assert printed["rise_spread_ps"] == pytest.approx(3.0, abs=1e-3)
    assert printed["fall_spread_ps"] == pytest.approx(1.2, abs=1e-3)
    assert printed["spread_ps"] == pytest.approx(3.0, abs=1e-3)
    assert printed["spread_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert printed["rise_after_1_offset_ps"] == pytest.approx(-3.0, abs=1e-3)
    assert printed["rise_after_2_offset_ps"] == pytest.approx(-1.5, abs=1e-3)
    assert printed["fall_after_1_offset_ps"] == pytest.approx(-1.2, abs=1e-3)
    assert printed["rise_after_6_offset_ps"] == pytest.approx(0.0, abs=1e-3)
    assert printed["fall_after_7_offset_ps"] == pytest.approx(0.0, abs=1e-3)
    assert printed["rise_after_1_spread_ps"] == pytest.approx(0.0, abs=1e-3)
    assert "rise_after_7_edges" not in printed
    # PRBS7 runs: 16 of one bit and 8 of two for each level
    assert printed["rise_after_1_edges"] == 16 and printed["fall_after_2_edges"] == 8
    assert printed["rise_delay_ns"] == pytest.approx(3.11, abs=1e-6)
    assert printed["fall_delay_ns"] == pytest.approx(3.09, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_pattern_worst_sense_in_both_orders(tmp_path, capsys, swap):
    early = {1: 1.8e-12, -1: 4.2e-12}
    if swap:
        early = {1: early[-1], -1: early[1]}
    write_run(tmp_path, 2.5e-9, history(3.1e-9, early))
    printed = run_post(tmp_path, capsys)
    assert printed["spread_ps"] == pytest.approx(4.2, abs=1e-3)
    assert printed["spread_lsb"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("late", [0, -1])
def test_group_spread_in_both_orders(tmp_path, capsys, late):
    # two one-bit rising edges moved apart, the later or the earlier one further
    edges = pin_schedule(2.5e-9)
    ones = [index for index in range(40, len(edges))
            if edges[index][1] > 0 and edges[index][0] - edges[index - 1][0] < 3e-9]
    moved = {ones[0]: 0.4e-12, ones[1]: 2.0e-12}
    if late:
        moved = {ones[0]: 2.0e-12, ones[1]: 0.4e-12}
    base = history(3.1e-9, {1: 3.0e-12, -1: 1.2e-12})
    write_run(tmp_path, 2.5e-9, lambda index, sense, width:
              base(index, sense, width) + moved.get(index, 0.0))
    printed = run_post(tmp_path, capsys)
    assert printed["rise_after_1_spread_ps"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("ceiling", [0.0, 0.8 * 3.3], ids=["lost", "runt"])
def test_spoilt_pulse_is_counted(tmp_path, capsys, ceiling):
    # the pad stays low through a one-bit high pulse, or turns back at 80 % of vddio
    bit = 1.0e-9
    edges = pin_schedule(bit)
    spoilt = next(index for index in range(40, len(edges) - 1)
                  if edges[index][1] > 0 and edges[index + 1][0] - edges[index][0] < 1.5 * bit)
    write_run(tmp_path, bit, settled(3.1e-9), log="pattern_run_1ns.log")
    time, pin, pad = record(bit, settled(3.1e-9))
    begin, end = edges[spoilt][0] + 2.5e-9, edges[spoilt + 1][0] + 3.5e-9
    pad = np.where((time > begin) & (time < end), np.minimum(pad, ceiling), pad)
    np.savetxt(tmp_path / "pattern.txt", np.column_stack([time, pin, time, pad]))
    printed = run_post(tmp_path, capsys)
    assert printed["errors"] > 0
    assert "spread_ps" not in printed


def test_pattern_passes_at_a_short_bit(tmp_path, capsys):
    write_run(tmp_path, 1.0e-9, settled(3.1e-9), log="pattern_run_1ns.log")
    printed = run_post(tmp_path, capsys)
    assert printed["errors"] == 0 and printed["bit_ns"] == pytest.approx(1.0)
    assert printed["spread_ps"] == pytest.approx(0.0, abs=1e-3)


def test_wrong_match_is_counted():
    # a pad edge that serves a pin edge two bits late shows in its delay
    bit = 1e-9
    measured = [(index * bit, 1 if index % 2 == 0 else -1, 3e-9, 1) for index in range(20)]
    assert pat.wrong_matches(measured, bit) == 0
    measured[7] = measured[7][:2] + (3e-9 + 2 * bit, 1)
    assert pat.wrong_matches(measured, bit) == 1


def test_garbled_pattern_fails(tmp_path):
    # two bits of the pattern swapped on the pin
    edges = pin_schedule(2.5e-9)
    edges[30] = (edges[30][0] + 2.5e-9, edges[30][1])
    write_run(tmp_path, 2.5e-9, settled(3.1e-9))
    time, pin, pad = record(2.5e-9, settled(3.1e-9), edges=edges)
    np.savetxt(tmp_path / "pattern.txt", np.column_stack([time, pin, time, pad]))
    assert post.main(["post", "pattern", str(tmp_path)]) == 1


def test_wrong_bit_time_fails(tmp_path):
    # the log names another bit time than the record was driven at
    write_run(tmp_path, 2.5e-9, settled(3.1e-9), log="pattern_run_1ns.log")
    assert post.main(["post", "pattern", str(tmp_path)]) == 1


def test_missing_record_fails(tmp_path):
    write_run(tmp_path, 2.5e-9, settled(3.1e-9))
    (tmp_path / "pattern_lsb_7.txt").unlink()
    assert post.main(["post", "pattern", str(tmp_path)]) == 1


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, 2.5e-9, settled(3.1e-9))
    (tmp_path / "pattern.txt").write_text("1 2 3 4\n5 6 nan\n")
    assert post.main(["post", "pattern", str(tmp_path)]) == 1


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, 2.5e-9, settled(3.1e-9), log="pattern_garbled.log")
    assert post.main(["post", "pattern", str(tmp_path)]) == 1


def test_reversed_lsb_fails(tmp_path):
    write_run(tmp_path, 2.5e-9, settled(3.1e-9), lsb=-6e-12)
    assert post.main(["post", "pattern", str(tmp_path)]) == 1


def test_truncated_pattern_fails(tmp_path):
    write_run(tmp_path, 2.5e-9, settled(3.1e-9))
    data = np.loadtxt(tmp_path / "pattern.txt")
    np.savetxt(tmp_path / "pattern.txt", data[data[:, 0] < PSTART + 100 * 2.5e-9])
    assert post.main(["post", "pattern", str(tmp_path)]) == 1
