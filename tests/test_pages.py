from pathlib import Path

import pytest

from anchron import pages

ROOT = Path(__file__).parents[1]
CONFIG = ROOT / "benches" / "pattern.toml"


def write_run(folder, bench, corner, setting, figures, status=0, case=None):
    label = f"{bench}.{corner}.{setting}"
    base = folder / label
    run = base / "spec" / bench / (case or f"{corner}_{setting}")
    run.mkdir(parents=True)
    (base / "netlists").mkdir()
    (base / "netlists" / "anchron_fine.spice").write_text("")
    (base / "netlists" / "anchron_ls.schematic.spice").write_text("")
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / f"{label}.status").write_text(f"{status}\n")
    (folder / f"{label}.time").write_text("100.5 0.5 101.2\n")
    (folder / f"{label}.log").write_text("SIGNOFF done\n")
    name, value = setting.split("_", 1)
    (folder / f"{label}.command").write_text(
        f"signoff sim benches/pattern.toml {bench} --corner {corner} --at {name}={value} -j 1\n")


def pattern_figures(bit, errors=0, rise=3.0, fall=1.5, lsb=10.0):
    figures = {"code": 36, "bit_ns": bit, "lsb_ps": lsb, "errors": errors, "edges": 64}
    if errors:
        return figures
    for prefix, spread, longest in (("rise", rise, 6), ("fall", fall, 7)):
        figures |= {f"{prefix}_spread_ps": spread, f"{prefix}_spread_lsb": spread / lsb,
                    f"{prefix}_delay_ns": 4.5}
        for bits in list(range(1, 6)) + [longest]:
            figures |= {f"{prefix}_after_{bits}_edges": 2 ** max(0, 5 - bits),
                        f"{prefix}_after_{bits}_offset_ps": -spread if bits == 1 else 0.0,
                        f"{prefix}_after_{bits}_spread_ps": 0.01 * bits}
    return figures


def generate(folder, bench="pattern"):
    output = folder / "page.rst"
    status = pages.main(["pages", bench, str(folder), "--config", str(CONFIG),
                         "--output", str(output)])
    return status, output.read_text() if output.exists() else ""


def table_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def pattern_runs(tmp_path, short_errors=(0, 2)):
    write_run(tmp_path, "pattern", "tt", "code_36", pattern_figures(2.5, rise=0.5, fall=0.4),
              case="tt_code_36.0")
    write_run(tmp_path, "pattern", "ss_hot", "code_36", pattern_figures(2.5, lsb=11.0),
              case="ss_hot_code_36.0")
    write_run(tmp_path, "pattern", "ss_hot", "bit_2000p",
              pattern_figures(2.0, errors=short_errors[0], rise=6.6, lsb=11.0))
    write_run(tmp_path, "pattern", "ss_hot", "bit_1000p",
              pattern_figures(1.0, errors=short_errors[1], lsb=11.0))
    return tmp_path


def test_pattern_page_known_answer(tmp_path):
    status, text = generate(pattern_runs(tmp_path))
    assert status == 0
    rows = table_rows(text)
    by_name = {row[0]: row[1:] for row in rows}
    # corners in the configuration's order
    assert rows[0] == ["figure", "tt", "ss_hot"]
    assert by_name["rising spread (ps)"] == ["0.50", "3.00"]
    assert by_name["falling spread (LSB)"] == ["0.040", "0.136"]
    assert by_name["rising after 1 bit low, 16 edges, offset (spread) in ps"] == [
        "-0.50 (0.01)", "-3.00 (0.01)"]
    assert "falling after 7 bits high, 1 edge, offset (spread) in ps" in by_name
    assert by_name["2.50"] == ["0", "3.00 (0.273)", "1.50 (0.136)"]
    assert by_name["2.00"] == ["0", "6.60 (0.600)", "1.50 (0.136)"]
    assert by_name["1.00"] == ["2", "", ""]
    assert "every longer one, is 2.00 ns." in text
    assert "fine line extracted, other blocks schematic" in text
    assert "signoff sim benches/pattern.toml pattern --corner ss_hot --at bit=1000p -j 1" in text


