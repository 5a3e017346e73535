Anchron ring bench: self-test entered from code 0 with the pin toggling, periods at codes 56 and 63
.include cells/anchron.spice

.csparam vmid={vdd/2}
.csparam vpad={vddio/2}
.csparam vdd_cs={vdd}
.csparam vddio_cs={vddio}

* supplies
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* pin: a warm-up period and a measured period at code 56, the same at code 63,
* then 200 MHz from code 0, held high from 73 ns
Vsource source 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0
+ 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0
+ 43n 0 43.05n {vdd} 45.5n {vdd} 45.55n 0 48n 0 48.05n {vdd} 50.5n {vdd} 50.55n 0
+ 53n 0 53.05n {vdd} 55.5n {vdd} 55.55n 0 58n 0 58.05n {vdd} 60.5n {vdd} 60.55n 0
+ 63n 0 63.05n {vdd} 65.5n {vdd} 65.55n 0 68n 0 68.05n {vdd} 70.5n {vdd} 70.55n 0
+ 73n 0 73.05n {vdd})
Rsource source in 50

* self-test sequence
* pin_en and park_b low at 61.3 ns while the pin toggles; coarse 7 at 71.3 ns;
* ring on at 81.3 ns; fine 7 at 131.3 ns; ring off at 181.3 ns; code 0 at 191.3 ns;
* pin_en high at 201.3 ns and park_b high two 50 MHz reference cycles later
* Each ring window holds at least six periods at ss_cold (P7 near 7 ns), so that four
* remain after the two that settle.
Vpin_en pin_en 0 pwl(0 {vdd} 61.3n {vdd} 61.4n 0 201.3n 0 201.4n {vdd})
Vpark_b park_b 0 pwl(0 {vdd} 61.3n {vdd} 61.4n 0 241.3n 0 241.4n {vdd})
Vring_en ring_en 0 pwl(0 0 81.3n 0 81.4n {vdd} 181.3n {vdd} 181.4n 0)
* Each code pin has a source of its own. Code pins tied through 0 V sources made the
* operating point of the same circuit fail in another deck.
Vc0 c0 0 pwl(0 0 21n 0 21.1n {vdd} 42n {vdd} 42.1n 0 131.3n 0 131.4n {vdd} 191.3n {vdd} 191.4n 0)
Vc1 c1 0 pwl(0 0 21n 0 21.1n {vdd} 42n {vdd} 42.1n 0 131.3n 0 131.4n {vdd} 191.3n {vdd} 191.4n 0)
Vc2 c2 0 pwl(0 0 21n 0 21.1n {vdd} 42n {vdd} 42.1n 0 131.3n 0 131.4n {vdd} 191.3n {vdd} 191.4n 0)
Vc3 c3 0 pwl(0 {vdd} 42n {vdd} 42.1n 0 71.3n 0 71.4n {vdd} 191.3n {vdd} 191.4n 0)
Vc4 c4 0 pwl(0 {vdd} 42n {vdd} 42.1n 0 71.3n 0 71.4n {vdd} 191.3n {vdd} 191.4n 0)
Vc5 c5 0 pwl(0 {vdd} 42n {vdd} 42.1n 0 71.3n 0 71.4n {vdd} 191.3n {vdd} 191.4n 0)

Xdut in pad c0 c1 c2 c3 c4 c5 pin_en ring_en park_b ring_clk vdd 0 vddio 0 anchron

* Newton's iteration from 0 V through some sixty high-gain stages failed at some corners
* and codes. Each block output starts at its level for a low input, which holds at t = 0.
.nodeset v(xdut.pin_buf)=0 v(xdut.line_in)=0 v(xdut.a_in)=0 v(xdut.b_in)={vdd}
+ v(xdut.t0)=0 v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0
+ v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.mux_out)={vdd} v(xdut.fine_out)={vdd}
+ v(xdut.out_p)=0 v(xdut.out_n)={vddio} v(pad)=0 v(ring_clk)={vdd}
+ v(half)=0 v(half_b)={vdd} v(divided)=0 v(divided_b)={vdd}
Cpad pad 0 5p

* divide-by-four on kit flip-flops, held in reset outside self-test
Xdivide2 half half_b ring_clk half_b ring_en vdd 0 sg13g2_dfrbp_1
Xdivide4 divided divided_b half_b divided_b ring_en vdd 0 sg13g2_dfrbp_1

.save v(in) v(pad) v(ring_en) v(c0) v(xdut.fine_out) v(divided)

.control
echo "vdd_v = $&vdd_cs"
echo "vddio_v = $&vddio_cs"

* The largest step is 10 ps through the direct delays and the ring. From 43 ns, 1.2 ns after
* the last measured pad edge at ss_hot, to 75 ns, and after 182 ns, where only the parked pad
* is measured, it is left to the step control. ngspice takes the print step as the largest
* step, or (tstop - tstart)/50 under nostepsizelimit, and reads it anew on each resume.
* The fine steps resume 6.3 ns before ring enable. Long steps leave the line nodes ringing by
* microvolts, and resuming at 80.5 ns moved the ring's start by 0.09 ps.
stop when time > 43n
tran 10p 250n
delete all
set nostepsizelimit
stop when time > 75n
resume
delete all
unset nostepsizelimit
stop when time > 182n
resume
delete all
set nostepsizelimit
resume
unset nostepsizelimit

* direct delays in pin mode
meas tran rise_56 trig v(in) val=$&vmid rise=2 targ v(pad) val=$&vpad rise=2
meas tran fall_56 trig v(in) val=$&vmid fall=2 targ v(pad) val=$&vpad fall=2
meas tran rise_63 trig v(in) val=$&vmid rise=4 targ v(pad) val=$&vpad rise=4
meas tran fall_63 trig v(in) val=$&vmid fall=4 targ v(pad) val=$&vpad fall=4
let rise_56_ps = rise_56 * 1e12
let fall_56_ps = fall_56 * 1e12
let rise_63_ps = rise_63 * 1e12
let fall_63_ps = fall_63 * 1e12
echo "rise_56_ps = $&rise_56_ps"
echo "fall_56_ps = $&fall_56_ps"
echo "rise_63_ps = $&rise_63_ps"
echo "fall_63_ps = $&fall_63_ps"

wrdata ring.txt v(ring_en) v(c0) v(xdut.fine_out) v(divided) v(pad)
.endc
.end
