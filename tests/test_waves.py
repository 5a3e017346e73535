import numpy as np
import pytest

from anchron.waves import MeasureError, crossings, full_edges, read_wrdata


def ramp_square(edges, top, slope, stop, step=1e-12):
    """Piecewise-linear wave that moves to each level at each time."""
    time = np.arange(0, stop, step)
    points_t, points_v = [0.0], [0.0]
    for moment, target in edges:
        points_t += [moment, moment + slope]
        points_v += [points_v[-1], target]
    points_t.append(stop)
    points_v.append(points_v[-1])
    value = np.interp(time, points_t, points_v)
    return time, value


def test_crossing_of_a_ramp_is_exact():
    time = np.array([0.0, 1e-9])
    value = np.array([0.0, 1.2])
    assert crossings(time, value, 0.6, 1) == pytest.approx([0.5e-9])
    assert crossings(time, value, 0.3, 1) == pytest.approx([0.25e-9])
    assert len(crossings(time, value, 0.6, -1)) == 0


def test_falling_crossing_keeps_its_sense():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25, -1) == pytest.approx([0.75e-9])
    assert crossings(time, value, 0.25, 1) == pytest.approx([1.25e-9])


def test_full_edges_ignore_a_wiggle():
    time, value = ramp_square(
        [(1e-9, 3.3), (3e-9, 2.0), (3.5e-9, 3.3), (5e-9, 0.0)], 3.3, 0.1e-9, 7e-9)
    edges = full_edges(time, value, 0.33, 2.97)
    assert [sense for _, sense in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(1e-9 + 0.09e-9, abs=2e-12)
    assert edges[1][0] == pytest.approx(5e-9 + 0.09e-9, abs=2e-12)


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    rows = [[t, 2 * t, t, -t] for t in (0.0, 1.0, 2.0)]
    path.write_text("\n".join(" ".join(str(x) for x in row) for row in rows))
    waves = read_wrdata(path, ("a", "b"))
    assert list(waves["a"][1]) == [0.0, 2.0, 4.0]
    assert list(waves["b"][1]) == [0.0, -1.0, -2.0]


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n1 2 1\n",
    "0 1 0\n1 2 1\n",
    "0 1 0 nan\n1 2 1 3\n",
    "0 1 0 x\n1 2 1 3\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path, ("a", "b"))


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ("a",))
