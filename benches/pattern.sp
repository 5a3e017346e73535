Anchron pattern bench: PRBS7 through the whole circuit into 5 pF, pad delay against the pulse before each edge
.include cells/anchron.spice

.param code=36
.param run_code=0
.param bit=2.5n
.param period=5n
.param edge=50p
.csparam vdd_cs={vdd}
.csparam vddio_cs={vddio}
.csparam code_cs={code}
.csparam bit_cs={bit}
.csparam period_cs={period}

* schedule: five 200 MHz periods from 1 ns, then the last 16 bits of the PRBS7
* period and the whole period, 127 bits, from pstart
.param start=1n
.param pstart={start + 5*period}
.csparam pstart_cs={pstart}
.csparam lsb_stop_cs={start + 7*period}
.csparam stop_cs={pstart + 143*bit + 5n}

* Every edge of the pattern is measured, so the largest step stays at 10 ps throughout
* (see the idle bench for 20 ps).
.param step=10p
.csparam step_cs={step}

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* pin through 50 ohm: square periods, then PRBS7 (x^7 + x^6 + 1, seed all ones),
* one input edge a line from pstart
Vsource source 0 pwl(0 0
+ {start} 0 {start+edge} {vdd} {start+0.5*period} {vdd} {start+0.5*period+edge} 0
+ {start+1*period} 0 {start+1*period+edge} {vdd} {start+1.5*period} {vdd} {start+1.5*period+edge} 0
+ {start+2*period} 0 {start+2*period+edge} {vdd} {start+2.5*period} {vdd} {start+2.5*period+edge} 0
+ {start+3*period} 0 {start+3*period+edge} {vdd} {start+3.5*period} {vdd} {start+3.5*period+edge} 0
+ {start+4*period} 0 {start+4*period+edge} {vdd} {start+4.5*period} {vdd} {start+4.5*period+edge} 0
+ {pstart+0*bit} 0 {pstart+0*bit+edge} {vdd}
+ {pstart+1*bit} {vdd} {pstart+1*bit+edge} 0
+ {pstart+3*bit} 0 {pstart+3*bit+edge} {vdd}
+ {pstart+4*bit} {vdd} {pstart+4*bit+edge} 0
+ {pstart+5*bit} 0 {pstart+5*bit+edge} {vdd}
+ {pstart+6*bit} {vdd} {pstart+6*bit+edge} 0
+ {pstart+7*bit} 0 {pstart+7*bit+edge} {vdd}
+ {pstart+8*bit} {vdd} {pstart+8*bit+edge} 0
+ {pstart+9*bit} 0 {pstart+9*bit+edge} {vdd}
+ {pstart+16*bit} {vdd} {pstart+16*bit+edge} 0
+ {pstart+22*bit} 0 {pstart+22*bit+edge} {vdd}
+ {pstart+23*bit} {vdd} {pstart+23*bit+edge} 0
+ {pstart+28*bit} 0 {pstart+28*bit+edge} {vdd}
+ {pstart+30*bit} {vdd} {pstart+30*bit+edge} 0
+ {pstart+34*bit} 0 {pstart+34*bit+edge} {vdd}
+ {pstart+35*bit} {vdd} {pstart+35*bit+edge} 0
+ {pstart+36*bit} 0 {pstart+36*bit+edge} {vdd}
+ {pstart+37*bit} {vdd} {pstart+37*bit+edge} 0
+ {pstart+40*bit} 0 {pstart+40*bit+edge} {vdd}
+ {pstart+44*bit} {vdd} {pstart+44*bit+edge} 0
+ {pstart+46*bit} 0 {pstart+46*bit+edge} {vdd}
+ {pstart+47*bit} {vdd} {pstart+47*bit+edge} 0
+ {pstart+50*bit} 0 {pstart+50*bit+edge} {vdd}
+ {pstart+51*bit} {vdd} {pstart+51*bit+edge} 0
+ {pstart+52*bit} 0 {pstart+52*bit+edge} {vdd}
+ {pstart+54*bit} {vdd} {pstart+54*bit+edge} 0
+ {pstart+56*bit} 0 {pstart+56*bit+edge} {vdd}
+ {pstart+59*bit} {vdd} {pstart+59*bit+edge} 0
+ {pstart+60*bit} 0 {pstart+60*bit+edge} {vdd}
+ {pstart+61*bit} {vdd} {pstart+61*bit+edge} 0
+ {pstart+62*bit} 0 {pstart+62*bit+edge} {vdd}
+ {pstart+63*bit} {vdd} {pstart+63*bit+edge} 0
+ {pstart+65*bit} 0 {pstart+65*bit+edge} {vdd}
+ {pstart+70*bit} {vdd} {pstart+70*bit+edge} 0
+ {pstart+71*bit} 0 {pstart+71*bit+edge} {vdd}
+ {pstart+72*bit} {vdd} {pstart+72*bit+edge} 0
+ {pstart+76*bit} 0 {pstart+76*bit+edge} {vdd}
+ {pstart+79*bit} {vdd} {pstart+79*bit+edge} 0
+ {pstart+82*bit} 0 {pstart+82*bit+edge} {vdd}
+ {pstart+83*bit} {vdd} {pstart+83*bit+edge} 0
+ {pstart+85*bit} 0 {pstart+85*bit+edge} {vdd}
+ {pstart+86*bit} {vdd} {pstart+86*bit+edge} 0
+ {pstart+88*bit} 0 {pstart+88*bit+edge} {vdd}
+ {pstart+90*bit} {vdd} {pstart+90*bit+edge} 0
+ {pstart+91*bit} 0 {pstart+91*bit+edge} {vdd}
+ {pstart+93*bit} {vdd} {pstart+93*bit+edge} 0
+ {pstart+94*bit} 0 {pstart+94*bit+edge} {vdd}
+ {pstart+95*bit} {vdd} {pstart+95*bit+edge} 0
+ {pstart+96*bit} 0 {pstart+96*bit+edge} {vdd}
+ {pstart+98*bit} {vdd} {pstart+98*bit+edge} 0
+ {pstart+99*bit} 0 {pstart+99*bit+edge} {vdd}
+ {pstart+103*bit} {vdd} {pstart+103*bit+edge} 0
+ {pstart+104*bit} 0 {pstart+104*bit+edge} {vdd}
+ {pstart+106*bit} {vdd} {pstart+106*bit+edge} 0
+ {pstart+109*bit} 0 {pstart+109*bit+edge} {vdd}
+ {pstart+111*bit} {vdd} {pstart+111*bit+edge} 0
+ {pstart+112*bit} 0 {pstart+112*bit+edge} {vdd}
+ {pstart+113*bit} {vdd} {pstart+113*bit+edge} 0
+ {pstart+115*bit} 0 {pstart+115*bit+edge} {vdd}
+ {pstart+116*bit} {vdd} {pstart+116*bit+edge} 0
+ {pstart+117*bit} 0 {pstart+117*bit+edge} {vdd}
+ {pstart+120*bit} {vdd} {pstart+120*bit+edge} 0
+ {pstart+121*bit} 0 {pstart+121*bit+edge} {vdd}
+ {pstart+124*bit} {vdd} {pstart+124*bit+edge} 0
+ {pstart+126*bit} 0 {pstart+126*bit+edge} {vdd}
+ {pstart+128*bit} {vdd} {pstart+128*bit+edge} 0
+ {pstart+130*bit} 0 {pstart+130*bit+edge} {vdd}
+ {pstart+131*bit} {vdd} {pstart+131*bit+edge} 0
+ {pstart+132*bit} 0 {pstart+132*bit+edge} {vdd}
+ {pstart+133*bit} {vdd} {pstart+133*bit+edge} 0
+ {pstart+134*bit} 0 {pstart+134*bit+edge} {vdd}
+ {pstart+135*bit} {vdd} {pstart+135*bit+edge} 0
+ {pstart+136*bit} 0 {pstart+136*bit+edge} {vdd})
Rsource source in 50

