import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from anchron import model
from anchron.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "datasheet_plots.py"
RUN = Path(__file__).parent / "cases" / "datasheet_run"

spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def points(figure, name):
    """(x, y) pairs of the line labelled name, from every axes of a figure."""
    found = [tuple(map(tuple, line.get_xydata())) for axes in figure.axes
             for line in axes.get_lines() if line.get_label() == name]
    assert found, f"no line {name}"
    return found


def flat(pairs):
    return [value for pair in pairs for value in pair]


@pytest.fixture(scope="module")
def data():
    return plots.read_run(RUN)


@pytest.fixture(scope="module")
def limits():
    return plots.read_limits()


def test_known_delays_land_on_their_code(data):
    # ss_hot: 4010 + 11 code ps as the mean of both edges, 3 ps more at code 37
    assert data["model"]["ss_hot"][37] == pytest.approx(4010 + 11 * 37 + 3)
    figure = plots.delay_plot(data, "case")
    line = dict(points(figure, "model, ss_hot")[0])
    assert line[37] == pytest.approx((4010 + 11 * 37 + 3) / 1000)
    assert dict(points(figure, "transistors, tt")[0])[20] == pytest.approx(2.642)


def test_planted_bump_in_linearity(data, limits):
    figure = plots.linearity_plot(data, limits[1], "case")
    dnl, inl = points(figure, "model, ss_hot")
    assert dict(dnl)[37] == pytest.approx(3 / 11)
    assert dict(dnl)[38] == pytest.approx(-3 / 11)
    assert dict(inl)[37] == pytest.approx(3 / 11)
    assert dict(inl)[36] == pytest.approx(0, abs=1e-9)
    sweep_inl = dict(points(figure, "transistors, tt")[1])
    assert sweep_inl[20] == pytest.approx(2 / 7)


def test_inl_agrees_with_the_model_row(data):
    delays = {(code, edge): data["model"]["ss_hot"][code] for code in range(64)
              for edge in model.EDGES}
    _, inl = plots.linearity(data["model"]["ss_hot"])
    assert max(abs(value) for value in inl) == pytest.approx(model.largest_inl(delays))


def test_corners_at_their_temperature(data, limits):
    temperatures, rows = limits
    assert temperatures == {"tt": 25, "ss_hot": 125, "ss_cold": -40, "ff_cold": -40}
    fine = plots.fine_step_plot(data, temperatures, rows, "case")
    # transistors: the rising step is 1 ps above the falling one, so the mean is step + 0.5
    assert flat(points(fine, "transistors, fine testbench")[0]) == pytest.approx(
        [25, 7.5, 125, 11.5, -40, 12.0, -40, 4.5])
    assert flat(points(fine, "model")[0]) == pytest.approx(
        [25, 7.0, 125, 11.0, -40, 11.5, -40, 4.0])
    idle = plots.idle_plot(data, temperatures, rows, "case")
    assert flat(points(idle, "transistors, idle testbench")[0]) == pytest.approx(
        [25, 0.11, 125, 0.42, -40, 0.13, -40, 0.02])


def test_writes_small_pngs(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(RUN), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.glob("*.png"))
    assert written == ["datasheet_delay.png", "datasheet_fine_step.png",
                       "datasheet_idle.png", "datasheet_linearity.png"]
    assert all(path.stat().st_size < 60_000 for path in tmp_path.glob("*.png"))


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


@pytest.mark.parametrize("missing", ["spec/idle/ff_cold/command.log",
                                     "spec/model/ss_cold/anchron_params.txt",
                                     "spec/sweep/tt/sweep.csv"])
def test_missing_file_fails(tmp_path, missing):
    run = copy_run(tmp_path)
    (run / missing).unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert Path(missing).name in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("path, old, new", [
    ("spec/model/tt/model_delays.csv", "37,2759.000", "37,2759.0x0"),
    ("spec/model/tt/model_delays.csv", "63,2941.000,2961.000\n", ""),
    ("spec/sweep/tt/sweep.csv", "5,2535.000", "5,nan"),
    ("spec/fine/ss_hot/run.log", "fall_3_ps = 983", "fall_3_ps = 9.83e"),
    ("spec/idle/tt/command.log", "error_lsb = 0.11", "error_lsb ="),
    ("spec/model/ff_cold/anchron_params.txt", "slow_rise_ps_6 70.200000", "slow_rise_ps_6 70,2"),
])
def test_garbled_value_fails(tmp_path, path, old, new):
    run = copy_run(tmp_path)
    text = (run / path).read_text()
    assert old in text
    (run / path).write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        plots.read_run(run)
