tap mux path over the eight coarse codes
.csparam vmid={vdd/2}

* supplies: front end with coarse line, tap mux, fine-line load
Vdd vdd 0 {vdd}
Vmux vddm 0 {vdd}
Vload vddl 0 {vdd}

* one rising and one falling edge through 50 ohm
Vin src 0 pulse(0 {vdd} 500p 50p 50p 2.45n 10n)
Rs src in 50

* normal mode, coarse code from c3v, c4v, c5v
.param c3v=0 c4v=0 c5v=0
Vpe pin_en 0 {vdd}
Vre ring_en 0 0
Vfb fb 0 0
Vrst rst 0 0
Vc3 c3 0 {c3v*vdd}
Vc4 c4 0 {c4v*vdd}
Vc5 c5 0 {c5v*vdd}

XI in pin vdd 0 anchron_inbuf
XS pin fb pin_en ring_en sel ring_clk vdd 0 anchron_select
XF ring_clk_q ring_clk_qn ring_clk ring_clk_qn rst vdd 0 sg13g2_dfrbp_1
XP sel a_in b_in vdd 0 anchron_splitter
XC a_in b_in t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 anchron_coarse
XM t0 t1 t2 t3 t4 t5 t6 t7 c3 c4 c5 mux vddm 0 anchron_tapmux

* fine line at code 0
.include cells/anchron_fine.spice
XL mux fine_out 0 0 0 vddl 0 anchron_fine

.save v(in) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(mux)
.tran 5p 6n

.control
* code 0
run
meas tran mr0 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf0 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr0 trig v(in) val=$&vmid rise=1 targ v(t0) val=$&vmid rise=1
meas tran tf0 trig v(in) val=$&vmid fall=1 targ v(t0) val=$&vmid fall=1
let code0_rise_ps = mr0*1e12
let code0_fall_ps = mf0*1e12
let code0_ps = (mr0+mf0)/2*1e12
let code0_from_tap_ps = (mr0-tr0+mf0-tf0)/2*1e12
echo "code0_rise_ps = $&code0_rise_ps"
echo "code0_fall_ps = $&code0_fall_ps"
echo "code0_ps = $&code0_ps"
echo "code0_from_tap_ps = $&code0_from_tap_ps"
set d0 = $&code0_ps
set f0 = $&code0_from_tap_ps

* code 1
alterparam c3v=1
alterparam c4v=0
alterparam c5v=0
reset
run
meas tran mr1 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf1 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr1 trig v(in) val=$&vmid rise=1 targ v(t1) val=$&vmid rise=1
meas tran tf1 trig v(in) val=$&vmid fall=1 targ v(t1) val=$&vmid fall=1
let code1_rise_ps = mr1*1e12
let code1_fall_ps = mf1*1e12
let code1_ps = (mr1+mf1)/2*1e12
let code1_from_tap_ps = (mr1-tr1+mf1-tf1)/2*1e12
echo "code1_rise_ps = $&code1_rise_ps"
echo "code1_fall_ps = $&code1_fall_ps"
echo "code1_ps = $&code1_ps"
echo "code1_from_tap_ps = $&code1_from_tap_ps"
set d1 = $&code1_ps
set f1 = $&code1_from_tap_ps

* code 2
alterparam c3v=0
alterparam c4v=1
alterparam c5v=0
reset
run
meas tran mr2 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf2 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr2 trig v(in) val=$&vmid rise=1 targ v(t2) val=$&vmid rise=1
meas tran tf2 trig v(in) val=$&vmid fall=1 targ v(t2) val=$&vmid fall=1
let code2_rise_ps = mr2*1e12
let code2_fall_ps = mf2*1e12
let code2_ps = (mr2+mf2)/2*1e12
let code2_from_tap_ps = (mr2-tr2+mf2-tf2)/2*1e12
echo "code2_rise_ps = $&code2_rise_ps"
echo "code2_fall_ps = $&code2_fall_ps"
echo "code2_ps = $&code2_ps"
echo "code2_from_tap_ps = $&code2_from_tap_ps"
set d2 = $&code2_ps
set f2 = $&code2_from_tap_ps

* code 3
alterparam c3v=1
alterparam c4v=1
alterparam c5v=0
reset
run
meas tran mr3 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf3 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr3 trig v(in) val=$&vmid rise=1 targ v(t3) val=$&vmid rise=1
meas tran tf3 trig v(in) val=$&vmid fall=1 targ v(t3) val=$&vmid fall=1
let code3_rise_ps = mr3*1e12
let code3_fall_ps = mf3*1e12
let code3_ps = (mr3+mf3)/2*1e12
let code3_from_tap_ps = (mr3-tr3+mf3-tf3)/2*1e12
echo "code3_rise_ps = $&code3_rise_ps"
echo "code3_fall_ps = $&code3_fall_ps"
echo "code3_ps = $&code3_ps"
echo "code3_from_tap_ps = $&code3_from_tap_ps"
set d3 = $&code3_ps
set f3 = $&code3_from_tap_ps

* code 4
alterparam c3v=0
alterparam c4v=0
alterparam c5v=1
reset
run
meas tran mr4 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf4 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr4 trig v(in) val=$&vmid rise=1 targ v(t4) val=$&vmid rise=1
meas tran tf4 trig v(in) val=$&vmid fall=1 targ v(t4) val=$&vmid fall=1
let code4_rise_ps = mr4*1e12
let code4_fall_ps = mf4*1e12
let code4_ps = (mr4+mf4)/2*1e12
let code4_from_tap_ps = (mr4-tr4+mf4-tf4)/2*1e12
echo "code4_rise_ps = $&code4_rise_ps"
echo "code4_fall_ps = $&code4_fall_ps"
echo "code4_ps = $&code4_ps"
echo "code4_from_tap_ps = $&code4_from_tap_ps"
set d4 = $&code4_ps
set f4 = $&code4_from_tap_ps