* static code and mode pins
Vc0 c0 0 {vdd*(run_code-2*floor(run_code/2))}
Vc1 c1 0 {vdd*(floor(run_code/2)-2*floor(run_code/4))}
Vc2 c2 0 {vdd*(floor(run_code/4)-2*floor(run_code/8))}
Vc3 c3 0 {vdd*(floor(run_code/8)-2*floor(run_code/16))}
Vc4 c4 0 {vdd*(floor(run_code/16)-2*floor(run_code/32))}
Vc5 c5 0 {vdd*floor(run_code/32)}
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
echo "code = $&code_cs"
let bit_ns = bit_cs * 1e9
let period_ns = period_cs * 1e9
let pstart_ns = pstart_cs * 1e9
echo "bit_ns = $&bit_ns"
echo "period_ns = $&period_ns"
echo "pstart_ns = $&pstart_ns"

* codes 0 and 7 through the square periods alone give the LSB
foreach lsb_code 0 7
  alterparam run_code = $lsb_code
  reset
  tran $&step_cs $&lsb_stop_cs
  wrdata pattern_lsb_{$lsb_code}.txt v(in) v(pad)
  destroy
end

alterparam run_code = $&code_cs
reset
tran $&step_cs $&stop_cs
wrdata pattern.txt v(in) v(pad)
.endc
.end