def test_shortest_bit_needs_every_longer_one(tmp_path):
    # 1.0 ns passes but 2.0 ns does not, so 2.5 ns is the shortest that holds
    status, text = generate(pattern_runs(tmp_path, short_errors=(4, 0)))
    assert status == 0
    assert "every longer one, is 2.50 ns." in text


def test_failed_run_is_shown(tmp_path):
    pattern_runs(tmp_path)
    (tmp_path / "pattern.ss_hot.bit_1000p.status").write_text("1\n")
    (tmp_path / "pattern.ss_hot.bit_1000p" / "spec" / "pattern" / "ss_hot_bit_1000p"
     / "post.log").write_text("")
    status, text = generate(tmp_path)
    assert status == 0
    assert "Failed runs: signoff sim" in text
    by_name = {row[0]: row[1:] for row in table_rows(text)}
    assert by_name["1.00"][0] == "failed"


def test_missing_command_fails(tmp_path):
    pattern_runs(tmp_path)
    (tmp_path / "pattern.tt.code_36.command").unlink()
    assert generate(tmp_path)[0] == 1


def test_missing_figure_of_a_passed_run_fails(tmp_path):
    pattern_runs(tmp_path)
    (tmp_path / "pattern.tt.code_36" / "spec" / "pattern" / "tt_code_36.0"
     / "post.log").write_text("code = 36\n")
    assert generate(tmp_path)[0] == 1


def test_no_runs_fail(tmp_path):
    assert generate(tmp_path)[0] == 1


def settle_figures(gap, first, later, lsb=10.0):
    """first and later: errors in ps of the first and second edge of each sense."""
    figures = {"lsb_ps": lsb}
    for old, new in pages.CHANGES:
        name = f"{old}_{new}"
        figures[f"gap_{name}_ns"] = gap
        for edge, offset in (("rise", 0.0), ("fall", 2.5)):
            figures[f"first_error_{name}_{edge}_ps"] = first
            for number, error in enumerate((first, later, 0.0), 1):
                figures[f"time_{name}_{edge}_{number}_ns"] = gap + offset + 5 * (number - 1)
                figures[f"error_{name}_{edge}_{number}_ps"] = error
            loose = gap + offset + (5 if abs(first) > 0.1 * lsb else 0)
            figures[f"settle_{name}_{edge}_ns"] = loose
            figures[f"settle_tight_{name}_{edge}_ns"] = gap + offset + 5
    return figures


def test_settle_page_bounds_from_every_gap(tmp_path):
    write_run(tmp_path, "settle", "ss_hot", "gap_1000p", settle_figures(1.0, -13.0, 0.02))
    write_run(tmp_path, "settle", "ss_hot", "gap_3000p", settle_figures(3.0, 0.04, 0.0))
    write_run(tmp_path, "settle", "ss_hot", "gap_2000p", settle_figures(2.0, -0.5, 0.0))
    status, text = generate(tmp_path, "settle")
    assert status == 0
    rows = {tuple(row[:3]): row[3:] for row in table_rows(text) if len(row) == 9}
    assert rows["ss_hot", "1.00", "0 to 7"][:3] == ["-13.00", "-13.00", "6.00"]
    assert rows["ss_hot", "2.00", "7 to 0"][:2] == ["-0.50", "-0.50"]
    bounds = {tuple(row[:2]): row[2:] for row in table_rows(text) if len(row) == 6}
    # first edges only: to 0.1 LSB (1 ps) the 1 ns run is out, to 0.05 ps the 2 ns run too
    assert bounds["ss_hot", "0 to 7"] == ["1.0 to 2.0", "3.5 to 4.5", "2.0 to 3.0", "4.5 to 5.5"]
    assert "10.00 ps at ss_hot" in text


def test_settle_page_unsettled_first_edge(tmp_path):
    write_run(tmp_path, "settle", "ss_hot", "gap_1000p", settle_figures(1.0, -13.0, 0.02))
    write_run(tmp_path, "settle", "ss_hot", "gap_2000p", settle_figures(2.0, -5.0, 0.0))
    status, text = generate(tmp_path, "settle")
    assert status == 0
    bounds = {tuple(row[:2]): row[2:] for row in table_rows(text) if len(row) == 6}
    assert bounds["ss_hot", "0 to 7"][0] == "over 2.0"
    assert bounds["ss_hot", "0 to 7"][1] == "over 4.5"