* code 5
alterparam c3v=1
alterparam c4v=0
alterparam c5v=1
reset
run
meas tran mr5 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf5 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr5 trig v(in) val=$&vmid rise=1 targ v(t5) val=$&vmid rise=1
meas tran tf5 trig v(in) val=$&vmid fall=1 targ v(t5) val=$&vmid fall=1
let code5_rise_ps = mr5*1e12
let code5_fall_ps = mf5*1e12
let code5_ps = (mr5+mf5)/2*1e12
let code5_from_tap_ps = (mr5-tr5+mf5-tf5)/2*1e12
echo "code5_rise_ps = $&code5_rise_ps"
echo "code5_fall_ps = $&code5_fall_ps"
echo "code5_ps = $&code5_ps"
echo "code5_from_tap_ps = $&code5_from_tap_ps"
set d5 = $&code5_ps
set f5 = $&code5_from_tap_ps

* code 6
alterparam c3v=0
alterparam c4v=1
alterparam c5v=1
reset
run
meas tran mr6 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf6 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr6 trig v(in) val=$&vmid rise=1 targ v(t6) val=$&vmid rise=1
meas tran tf6 trig v(in) val=$&vmid fall=1 targ v(t6) val=$&vmid fall=1
let code6_rise_ps = mr6*1e12
let code6_fall_ps = mf6*1e12
let code6_ps = (mr6+mf6)/2*1e12
let code6_from_tap_ps = (mr6-tr6+mf6-tf6)/2*1e12
echo "code6_rise_ps = $&code6_rise_ps"
echo "code6_fall_ps = $&code6_fall_ps"
echo "code6_ps = $&code6_ps"
echo "code6_from_tap_ps = $&code6_from_tap_ps"
set d6 = $&code6_ps
set f6 = $&code6_from_tap_ps

* code 7
alterparam c3v=1
alterparam c4v=1
alterparam c5v=1
reset
run
meas tran mr7 trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran mf7 trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
meas tran tr7 trig v(in) val=$&vmid rise=1 targ v(t7) val=$&vmid rise=1
meas tran tf7 trig v(in) val=$&vmid fall=1 targ v(t7) val=$&vmid fall=1
let code7_rise_ps = mr7*1e12
let code7_fall_ps = mf7*1e12
let code7_ps = (mr7+mf7)/2*1e12
let code7_from_tap_ps = (mr7-tr7+mf7-tf7)/2*1e12
echo "code7_rise_ps = $&code7_rise_ps"
echo "code7_fall_ps = $&code7_fall_ps"
echo "code7_ps = $&code7_ps"
echo "code7_from_tap_ps = $&code7_from_tap_ps"
set d7 = $&code7_ps
set f7 = $&code7_from_tap_ps

* steps between codes, and codes that did not take their own tap
let mstep = vector(7)
let fromtap = vector(8)
let fromtap[0] = $f0
let fromtap[1] = $f1
let fromtap[2] = $f2
let fromtap[3] = $f3
let fromtap[4] = $f4
let fromtap[5] = $f5
let fromtap[6] = $f6
let fromtap[7] = $f7
let mux_step01_ps = $d1 - $d0
echo "mux_step01_ps = $&mux_step01_ps"
let mstep[0] = mux_step01_ps
let mux_step12_ps = $d2 - $d1
echo "mux_step12_ps = $&mux_step12_ps"
let mstep[1] = mux_step12_ps
let mux_step23_ps = $d3 - $d2
echo "mux_step23_ps = $&mux_step23_ps"
let mstep[2] = mux_step23_ps
let mux_step34_ps = $d4 - $d3
echo "mux_step34_ps = $&mux_step34_ps"
let mstep[3] = mux_step34_ps
let mux_step45_ps = $d5 - $d4
echo "mux_step45_ps = $&mux_step45_ps"
let mstep[4] = mux_step45_ps
let mux_step56_ps = $d6 - $d5
echo "mux_step56_ps = $&mux_step56_ps"
let mstep[5] = mux_step56_ps
let mux_step67_ps = $d7 - $d6
echo "mux_step67_ps = $&mux_step67_ps"
let mstep[6] = mux_step67_ps
let mux_step_ps = ($d7 - $d0)/7
let mux_step_min_ps = vecmin(mstep)
let mux_step_max_ps = vecmax(mstep)
let mux_from_tap_spread_ps = vecmax(fromtap) - vecmin(fromtap)
let mux_wrong_codes = 0
let k = 0
while k lt 8
  if abs(fromtap[k] - mean(fromtap)) gt mux_step_ps/4
    let mux_wrong_codes = mux_wrong_codes + 1
  end
  let k = k + 1
end
echo "mux_step_ps = $&mux_step_ps"
echo "mux_step_min_ps = $&mux_step_min_ps"
echo "mux_step_max_ps = $&mux_step_max_ps"
echo "mux_from_tap_spread_ps = $&mux_from_tap_spread_ps"
echo "mux_wrong_codes = $&mux_wrong_codes"
.endc
.end
