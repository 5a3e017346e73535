from pathlib import Path

import pytest

from anchron import fingers
from anchron.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def devices(text, cell):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
    end = lines.index(f".ends {cell}")
    return [found for found in map(fingers.device, lines[start + 1:end]) if found]


def test_suffixes():
    assert fingers.value("0.1045p") == pytest.approx(1.045e-13)
    assert fingers.value("3.3u") == pytest.approx(3.3e-6)
    assert fingers.value("57f") == pytest.approx(5.7e-14)
    assert fingers.value("2meg") == pytest.approx(2e6)
    assert fingers.value("1e-6") == pytest.approx(1e-6)
    with pytest.raises(MeasureError):
        fingers.value("0.3uu1")
    with pytest.raises(MeasureError):
        fingers.value("abc")


def test_fingers_in_both_orders_merge_with_mean_areas():
    text = fingers.merge_cell((CASES / "fingers_cell.spice").read_text(), "anchron_fine")
    merged = devices(text, "anchron_fine")
    assert len(merged) == 4
    name, drain, gate, source, bulk, model, parameters = merged[0]
    assert (name, drain, gate, source, bulk, model) == ("X0", "out", "in", "p1", "vdd", "sg13_lv_pmos")
    assert parameters["m"] == 2
    assert parameters["w"] == pytest.approx(0.55e-6)

    # X1 is entered source first, so its 0.3p is a drain area on p1, which is the source here
    assert parameters["ad"] == pytest.approx(0.1045e-12)
    assert parameters["as"] == pytest.approx((0.2e-12 + 0.3e-12) / 2)
    assert parameters["pd"] == pytest.approx(0.93e-6)
    assert parameters["ps"] == pytest.approx((1.2e-6 + 1.6e-6) / 2)


def test_other_widths_gates_and_cells_stay_apart():
    source = (CASES / "fingers_cell.spice").read_text()
    text = fingers.merge_cell(source, "anchron_fine")
    merged = devices(text, "anchron_fine")
    assert [entry[0] for entry in merged] == ["X0", "X2", "X3", "X4"]
    assert all("m" not in entry[6] for entry in merged[1:])
    assert devices(text, "other") == devices(source, "other")
    assert "C0 out vss 1.5f" in text


def test_total_width_and_area_are_kept():
    source = (CASES / "fingers_cell.spice").read_text()
    text = fingers.merge_cell(source, "anchron_fine")

    def totals(found):
        widths, areas = 0.0, 0.0
        for entry in found:
            count = entry[6].get("m", 1)
            widths += count * entry[6]["w"]
            areas += count * (entry[6]["ad"] + entry[6]["as"])
        return widths, areas

    assert totals(devices(text, "anchron_fine")) == pytest.approx(totals(devices(source, "anchron_fine")))


def test_missing_cell_and_garbled_device_fail():
    source = (CASES / "fingers_cell.spice").read_text()
    with pytest.raises(MeasureError):
        fingers.merge_cell(source, "anchron_coarse")
    with pytest.raises(MeasureError):
        fingers.merge_cell(source.replace("w=0.36u", "w=0.36uu1"), "anchron_fine")
    with pytest.raises(MeasureError):
        fingers.merge_cell(source.replace("ps=0.68u w=0.3u l=0.15u pre_layout=0\n.ends anchron_fine",
                                          "ps=0.68u w=0.3u l=0.15u m=2\n.ends anchron_fine"), "anchron_fine")
    with pytest.raises(MeasureError):
        fingers.merge_cell(source.replace(".ends anchron_fine", ""), "anchron_fine")


def test_mismatch_header_keeps_every_finger(tmp_path):
    netlist = CASES / "fingers_cell.spice"
    header = tmp_path / "header.spice"
    # the lines that sign-off writes for a mismatch sample, and for the nominal corner
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.temp 25\n")
    assert fingers.nominal_netlist(header, netlist, tmp_path) == netlist
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs_mismatch\n")
    assert fingers.nominal_netlist(header, netlist, tmp_path) == netlist
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 25\n")
    merged = fingers.nominal_netlist(header, netlist, tmp_path)
    assert merged.parent == tmp_path
    assert len(devices(merged.read_text(), "anchron_fine")) == 4
    with pytest.raises(MeasureError):
        fingers.nominal_netlist(header, tmp_path / "none.spice", tmp_path)
