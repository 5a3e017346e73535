front end and coarse line, taps into the tap mux at code 0
.csparam vmid={vdd/2}
.csparam vsup={vdd}

* supplies: front end with coarse line, tap mux, fine-line load
Vdd vdd 0 {vdd}
Vmux vddm 0 {vdd}
Vload vddl 0 {vdd}

* 200 MHz square input through 50 ohm
Vin src 0 pulse(0 {vdd} 500p 50p 50p 2.45n 5n)
Rs src in 50

* normal mode, coarse code 0
Vpe pin_en 0 {vdd}
Vre ring_en 0 0
Vfb fb 0 0
Vrst rst 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0

XI in pin vdd 0 anchron_inbuf
XS pin fb pin_en ring_en sel ring_clk vdd 0 anchron_select
XF ring_clk_q ring_clk_qn ring_clk ring_clk_qn rst vdd 0 sg13g2_dfrbp_1
XP sel a_in b_in vdd 0 anchron_splitter
XC a_in b_in t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 anchron_coarse
XM t0 t1 t2 t3 t4 t5 t6 t7 c3 c4 c5 mux vddm 0 anchron_tapmux

* fine line at code 0
.include cells/anchron_fine.spice
XL mux fine_out 0 0 0 vddl 0 anchron_fine

.save v(in) v(a_in) v(b_in) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xc.b6) v(xc.a7) v(mux) i(vdd) i(vmux)
.tran 5p 10.5n

.control
run

* tap delays from the buffer input
meas tran dr0 trig v(in) val=$&vmid rise=1 targ v(t0) val=$&vmid rise=1
meas tran df0 trig v(in) val=$&vmid fall=1 targ v(t0) val=$&vmid fall=1
meas tran dr1 trig v(in) val=$&vmid rise=1 targ v(t1) val=$&vmid rise=1
meas tran df1 trig v(in) val=$&vmid fall=1 targ v(t1) val=$&vmid fall=1
meas tran dr2 trig v(in) val=$&vmid rise=1 targ v(t2) val=$&vmid rise=1
meas tran df2 trig v(in) val=$&vmid fall=1 targ v(t2) val=$&vmid fall=1
meas tran dr3 trig v(in) val=$&vmid rise=1 targ v(t3) val=$&vmid rise=1
meas tran df3 trig v(in) val=$&vmid fall=1 targ v(t3) val=$&vmid fall=1
meas tran dr4 trig v(in) val=$&vmid rise=1 targ v(t4) val=$&vmid rise=1
meas tran df4 trig v(in) val=$&vmid fall=1 targ v(t4) val=$&vmid fall=1
meas tran dr5 trig v(in) val=$&vmid rise=1 targ v(t5) val=$&vmid rise=1
meas tran df5 trig v(in) val=$&vmid fall=1 targ v(t5) val=$&vmid fall=1
meas tran dr6 trig v(in) val=$&vmid rise=1 targ v(t6) val=$&vmid rise=1
meas tran df6 trig v(in) val=$&vmid fall=1 targ v(t6) val=$&vmid fall=1
meas tran dr7 trig v(in) val=$&vmid rise=1 targ v(t7) val=$&vmid rise=1
meas tran df7 trig v(in) val=$&vmid fall=1 targ v(t7) val=$&vmid fall=1
let tap0_rise_ps = dr0*1e12
let tap0_fall_ps = df0*1e12
echo "tap0_rise_ps = $&tap0_rise_ps"
echo "tap0_fall_ps = $&tap0_fall_ps"
let tap1_rise_ps = dr1*1e12
let tap1_fall_ps = df1*1e12
echo "tap1_rise_ps = $&tap1_rise_ps"
echo "tap1_fall_ps = $&tap1_fall_ps"
let tap2_rise_ps = dr2*1e12
let tap2_fall_ps = df2*1e12
echo "tap2_rise_ps = $&tap2_rise_ps"
echo "tap2_fall_ps = $&tap2_fall_ps"
let tap3_rise_ps = dr3*1e12
let tap3_fall_ps = df3*1e12
echo "tap3_rise_ps = $&tap3_rise_ps"
echo "tap3_fall_ps = $&tap3_fall_ps"
let tap4_rise_ps = dr4*1e12
let tap4_fall_ps = df4*1e12
echo "tap4_rise_ps = $&tap4_rise_ps"
echo "tap4_fall_ps = $&tap4_fall_ps"
let tap5_rise_ps = dr5*1e12
let tap5_fall_ps = df5*1e12
echo "tap5_rise_ps = $&tap5_rise_ps"
echo "tap5_fall_ps = $&tap5_fall_ps"
let tap6_rise_ps = dr6*1e12
let tap6_fall_ps = df6*1e12
echo "tap6_rise_ps = $&tap6_rise_ps"
echo "tap6_fall_ps = $&tap6_fall_ps"
let tap7_rise_ps = dr7*1e12
let tap7_fall_ps = df7*1e12
echo "tap7_rise_ps = $&tap7_rise_ps"
echo "tap7_fall_ps = $&tap7_fall_ps"

