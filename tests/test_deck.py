import pytest

from anchron import deck
from anchron import post
from anchron.waves import MeasureError

RING = """Anchron ring bench
.include cells/anchron.spice

Vdd vdd 0 {vdd}
Xdut in pad vdd 0 anchron
.end
"""

BOUNDARY = """Anchron boundary bench
.param code=0
Xfine mux_out fine_out c0 c1 c2 vdd 0 anchron_fine
.end
"""


def test_header_and_netlist_go_before_the_top_cell():
    lines = deck.compose(RING, "/run/header.spice", "/run/merged.spice").splitlines()
    assert lines[0] == "Anchron ring bench"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/merged.spice"]
    assert lines[3] == f".include {deck.TOP}"
    assert ".include cells/anchron.spice" not in lines
    assert "Xdut in pad vdd 0 anchron" in lines


def test_deck_without_top_cell_gets_header_and_netlist_only():
    lines = deck.compose(BOUNDARY, "h.spice", "n.spice").splitlines()
    assert lines[:3] == ["Anchron boundary bench", ".include h.spice", ".include n.spice"]
    assert not any(str(deck.TOP) in line for line in lines)
    assert lines[3] == ".param code=0"


def test_top_cell_twice_or_empty_deck_fails():
    with pytest.raises(MeasureError):
        deck.compose(RING + ".include cells/anchron.spice\n", "h", "n")
    with pytest.raises(MeasureError):
        deck.compose("", "h", "n")


def test_errors_of_a_log_but_not_its_stops():
    log = """Warning: singular matrix:  check node n.xls.xmdn.nsg13_hv_nmos#SI
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
152: condition met: stop  when v(out_p) > 2.97
tran simulation interrupted
doAnalyses: pause requested
rise_8_ps = 1333.48
Error: no such vector v(ring_en)
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "pad"
"""
    assert deck.failures(log) == [
        "Error: no such vector v(ring_en)",
        'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "pad"']
    assert deck.failures("rise_8_ps = 1333.48\nsimulation interrupted\n") == []


def test_every_bench_has_a_post_script():
    assert set(deck.BENCHES) <= set(post.BENCHES)


def test_unknown_bench_or_missing_corner_is_a_usage_error(monkeypatch, capsys):
    assert deck.main(["deck", "fine"]) == 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert deck.main(["deck", "pin"]) == 2
    assert "not set" in capsys.readouterr().err
