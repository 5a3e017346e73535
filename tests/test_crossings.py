from pathlib import Path

import pytest

from anchron import crossings

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "crossings"


def write_config(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(f'''include = "{ROOT / 'signoff' / 'anchron.limits.toml'}"

[[corner]]
name = "cold"
process = "sf"
vdd = 1.08
temp = -40
params = {{ vddio = 3.6 }}

[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 125
params = {{ vddio = 3.0 }}
''')
    return config


def write_run(folder, bench, corner, status=0, logs=(), time="30.5 0.5 31.2", netlist="schematic"):
    base = folder / f"{bench}.{corner}"
    run = base / "spec" / bench / corner
    run.mkdir(parents=True)
    (base / "netlists").mkdir()
    (base / "netlists" / f"anchron_fine.{netlist}.spice").write_text("")
    for name, case in logs:
        (run / name).write_text((CASES / case).read_text())
    (folder / f"{bench}.{corner}.status").write_text(f"{status}\n")
    (folder / f"{bench}.{corner}.time").write_text(time + "\n")
    (folder / f"{bench}.{corner}.log").write_text("boundary: ngspice stopped\n")


def boundary_runs(tmp_path, hot_status=0):
    folder = tmp_path / "runs"
    write_run(folder, "boundary", "cold",
              logs=[("run.log", "boundary_run.log"), ("post.log", "boundary_inside.log")])
    hot = [] if hot_status else [("run.log", "boundary_run.log"), ("post.log", "boundary_outside.log")]
    write_run(folder, "boundary", "hot", status=hot_status, logs=hot,
              time="Command exited with non-zero status 1\n250.0 2.0 252.9" if hot_status else "90 1 92")
    return folder


def generate(tmp_path, folder, benches=("boundary",), later=()):
    output = tmp_path / "crossings.rst"
    argv = ["crossings", str(folder), "--config", str(write_config(tmp_path)),
            "--benches", *benches, "--corners", "cold", "hot", "--output", str(output)]
    if later:
        argv += ["--later", *later]
    status = crossings.main(argv)
    return status, output.read_text() if output.exists() else ""


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return {row[0]: row[1:] for row in rows}


def test_boundary_known_answer(tmp_path):
    status, text = generate(tmp_path, boundary_runs(tmp_path))
    assert status == 0
    rows = table_rows(text)
    assert rows["boundary.lsb_ps"][2:] == ["1.5 to 12 ps", "6.2 (met)", "12.4 (missed)"]
    assert rows["boundary.step_min_lsb"][2:] == ["at least 0.2 LSB", "0.9 (met)", "0.1 (missed)"]
    assert rows["boundary.step_max_lsb"][2:] == ["at most 1.8 LSB", "1.1 (met)", "2.5 (missed)"]
    assert rows["boundary.lag_t0_lsb"][2:] == ["", "0.3", "-0.25"]
    assert rows["boundary.rise_0_ps"][3:] == ["102", "102"]
    assert rows["boundary"] == ["31", "91"]
    assert "boundary.step_min_lsb at hot (0.1 LSB)" in text
    assert "boundary.step_min_lsb at cold" not in text
    assert "Every run finished." in text


def test_failed_run_is_shown(tmp_path):
    status, text = generate(tmp_path, boundary_runs(tmp_path, hot_status=1))
    assert status == 0
    rows = table_rows(text)
    assert rows["boundary.step_max_lsb"][3:] == ["1.1 (met)", "failed"]
    assert rows["boundary"] == ["31", "252"]
    assert "boundary at hot (exit 1: boundary: ngspice stopped)" in text


def test_bench_not_run_yet(tmp_path):
    status, text = generate(tmp_path, boundary_runs(tmp_path), later=["idle"])
    assert status == 0
    assert table_rows(text)["idle"][0] == "not run yet"


def test_extracted_netlist_is_named(tmp_path):
    folder = boundary_runs(tmp_path)
    (folder / "boundary.hot" / "netlists" / "anchron_fine.schematic.spice").rename(
        folder / "boundary.hot" / "netlists" / "anchron_fine.spice")
    rows = table_rows(generate(tmp_path, folder)[1])
    assert rows["boundary.lsb_ps"][1] == "extracted, schematic"


def test_missing_status_fails(tmp_path):
    folder = boundary_runs(tmp_path)
    (folder / "boundary.hot.status").unlink()
    assert generate(tmp_path, folder) == (1, "")


def test_garbled_time_fails(tmp_path):
    folder = boundary_runs(tmp_path)
    (folder / "boundary.cold.time").write_text("30.5 0.5\n")
    assert generate(tmp_path, folder) == (1, "")


def test_garbled_figure_in_a_passed_run_fails(tmp_path):
    folder = boundary_runs(tmp_path)
    post = folder / "boundary.cold" / "spec" / "boundary" / "cold" / "post.log"
    post.write_text(post.read_text().replace("step_max_lsb = 1.1", "step_max_lsb = 1.1.1"))
    assert generate(tmp_path, folder) == (1, "")


def test_missing_figure_in_a_passed_run_fails(tmp_path):
    folder = boundary_runs(tmp_path)
    (folder / "boundary.cold" / "spec" / "boundary" / "cold" / "post.log").unlink()
    assert generate(tmp_path, folder) == (1, "")


def test_unknown_corner_or_bench_fails(tmp_path):
    folder = boundary_runs(tmp_path)
    assert generate(tmp_path, folder, benches=("nobench",)) == (1, "")
    config = write_config(tmp_path)
    assert crossings.main(["crossings", str(folder), "--config", str(config),
                           "--benches", "boundary", "--corners", "cold", "warm"]) == 1


@pytest.mark.parametrize("value, expected", [(0.19, "missed"), (0.2, "met"), (1.8, "met"), (1.81, "missed"),
                                             (-1.0, "missed")])
def test_verdict_on_both_bounds(value, expected):
    assert crossings.verdict(value, {"min": 0.2, "max": 1.8}) == expected