* tap-to-tap steps, mean of both edges
let step01_rise_ps = (dr1-dr0)*1e12
let step01_fall_ps = (df1-df0)*1e12
let step01_ps = (step01_rise_ps+step01_fall_ps)/2
echo "step01_rise_ps = $&step01_rise_ps"
echo "step01_fall_ps = $&step01_fall_ps"
echo "step01_ps = $&step01_ps"
let step12_rise_ps = (dr2-dr1)*1e12
let step12_fall_ps = (df2-df1)*1e12
let step12_ps = (step12_rise_ps+step12_fall_ps)/2
echo "step12_rise_ps = $&step12_rise_ps"
echo "step12_fall_ps = $&step12_fall_ps"
echo "step12_ps = $&step12_ps"
let step23_rise_ps = (dr3-dr2)*1e12
let step23_fall_ps = (df3-df2)*1e12
let step23_ps = (step23_rise_ps+step23_fall_ps)/2
echo "step23_rise_ps = $&step23_rise_ps"
echo "step23_fall_ps = $&step23_fall_ps"
echo "step23_ps = $&step23_ps"
let step34_rise_ps = (dr4-dr3)*1e12
let step34_fall_ps = (df4-df3)*1e12
let step34_ps = (step34_rise_ps+step34_fall_ps)/2
echo "step34_rise_ps = $&step34_rise_ps"
echo "step34_fall_ps = $&step34_fall_ps"
echo "step34_ps = $&step34_ps"
let step45_rise_ps = (dr5-dr4)*1e12
let step45_fall_ps = (df5-df4)*1e12
let step45_ps = (step45_rise_ps+step45_fall_ps)/2
echo "step45_rise_ps = $&step45_rise_ps"
echo "step45_fall_ps = $&step45_fall_ps"
echo "step45_ps = $&step45_ps"
let step56_rise_ps = (dr6-dr5)*1e12
let step56_fall_ps = (df6-df5)*1e12
let step56_ps = (step56_rise_ps+step56_fall_ps)/2
echo "step56_rise_ps = $&step56_rise_ps"
echo "step56_fall_ps = $&step56_fall_ps"
echo "step56_ps = $&step56_ps"
let step67_rise_ps = (dr7-dr6)*1e12
let step67_fall_ps = (df7-df6)*1e12
let step67_ps = (step67_rise_ps+step67_fall_ps)/2
echo "step67_rise_ps = $&step67_rise_ps"
echo "step67_fall_ps = $&step67_fall_ps"
echo "step67_ps = $&step67_ps"
let coarse_step_ps = ((dr7-dr0)+(df7-df0))/14*1e12
let steps = vector(7)
let steps[0] = step01_ps
let steps[1] = step12_ps
let steps[2] = step23_ps
let steps[3] = step34_ps
let steps[4] = step45_ps
let steps[5] = step56_ps
let steps[6] = step67_ps
let coarse_step_min_ps = vecmin(steps)
let coarse_step_max_ps = vecmax(steps)
echo "coarse_step_ps = $&coarse_step_ps"
echo "coarse_step_min_ps = $&coarse_step_min_ps"
echo "coarse_step_max_ps = $&coarse_step_max_ps"

* A-to-B lag: B node minus A node of the same index
meas tran ta0r when v(t0)=$&vmid rise=1
meas tran tb0r when v(xc.b6)=$&vmid fall=1
meas tran ta0f when v(t0)=$&vmid fall=1
meas tran tb0f when v(xc.b6)=$&vmid rise=1
meas tran ta1r when v(xc.a7)=$&vmid fall=1
meas tran tb1r when v(t1)=$&vmid rise=1
meas tran ta1f when v(xc.a7)=$&vmid rise=1
meas tran tb1f when v(t1)=$&vmid fall=1
meas tran tainr when v(a_in)=$&vmid rise=1
meas tran tbinr when v(b_in)=$&vmid fall=1
meas tran tainf when v(a_in)=$&vmid fall=1
meas tran tbinf when v(b_in)=$&vmid rise=1
let lag0r = (tb0r-ta0r)*1e12
let lag0f = (tb0f-ta0f)*1e12
let lag1r = (tb1r-ta1r)*1e12
let lag1f = (tb1f-ta1f)*1e12
let lagir = (tbinr-tainr)*1e12
let lagif = (tbinf-tainf)*1e12
echo "lag_t0_rise_ps = $&lag0r"
echo "lag_t0_fall_ps = $&lag0f"
echo "lag_t1_rise_ps = $&lag1r"
echo "lag_t1_fall_ps = $&lag1f"
echo "lag_split_rise_ps = $&lagir"
echo "lag_split_fall_ps = $&lagif"

* mux output, inverted
meas tran dmr trig v(in) val=$&vmid rise=1 targ v(mux) val=$&vmid fall=1
meas tran dmf trig v(in) val=$&vmid fall=1 targ v(mux) val=$&vmid rise=1
let dmr_ps = dmr*1e12
let dmf_ps = dmf*1e12
echo "mux_outfall_ps = $&dmr_ps"
echo "mux_outrise_ps = $&dmf_ps"

* core power over one 200 MHz period
meas tran ifront avg i(vdd) from=5.4n to=10.4n
meas tran imux avg i(vmux) from=5.4n to=10.4n
let pf = -ifront*vsup*1e3
let pm = -imux*vsup*1e3
echo "front_core_mw = $&pf"
echo "mux_core_mw = $&pm"
.endc
.end
