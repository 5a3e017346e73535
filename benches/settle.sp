Anchron settle bench: code changes while the input is still, between 200 MHz bursts into 5 pF
.include cells/anchron.spice

.param period=5n
.param edge=50p
.param gap=1n
.csparam vdd_cs={vdd}
.csparam vddio_cs={vddio}
.csparam period_cs={period}

* schedule: eleven segments of 45 ns from 1 ns, each a burst of six periods and a still
* input low. Each code change comes gap before a burst, 17.5 ns - gap after the last
* edge of the one before, which must have reached the pad. A change is followed by a
* burst at the new code and then by another burst at the same code, after the same
* pause, which gives the settled delays of the same edges.
* codes by burst: 0, 7, 7, 8, 8, 7, 7, 0, 0, 56, 56
.param start=1n
.param seg=45n
.csparam stop_cs={start + 11*seg}

* Every burst edge is measured, so the largest step stays at 10 ps throughout.
.param step=10p
.csparam step_cs={step}

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* pin through 50 ohm, one segment repeated
Vsource source 0 pwl(
+ 0 0 {edge} {vdd} {0.5*period} {vdd} {0.5*period+edge} 0
+ {1*period} 0 {1*period+edge} {vdd} {1.5*period} {vdd} {1.5*period+edge} 0
+ {2*period} 0 {2*period+edge} {vdd} {2.5*period} {vdd} {2.5*period+edge} 0
+ {3*period} 0 {3*period+edge} {vdd} {3.5*period} {vdd} {3.5*period+edge} 0
+ {4*period} 0 {4*period+edge} {vdd} {4.5*period} {vdd} {4.5*period+edge} 0
+ {5*period} 0 {5*period+edge} {vdd} {5.5*period} {vdd} {5.5*period+edge} 0
+ {seg} 0) r=0 td={start}
Rsource source in 50

* code pins, c0 first. Every bit has a point pair at every change, moving or not, so
* that each segment gets the same breakpoints.
Vc0 c0 0 pwl(0 0
+ {start+1*seg-gap} 0 {start+1*seg-gap+edge} {vdd} {start+2*seg-gap} {vdd} {start+2*seg-gap+edge} {vdd}
+ {start+3*seg-gap} {vdd} {start+3*seg-gap+edge} 0 {start+4*seg-gap} 0 {start+4*seg-gap+edge} 0
+ {start+5*seg-gap} 0 {start+5*seg-gap+edge} {vdd} {start+6*seg-gap} {vdd} {start+6*seg-gap+edge} {vdd}
+ {start+7*seg-gap} {vdd} {start+7*seg-gap+edge} 0 {start+8*seg-gap} 0 {start+8*seg-gap+edge} 0
+ {start+9*seg-gap} 0 {start+9*seg-gap+edge} 0 {start+10*seg-gap} 0 {start+10*seg-gap+edge} 0)
Vc1 c1 0 pwl(0 0
+ {start+1*seg-gap} 0 {start+1*seg-gap+edge} {vdd} {start+2*seg-gap} {vdd} {start+2*seg-gap+edge} {vdd}
+ {start+3*seg-gap} {vdd} {start+3*seg-gap+edge} 0 {start+4*seg-gap} 0 {start+4*seg-gap+edge} 0
+ {start+5*seg-gap} 0 {start+5*seg-gap+edge} {vdd} {start+6*seg-gap} {vdd} {start+6*seg-gap+edge} {vdd}
+ {start+7*seg-gap} {vdd} {start+7*seg-gap+edge} 0 {start+8*seg-gap} 0 {start+8*seg-gap+edge} 0
+ {start+9*seg-gap} 0 {start+9*seg-gap+edge} 0 {start+10*seg-gap} 0 {start+10*seg-gap+edge} 0)
Vc2 c2 0 pwl(0 0
+ {start+1*seg-gap} 0 {start+1*seg-gap+edge} {vdd} {start+2*seg-gap} {vdd} {start+2*seg-gap+edge} {vdd}
+ {start+3*seg-gap} {vdd} {start+3*seg-gap+edge} 0 {start+4*seg-gap} 0 {start+4*seg-gap+edge} 0
+ {start+5*seg-gap} 0 {start+5*seg-gap+edge} {vdd} {start+6*seg-gap} {vdd} {start+6*seg-gap+edge} {vdd}
+ {start+7*seg-gap} {vdd} {start+7*seg-gap+edge} 0 {start+8*seg-gap} 0 {start+8*seg-gap+edge} 0
+ {start+9*seg-gap} 0 {start+9*seg-gap+edge} 0 {start+10*seg-gap} 0 {start+10*seg-gap+edge} 0)
Vc3 c3 0 pwl(0 0
+ {start+1*seg-gap} 0 {start+1*seg-gap+edge} 0 {start+2*seg-gap} 0 {start+2*seg-gap+edge} 0
+ {start+3*seg-gap} 0 {start+3*seg-gap+edge} {vdd} {start+4*seg-gap} {vdd} {start+4*seg-gap+edge} {vdd}
+ {start+5*seg-gap} {vdd} {start+5*seg-gap+edge} 0 {start+6*seg-gap} 0 {start+6*seg-gap+edge} 0
+ {start+7*seg-gap} 0 {start+7*seg-gap+edge} 0 {start+8*seg-gap} 0 {start+8*seg-gap+edge} 0
+ {start+9*seg-gap} 0 {start+9*seg-gap+edge} {vdd} {start+10*seg-gap} {vdd} {start+10*seg-gap+edge} {vdd})
Vc4 c4 0 pwl(0 0
+ {start+1*seg-gap} 0 {start+1*seg-gap+edge} 0 {start+2*seg-gap} 0 {start+2*seg-gap+edge} 0
+ {start+3*seg-gap} 0 {start+3*seg-gap+edge} 0 {start+4*seg-gap} 0 {start+4*seg-gap+edge} 0
+ {start+5*seg-gap} 0 {start+5*seg-gap+edge} 0 {start+6*seg-gap} 0 {start+6*seg-gap+edge} 0
+ {start+7*seg-gap} 0 {start+7*seg-gap+edge} 0 {start+8*seg-gap} 0 {start+8*seg-gap+edge} 0
+ {start+9*seg-gap} 0 {start+9*seg-gap+edge} {vdd} {start+10*seg-gap} {vdd} {start+10*seg-gap+edge} {vdd})
Vc5 c5 0 pwl(0 0
+ {start+1*seg-gap} 0 {start+1*seg-gap+edge} 0 {start+2*seg-gap} 0 {start+2*seg-gap+edge} 0
+ {start+3*seg-gap} 0 {start+3*seg-gap+edge} 0 {start+4*seg-gap} 0 {start+4*seg-gap+edge} 0
+ {start+5*seg-gap} 0 {start+5*seg-gap+edge} 0 {start+6*seg-gap} 0 {start+6*seg-gap+edge} 0
+ {start+7*seg-gap} 0 {start+7*seg-gap+edge} 0 {start+8*seg-gap} 0 {start+8*seg-gap+edge} 0
+ {start+9*seg-gap} 0 {start+9*seg-gap+edge} {vdd} {start+10*seg-gap} {vdd} {start+10*seg-gap+edge} {vdd})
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

.save v(in) v(pad) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)

.control
echo "vdd_v = $&vdd_cs"
echo "vddio_v = $&vddio_cs"
let period_ns = period_cs * 1e9
echo "period_ns = $&period_ns"
tran $&step_cs $&stop_cs
wrdata settle.txt v(in) v(pad) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.endc
.end
