Anchron pin bench: whole circuit at 200 MHz into 5 pF, codes 0, 7, 56 and 63
.include cells/anchron.spice

.param code=0
.param period=5n
.csparam vmid={vdd/2}
.csparam vdd_cs={vdd}
.csparam vddio_cs={vddio}
.csparam period_cs={period}
.csparam pad_low={0.1*vddio}
.csparam last_crossed={1n+4*period}

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* 200 MHz square wave through 50 ohm, four pulses
* A pin edge is judged only when two periods after it are on record, so the edges from
* 21 ns on were never judged. Every judged edge keeps the edges before it and the one
* in flight behind it.
Vsource source 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period} 4)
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

* pad: 5 pF and the bond wire's few pF of estimate are lumped into one load
Cpad pad 0 5p

.save v(in) v(pad) i(Vdd) i(Vddio) v(xdut.xdriver.gp) v(xdut.xdriver.gn)

.control
echo "vdd_v = $&vdd_cs"
echo "vddio_v = $&vddio_cs"
let period_ns = period_cs * 1e9
echo "period_ns = $&period_ns"
foreach code 0 7 56 63
  alterparam code = $code
  reset

  * Once the last pad edge has settled the circuit rests, so the step may grow for the
  * rest of the record (ngspice reads its largest step anew on each resume). The first
  * stop comes after the last measured pad edge has crossed its middle (20.8 ns at
  * most, ss_hot), because a pause moves the later steps slightly.
  stop when time > $&last_crossed
  tran 20p 27n
  delete all
  stop when v(pad) lt $&pad_low
  resume
  delete all
  set nostepsizelimit
  resume
  unset nostepsizelimit

  wrdata pin_{$code}.txt v(in) v(pad) v(xdut.xdriver.gp) v(xdut.xdriver.gn)

  * power over two whole periods after the first
  meas tran icore_{$code} avg i(Vdd) from=6n to=16n
  meas tran iio_{$code} avg i(Vddio) from=6n to=16n
  let core = -icore_{$code} * vdd_cs * 1e3
  let io = -iio_{$code} * vddio_cs * 1e3
  echo "core_{$code}_mw = $&core"
  echo "io_{$code}_mw = $&io"
end
.endc
.end
