import re
import subprocess
import sys

import pytest

from anchron import model
from anchron import sweep


def tran_step(deck):
    steps = re.findall(r"^\s*tran (\S+)p ", deck, re.MULTILINE)
    assert len(steps) == 1, steps
    return float(steps[0])


def test_decks_cover_every_code_once_in_order():
    parts = sweep.chunks(sweep.CODES, sweep.CODES_PER_DECK)
    assert [code for part in parts for code in part] == list(range(64))
    assert sweep.chunks(range(10), 4) == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9]]


def test_deck_runs_its_codes():
    deck = sweep.sweep_deck([12, 13, 14, 15], "h.spice", "n.spice", "top.spice")
    assert deck.splitlines()[0] == "Anchron sweep, codes 12 to 15"
    assert "foreach code 12 13 14 15\n" in deck
    assert ".param code=12\n" in deck


def test_sweep_and_fit_share_the_time_step():
    # the model error compares absolute delays, which move with the step
    step = tran_step(sweep.sweep_deck([0], "h.spice", "n.spice", "top.spice"))
    assert step == model.STEP_PS == 10
    assert tran_step(model.tap_deck("h.spice", "n.spice")) == step


def test_child_cpu_counts_an_ended_child():
    burn = ("import time\n"
            "start = time.process_time()\n"
            "while time.process_time() - start < 0.4:\n"
            "    pass\n")
    before = model.child_cpu_s()
    subprocess.run([sys.executable, "-c", burn], check=True)
    assert 0.4 <= model.child_cpu_s() - before < 0.6


def test_child_cpu_leaves_out_a_sleeping_child():
    before = model.child_cpu_s()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(0.4)"], check=True)
    assert model.child_cpu_s() - before < 0.2
