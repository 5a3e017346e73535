Anchron idle bench: first pad edge after 200 ns idle low and high against settled edges, codes 0, 56 and 63
.include cells/anchron.spice

.param code=0
.param period=5n
.param idle=200n
.param edge=50p
.csparam vdd_cs={vdd}
.csparam vddio_cs={vddio}
.csparam period_cs={period}
.csparam idle_cs={idle}

* schedule: five periods from 1 ns, idle low, five periods and a rising edge, idle high,
* then one falling and one rising edge
.param start=1n
.param burst_b={start + 4.5*period + idle}
.param burst_c={burst_b + 5*period + idle}
.csparam settle_stop_cs={start + 7*period}
.csparam stop_cs={burst_c + 3*period}

* The largest step is 10 ps but for the middle of each idle, from 2.5 periods after the
* last edge to 1.5 periods before the next, half a period beyond the window in which the
* post script checks the step. With 20 ps the first edge after an idle scattered by 0.7 ps
* against a settled one, from the step control alone.
* A stop lands on its time, which ngspice makes a breakpoint, and the run halts one shorter
* step later, so the fine steps resume 6.75 ns before a burst.
.param step=10p
.csparam step_cs={step}
.param long_step=1
.csparam long_step_cs={long_step}
.param wake={1.5*period}
.csparam quiet_a_cs={start + 7*period}
.csparam wake_b_cs={burst_b - wake}
.csparam quiet_b_cs={burst_b + 7.5*period}
.csparam wake_c_cs={burst_c - wake}

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* pin through 50 ohm
Vsource source 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+0.5*period} {vdd} {start+0.5*period+edge} 0
+ {start+1*period} 0 {start+1*period+edge} {vdd} {start+1.5*period} {vdd} {start+1.5*period+edge} 0
+ {start+2*period} 0 {start+2*period+edge} {vdd} {start+2.5*period} {vdd} {start+2.5*period+edge} 0
+ {start+3*period} 0 {start+3*period+edge} {vdd} {start+3.5*period} {vdd} {start+3.5*period+edge} 0
+ {start+4*period} 0 {start+4*period+edge} {vdd} {start+4.5*period} {vdd} {start+4.5*period+edge} 0
+ {burst_b} 0 {burst_b+edge} {vdd} {burst_b+0.5*period} {vdd} {burst_b+0.5*period+edge} 0
+ {burst_b+1*period} 0 {burst_b+1*period+edge} {vdd} {burst_b+1.5*period} {vdd} {burst_b+1.5*period+edge} 0
+ {burst_b+2*period} 0 {burst_b+2*period+edge} {vdd} {burst_b+2.5*period} {vdd} {burst_b+2.5*period+edge} 0
+ {burst_b+3*period} 0 {burst_b+3*period+edge} {vdd} {burst_b+3.5*period} {vdd} {burst_b+3.5*period+edge} 0
+ {burst_b+4*period} 0 {burst_b+4*period+edge} {vdd} {burst_b+4.5*period} {vdd} {burst_b+4.5*period+edge} 0
+ {burst_b+5*period} 0 {burst_b+5*period+edge} {vdd}
+ {burst_c} {vdd} {burst_c+edge} 0 {burst_c+0.5*period} 0 {burst_c+0.5*period+edge} {vdd})
Rsource source in 50

* static code and mode pins
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*floor(code/32)}
Vpin_en pin_en 0 {vdd}
Vring_en ring_en 0 0
Vpark_b park_b 0 {vdd}

Xdut in pad c0 c1 c2 c3 c4 c5 pin_en ring_en park_b ring_clk vdd 0 vddio 0 anchron

* Newton's iteration from 0 V through some sixty high-gain stages failed at some corners
* and codes. Each block output starts at its level for a low input, which holds at t = 0.
.nodeset v(xdut.pin_buf)=0 v(xdut.line_in)=0 v(xdut.a_in)=0 v(xdut.b_in)={vdd}
+ v(xdut.t0)=0 v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0
+ v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.mux_out)={vdd} v(xdut.fine_out)={vdd}
+ v(xdut.out_p)=0 v(xdut.out_n)={vddio} v(pad)=0 v(ring_clk)={vdd}
Cpad pad 0 5p

.save v(in) v(pad)

.control
echo "vdd_v = $&vdd_cs"
echo "vddio_v = $&vddio_cs"
let period_ns = period_cs * 1e9
let idle_ns = idle_cs * 1e9
echo "period_ns = $&period_ns"
echo "idle_ns = $&idle_ns"

foreach code 0 56 63 7
  alterparam code = $code
  reset
  if $code = 7
    * the settled edges of code 7 give the LSB
    tran $&step_cs $&settle_stop_cs
  else
    if long_step_cs
      * ngspice takes (tstop - tstart)/50 as its largest step under nostepsizelimit,
      * and sets the largest step anew on each resume
      stop when time > $&quiet_a_cs
      tran $&step_cs $&stop_cs
      delete all
      set nostepsizelimit
      stop when time > $&wake_b_cs
      resume
      delete all
      unset nostepsizelimit
      stop when time > $&quiet_b_cs
      resume
      delete all
      set nostepsizelimit
      stop when time > $&wake_c_cs
      resume
      delete all
      unset nostepsizelimit
      resume
    else
      tran $&step_cs $&stop_cs
    end
  end
  wrdata idle_{$code}.txt v(in) v(pad)
  destroy
end
.endc
.end
