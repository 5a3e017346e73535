"""Whole-circuit sweep over the 64 codes: python3 -m anchron.sweep.

A command bench of signoff. Each code gets two periods of the pin, and the
second rising and falling edges are measured, because the first ones still
carry the operating point's charge on the disabled cells' inner nodes. The
codes go in decks of a few codes to a pool of ngspice processes of one thread
each, all on the corner's header and netlist, and the delays land in
sweep.csv in the run folder. ANCHRON_PROCESSES caps the ngspice processes at
once.

The same pool makes the model's block runs and fit at the same corner, and
the model is held against every code and edge.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from anchron.bench import corner_inputs
from anchron import figures as fig
from anchron import fingers
from anchron import model
from anchron.waves import MeasureError

CODES = range(64)
PROCESSES = 5
CODES_PER_DECK = 4

DECK = """Anchron sweep, codes {first} to {last}
.include {header}
.include {netlist}
.include {top}

.param code={first}
.csparam vmid={{vdd/2}}
.csparam vpad={{vddio/2}}

Vdd vdd 0 {{vdd}}
Vddio vddio 0 {{vddio}}
Vsource source 0 pulse(0 {{vdd}} {start}n 50p 50p {high}n {period}n)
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
  tran {step}p {stop}n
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


def chunks(codes, size):
    codes = list(codes)
    return [codes[index:index + size] for index in range(0, len(codes), size)]


def sweep_deck(codes, header, netlist, top):
    """The deck of one process, over its codes in order."""
    return DECK.format(
        first=codes[0], last=codes[-1], header=header, netlist=netlist, top=top,
        codes=" ".join(str(code) for code in codes), start=model.PIN_START_NS,
        high=model.PIN_HIGH_NS, period=model.PIN_PERIOD_NS, stop=2 * model.PIN_PERIOD_NS,
        step=model.STEP_PS)


def main():
    inputs = corner_inputs()
    if inputs is None:
        print("anchron.sweep: SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 2
    header, netlist, folder = inputs
    started = model.child_cpu_s()
    processes = max(int(os.environ.get("ANCHRON_PROCESSES", PROCESSES)), 1)
    top = Path("cells/anchron.spice").resolve()
    try:
        netlist = fingers.nominal_netlist(header, netlist, folder)
    except MeasureError as error:
        print(f"anchron.sweep: {error}", file=sys.stderr)
        return 1

    # the pad must reach 90 % of vddio in each half period, so the period is
    # set from the slow corners' latency
    decks = [(f"sweep_{part[0]:02d}", sweep_deck(part, header, netlist, top))
             for part in chunks(CODES, CODES_PER_DECK)]

    # The block runs go first, and the small code decks fill every process once the fit
    # is done. Each job runs one ngspice at a time, so the pool caps the processes.
    with ThreadPoolExecutor(max_workers=processes) as pool:
        fitting = pool.submit(model.fit_corner, folder, header, netlist)
        runs = [pool.submit(model.run_decks, folder, [deck], 1) for deck in decks]
        try:
            for run in runs:
                run.result()
        except MeasureError as error:
            for run in runs:
                run.cancel()
            print(f"anchron.sweep: {error}", file=sys.stderr)
            return 1
        try:
            params, report = fitting.result()
        except MeasureError as error:
            print(f"anchron.sweep: model fit: {error}", file=sys.stderr)
            return 1

    text = "".join((folder / f"{name}.log").read_text(errors="replace") for name, _ in decks)
    try:
        figures = fig.read_figures(text)
        delays = fig.code_delays(figures, CODES)
        smallest = fig.smallest_step(delays)
        transistors = model.edge_delays(figures, CODES)
        model.write_parameters(folder / "anchron_params.txt", params)
        modelled = model.run_model(folder, folder / "anchron_params.txt")
        error, worst_code, worst_edge, lsb = model.model_error(modelled, transistors)
    except MeasureError as error:
        print(f"anchron.sweep: {error}", file=sys.stderr)
        return 1
    with open(folder / "sweep.csv", "w") as table:
        table.write("code,delay_ps,rise_ps,fall_ps,model_rise_ps,model_fall_ps\n")
        for code in CODES:
            table.write(f"{code},{delays[code]:.3f},{transistors[(code, 'rise')]:.3f},"
                        f"{transistors[(code, 'fall')]:.3f},{modelled[(code, 'rise')]:.3f},"
                        f"{modelled[(code, 'fall')]:.3f}\n")
    print(f"min_step_ps = {smallest:.6g}")
    print(f"lsb_ps = {lsb:.6g}")
    print(f"latency_ps = {delays[0]:.6g}")
    print(f"model_error_lsb = {error:.6g}")
    print(f"model_error_ps = {error * lsb:.6g}")
    print(f"model_error_code = {worst_code}")
    print(f"model_fit_residual_ps = {report['fit_residual_ps']:.6g}")
    print(f"cpu_s = {model.child_cpu_s() - started:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
