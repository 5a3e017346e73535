output path: core edge, level shifter, driver, 5 pF pad
.csparam vmid={vdd/2}
.csparam vio={vddio}
Vdd vdd 0 {vdd}
Vddls vddls 0 {vdd}
Vddio vddio 0 {vddio}
Vpark park_b 0 {vdd}
Vin src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
Rs src n0 50

* core edge: two fast cells, the second as fine stage 7 with its slow cell disabled
X0f n0 n1 vdd 0 vdd 0 anchron_cell_fast
X1f n1 in vdd 0 vdd 0 anchron_cell_fast
X1s n1 in 0 vdd vdd 0 anchron_cell_slow

* shifter core side on its own supply for its power
Xls in park_b out_p out_n vddls 0 vddio 0 anchron_ls
Xdrv out_p out_n pad vddio 0 anchron_driver

* pad load
Cpad pad 0 5p
Cwpad pad 0 20f
* 100 um to the bond pad

.save v(in) v(out_p) v(out_n) v(pad) v(xdrv.gp) v(xdrv.gn) i(Vddio) i(Vddls)
.tran 2p 21n

.control
run
* measure on the fourth period: input rises at 15.2 ns
let vt = 0.7
let vlo = 0.1*vio
let vhi = 0.9*vio
let viomid = vio/2
let vgp = vio - vt
meas tran tfall trig v(in) val=$&vmid td=15n rise=1 targ v(pad) val=$&viomid td=15n fall=1
meas tran trise trig v(in) val=$&vmid td=17n fall=1 targ v(pad) val=$&viomid td=17n rise=1
meas tran tf1090 trig v(pad) val=$&vhi td=15n fall=1 targ v(pad) val=$&vlo td=15n fall=1
meas tran tr1090 trig v(pad) val=$&vlo td=17n rise=1 targ v(pad) val=$&vhi td=17n rise=1

* shifter: the rising side times the pad, the falling side turns the other output device off
meas tran tlsf trig v(in) val=$&vmid td=15n rise=1 targ v(out_n) val=$&viomid td=15n rise=1
meas tran tlsr trig v(in) val=$&vmid td=17n fall=1 targ v(out_p) val=$&viomid td=17n rise=1
meas tran tlsfp trig v(in) val=$&vmid td=15n rise=1 targ v(out_p) val=$&viomid td=15n fall=1
meas tran tlsrn trig v(in) val=$&vmid td=17n fall=1 targ v(out_n) val=$&viomid td=17n fall=1

* Overlap is the time both output devices are on, judged at their gates: the pmos is on
* while gp is below vddio - 0.7 V and the nmos while gn is above 0.7 V. The gaps are the
* dead times at each pad edge; a negative gap is overlap.
meas tran tpoff when v(xdrv.gp)=$&vgp td=15n rise=1
meas tran tnon when v(xdrv.gn)=$&vt td=15n rise=1
meas tran tnoff when v(xdrv.gn)=$&vt td=17n fall=1
meas tran tpon when v(xdrv.gp)=$&vgp td=17n fall=1

* power over two whole periods
meas tran iio avg i(Vddio) from=10.2n to=20.2n
meas tran ils avg i(Vddls) from=10.2n to=20.2n

let tpd_fall_ps = tfall*1e12
let tpd_rise_ps = trise*1e12
let rise_fall_ps = abs(trise - tfall)*1e12
let pad_fall_ps = tf1090*1e12
let pad_rise_ps = tr1090*1e12
let ls_fall_ps = tlsf*1e12
let ls_rise_ps = tlsr*1e12
let ls_skew_ps = (tlsr - tlsf)*1e12
let drv_skew_ps = ((trise - tlsr) - (tfall - tlsf))*1e12
let ls_fast_fall_ps = tlsfp*1e12
let ls_fast_rise_ps = tlsrn*1e12
let gap_fall_ps = (tnon - tpoff)*1e12
let gap_rise_ps = (tpon - tnoff)*1e12
let overlap_ps = max(0, max(-gap_fall_ps, -gap_rise_ps))
let io_mw = -iio*vio*1e3
let core_mw = -ils*$&vmid*2e3
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "rise_fall_ps = $&rise_fall_ps"
echo "pad_rise_ps = $&pad_rise_ps"
echo "pad_fall_ps = $&pad_fall_ps"
echo "ls_rise_ps = $&ls_rise_ps"
echo "ls_fall_ps = $&ls_fall_ps"
echo "ls_skew_ps = $&ls_skew_ps"
echo "drv_skew_ps = $&drv_skew_ps"
echo "ls_outp_fall_ps = $&ls_fast_fall_ps"
echo "ls_outn_fall_ps = $&ls_fast_rise_ps"
echo "bbm_gap_fall_ps = $&gap_fall_ps"
echo "bbm_gap_rise_ps = $&gap_rise_ps"
echo "overlap_ps = $&overlap_ps"
echo "io_mw = $&io_mw"
echo "core_mw = $&core_mw"
.endc
.end
