import shutil
from pathlib import Path

import numpy as np
import pytest

from anchron import post
from test_figures import oscillation, square

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def test_fine_known_answer(tmp_path, capsys):
    assert post.main(["post", "fine", str(run_folder(tmp_path, "fine_run.log"))]) == 0
    printed = post.fig.read_figures(capsys.readouterr().out)
    assert printed["step_ps"] == pytest.approx(6.0)
    assert printed["dnl_lsb"] == pytest.approx(0.5)


def test_fine_failed_measure_fails(tmp_path):
    assert post.main(["post", "fine", str(run_folder(tmp_path, "fine_failed_measure.log"))]) == 1


def test_missing_log_fails(tmp_path):
    assert post.main(["post", "fine", str(tmp_path)]) == 1


def test_unknown_bench_fails():
    assert post.main(["post", "nobench", "."]) == 2


def write_wave(path, columns):
    time = columns[0]
    rows = np.column_stack([part for column in columns[1:] for part in (time, column)])
    np.savetxt(path, rows)


def test_pin_known_answer(tmp_path, capsys):
    lines = ["vdd_v = 1.2", "vddio_v = 3.3", "period_ns = 5"]
    for code in post.PIN_CODES:
        skew = 0.05e-9 if code == 7 else 0.02e-9
        time, pin, pad = square(5e-9, 5, 1.5e-9, 1.5e-9 + skew, 3.3, 0.4e-9)
        gate_p = np.where(pad > 1.65, 0.0, 3.3)
        gate_n = gate_p.copy()
        if code == 56:
            high = np.nonzero(pad > 3.2)[0][50]
            gate_n[high:high + 30] = 3.3
        write_wave(tmp_path / f"pin_{code}.txt", [time, pin, pad, gate_p, gate_n])
        lines += [f"core_{code}_mw = {0.3 + code / 1000}", f"io_{code}_mw = 20"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert post.main(["post", "pin", str(tmp_path)]) == 0
    printed = post.fig.read_figures(capsys.readouterr().out)
    assert printed["errors"] == 0
    assert printed["rise_fall_ps"] == pytest.approx(50, abs=2)
    assert printed["rise_fall_0_ps"] == pytest.approx(20, abs=2)
    assert printed["core_mw"] == pytest.approx(0.363)
    assert printed["overlap_ps"] == pytest.approx(60, abs=3)


def test_pin_missing_wave_fails(tmp_path):
    (tmp_path / "run.log").write_text("vdd_v = 1.2\nvddio_v = 3.3\nperiod_ns = 5\n")
    assert post.main(["post", "pin", str(tmp_path)]) == 1


def test_ring_known_answer(tmp_path, capsys):
    step = 1e-12
    time = np.arange(0, 120e-9, step)
    ring_en = np.where(time > 10e-9, 1.2, 0.0) * np.where(time < 100e-9, 1, 0)
    f0 = np.where(time > 55e-9, 1.2, 0.0)
    _, slow = oscillation(11e-9, 2.2e-9 + 14 * 6e-12, 120e-9)
    _, fast = oscillation(11e-9, 2.2e-9, 120e-9)
    ring = np.where(time < 55e-9, fast, slow) * (time < 100e-9)
    _, divided = oscillation(11e-9, 4 * 2.2e-9, 120e-9)
    divided = np.where(time < 55e-9, divided, 0.6 - 0.6 * np.cos(
        2 * np.pi * (time - 55e-9) / (4 * (2.2e-9 + 14 * 6e-12))))
    pad = np.full_like(time, 3.3)
    pad[(time > 30e-9) & (time < 31e-9)] = 0.0
    write_wave(tmp_path / "ring.txt", [time, ring_en, f0, ring, divided, pad])
    (tmp_path / "run.log").write_text(
        "vdd_v = 1.2\nvddio_v = 3.3\nrise_56_ps = 1001\nfall_56_ps = 999\n"
        f"rise_63_ps = {1000 + 7 * 6.3 + 1}\nfall_63_ps = {1000 + 7 * 6.3 - 1}\n")
    assert post.main(["post", "ring", str(tmp_path)]) == 0
    printed = post.fig.read_figures(capsys.readouterr().out)
    assert printed["p0_ns"] == pytest.approx(2.2, rel=1e-3)
    assert printed["ring_step_ps"] == pytest.approx(6.0, rel=0.02)
    assert printed["direct_step_ps"] == pytest.approx(6.3, rel=1e-3)
    assert printed["step_error_pct"] == pytest.approx(100 * 0.3 / 6.3, rel=0.05)
    assert printed["divided_ratio"] == pytest.approx(4.0, rel=1e-2)
    assert printed["pad_low_ns"] == pytest.approx(1.0, rel=0.01)


def test_boundary_needs_its_lags(tmp_path, capsys):
    lines = [f"{edge}_{code}_ps = {100 + code * 6.25}" for code in post.BOUNDARY_CODES
             for edge in ("rise", "fall")]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert post.main(["post", "boundary", str(tmp_path)]) == 1
    lines += ["lag_t0_rise_ps = 1.25", "lag_t0_fall_ps = -2.5",
              "lag_t1_rise_ps = 0.5", "lag_t1_fall_ps = 0.25"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert post.main(["post", "boundary", str(tmp_path)]) == 0
    printed = post.fig.read_figures(capsys.readouterr().out)
    assert printed["lsb_ps"] == pytest.approx(6.25)
    assert printed["step_min_lsb"] == pytest.approx(1.0)
    assert printed["lag_t0_lsb"] == pytest.approx(0.4)


def write_delays(folder, rise, fall):
    lines = [f"rise_{code}_ps = {value}" for code, value in rise.items()]
    lines += [f"fall_{code}_ps = {value}" for code, value in fall.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def fine_delays(steps, start=100.0):
    delays = {0: start}
    for code, step in enumerate(steps, 1):
        delays[code] = delays[code - 1] + step
    return delays


ALTERNATING = [9, 3, 9, 3, 9, 3, 6]
MILD = [4.8, 7.2, 4.8, 7.2, 4.8, 7.2, 6]


@pytest.mark.parametrize("rise_steps, fall_steps, worst", [
    (ALTERNATING, MILD, "rise"), (MILD, ALTERNATING, "fall")])
def test_fine_single_edge_dnl(tmp_path, capsys, rise_steps, fall_steps, worst):
    write_delays(tmp_path, fine_delays(rise_steps), fine_delays(fall_steps, 96.0))
    assert post.main(["post", "fine", str(tmp_path)]) == 0
    printed = post.fig.read_figures(capsys.readouterr().out)
    mild = "fall" if worst == "rise" else "rise"
    assert printed["step_ps"] == pytest.approx(6.0)
    assert printed["dnl_lsb"] == pytest.approx(0.15)
    assert printed[f"dnl_{worst}_lsb"] == pytest.approx(0.5)
    assert printed[f"dnl_{mild}_lsb"] == pytest.approx(0.2)
    assert printed["dnl_edge_lsb"] == pytest.approx(0.5)
    assert printed["step_rise_ps"] == pytest.approx(6.0)


def boundary_sample(first, second):
    """Delays at codes 0, 7, 8, 15 and 16 with a 6 ps LSB and the given
    (rise, fall) steps in ps across the 7 to 8 and 15 to 16 boundaries."""
    rise = {0: 100.0, 7: 142.0}
    fall = {0: 98.0, 7: 140.0}
    for delays, index in ((rise, 0), (fall, 1)):
        delays[8] = delays[7] + first[index]
        delays[15] = delays[8] + 42.0
        delays[16] = delays[15] + second[index]
    return rise, fall


@pytest.mark.parametrize("first, second, low, high", [
    ((9.0, 3.0), (-1.2, 4.8), 16, 8), ((-1.2, 4.8), (9.0, 3.0), 8, 16)])
def test_boundary_mc_known_answer(tmp_path, capsys, first, second, low, high):
    write_delays(tmp_path, *boundary_sample(first, second))
    assert post.main(["post", "boundary_mc", str(tmp_path)]) == 0
    printed = post.fig.read_figures(capsys.readouterr().out)
    assert printed["lsb_ps"] == pytest.approx(6.0)
    assert printed["step_min_lsb"] == pytest.approx(0.3)
    assert printed["step_max_lsb"] == pytest.approx(1.0)
    assert printed["edge_step_min_lsb"] == pytest.approx(-0.2)
    assert printed[f"step_{low}_rise_lsb"] == pytest.approx(-0.2)
    assert printed[f"step_{high}_rise_lsb"] == pytest.approx(1.5)
    assert printed[f"step_{high}_fall_lsb"] == pytest.approx(0.5)


def test_boundary_mc_needs_two_boundaries(tmp_path):
    rise, fall = boundary_sample((9.0, 3.0), (-1.2, 4.8))
    del rise[16], fall[16]
    write_delays(tmp_path, rise, fall)
    assert post.main(["post", "boundary_mc", str(tmp_path)]) == 1


def test_boundary_mc_garbled_delay_fails(tmp_path):
    rise, fall = boundary_sample((9.0, 3.0), (-1.2, 4.8))
    fall[15] = "nan"
    write_delays(tmp_path, rise, fall)
    assert post.main(["post", "boundary_mc", str(tmp_path)]) == 1


def test_fine_missing_edge_fails(tmp_path):
    rise = fine_delays(ALTERNATING)
    fall = fine_delays(MILD)
    del fall[3]
    write_delays(tmp_path, rise, fall)
    assert post.main(["post", "fine", str(tmp_path)]) == 1
