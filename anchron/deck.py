"""A nominal bench deck on the corner's netlist with the fine line's fingers merged: python3 -m anchron.deck BENCH."""

import re
import subprocess
import sys
from pathlib import Path

from anchron import figures as fig
from anchron import fingers
from anchron import post
from anchron.bench import corner_inputs
from anchron.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "anchron.spice"
BENCHES = ("pin", "ring", "boundary", "idle")

# A stop in the control script prints 'simulation interrupted', and the operating point's
# Newton steps may warn of a singular matrix before gmin stepping converges; neither is an error.
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|^\s*sorry:", re.IGNORECASE)
TOP_LINE = re.compile(r"(?im)^\s*\.include\s+cells/anchron\.spice\s*$")


def compose(deck, header, netlist):
    """The deck's text with the corner's header and netlist in front of its circuit.

    The top cell's include, where the deck has one, moves after them.
    """
    lines = deck.splitlines()
    if not lines:
        raise MeasureError("the deck is empty")
    body = "\n".join(lines[1:])
    tops = TOP_LINE.findall(body)
    if len(tops) > 1:
        raise MeasureError("the deck includes the top cell twice")
    front = [f".include {header}", f".include {netlist}"]
    if tops:
        front.append(f".include {TOP}")
        body = TOP_LINE.sub("", body)
    return "\n".join([lines[0], *front, body]) + "\n"


def failures(text):
    """Error lines of an ngspice log."""
    return [line.strip() for line in text.splitlines() if ERRORS.search(line)]


def run(name, header, netlist, folder):
    """Run the bench at the corner and return its figures, the deck's and the post script's."""
    try:
        deck = (ROOT / "benches" / f"{name}.sp").read_text()
    except OSError as error:
        raise MeasureError(f"bench {name}: {error}") from None
    merged = fingers.nominal_netlist(header, netlist, folder)
    (Path(folder) / "run.sp").write_text(compose(deck, header, merged))
    with open(Path(folder) / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    text = (Path(folder) / "run.log").read_text(errors="replace")
    bad = failures(text)
    if code != 0 or bad:
        raise MeasureError(f"ngspice exit {code}: {'; '.join(bad[:3])}")
    return fig.read_figures(text) | post.BENCHES[name](folder)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m anchron.deck {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    inputs = corner_inputs()
    if inputs is None:
        print("anchron.deck: SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 2
    try:
        figures = run(argv[1], *inputs)
    except MeasureError as error:
        print(f"anchron.deck {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
