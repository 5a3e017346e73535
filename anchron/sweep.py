"""Whole-circuit sweep over the 64 codes: python3 -m anchron.sweep.

A command bench of signoff. Each code gets two periods of the pin, and the
second rising and falling edges are measured, because the first ones still
carry the operating point's charge on the disabled cells' inner nodes. The
codes are split over a few ngspice processes of one thread each, all on the
corner's header and netlist, and the delays land in sweep.csv in the run
folder.
"""

import os
import subprocess
import sys
from pathlib import Path

from anchron import figures as fig
from anchron.waves import MeasureError

CODES = range(64)
PROCESSES = 4

DECK = """Anchron sweep, codes {first} to {last}
.include {header}
.include {netlist}
.include {top}

.param code={first}
.csparam vmid={{vdd/2}}
.csparam vpad={{vddio/2}}

Vdd vdd 0 {{vdd}}
Vddio vddio 0 {{vddio}}
Vsource source 0 pulse(0 {{vdd}} 100p 50p 50p {high}n {period}n)
Rsource source in 50

Vc0 c0 0 {{vdd*(code-2*floor(code/2))}}
Vc1 c1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
Vc2 c2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
Vc3 c3 0 {{vdd*(floor(code/8)-2*floor(code/16))}}
Vc4 c4 0 {{vdd*(floor(code/16)-2*floor(code/32))}}
Vc5 c5 0 {{vdd*floor(code/32)}}
Vpin_en pin_en 0 {{vdd}}
Vring_en ring_en 0 0
Vpark_b park_b 0 {{vdd}}

Xdut in pad c0 c1 c2 c3 c4 c5 pin_en ring_en park_b ring_clk vdd 0 vddio 0 anchron
Cpad pad 0 5p

* block outputs start at their levels for a low input, as in the pin bench
.nodeset v(xdut.pin_buf)=0 v(xdut.line_in)=0 v(xdut.a_in)=0 v(xdut.b_in)={{vdd}}
+ v(xdut.t0)=0 v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0
+ v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.mux_out)={{vdd}} v(xdut.fine_out)={{vdd}}
+ v(xdut.out_p)=0 v(xdut.out_n)={{vddio}} v(pad)=0 v(ring_clk)={{vdd}}

.save v(in) v(pad)

.control
foreach code {codes}
  alterparam code = $code
  reset
  tran 20p {stop}n
  meas tran rise_{{$code}} trig v(in) val=$&vmid rise=2 targ v(pad) val=$&vpad rise=2
  meas tran fall_{{$code}} trig v(in) val=$&vmid fall=2 targ v(pad) val=$&vpad fall=2
  let rise_ps = rise_{{$code}} * 1e12
  let fall_ps = fall_{{$code}} * 1e12
  echo "rise_{{$code}}_ps = $&rise_ps"
  echo "fall_{{$code}}_ps = $&fall_ps"
end
.endc
.end
"""


def chunks(codes, count):
    codes = list(codes)
    size = -(-len(codes) // count)
    return [codes[index:index + size] for index in range(0, len(codes), size)]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"anchron.sweep: {missing} is not set", file=sys.stderr)
        return 2
    top = Path("cells/anchron.spice").resolve()

    # the pad must reach 90 % of vddio in each half period, so the period is
    # set from the slow corners' latency
    high, period = 3.5, 7.2
    stop = 2 * period
    runs = []
    for part in chunks(CODES, PROCESSES):
        deck = folder / f"sweep_{part[0]:02d}.sp"
        deck.write_text(DECK.format(
            first=part[0], last=part[-1], header=header, netlist=netlist,
            top=top, codes=" ".join(str(code) for code in part),
            high=high, period=period, stop=stop))
        log = open(folder / f"sweep_{part[0]:02d}.log", "w")
        runs.append((deck, log, subprocess.Popen(
            ["ngspice", "-b", deck.name], cwd=folder, stdout=log,
            stderr=subprocess.STDOUT)))

    failed = False
    text = ""
    for deck, log, process in runs:
        failed |= process.wait() != 0
        log.close()
        text += (folder / f"{deck.stem}.log").read_text(errors="replace")
    if failed:
        print("anchron.sweep: an ngspice run failed", file=sys.stderr)
        return 1

    try:
        delays = fig.code_delays(fig.read_figures(text), CODES)
        smallest = fig.smallest_step(delays)
    except MeasureError as error:
        print(f"anchron.sweep: {error}", file=sys.stderr)
        return 1
    with open(folder / "sweep.csv", "w") as table:
        table.write("code,delay_ps\n")
        for code in CODES:
            table.write(f"{code},{delays[code]:.3f}\n")
    print(f"min_step_ps = {smallest:.6g}")
    print(f"lsb_ps = {(delays[63] - delays[0]) / 63:.6g}")
    print(f"latency_ps = {delays[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
