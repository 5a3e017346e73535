fast and slow cell in a fine-line load
.csparam vmid={vdd/2}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vin src 0 pulse(0 {vdd} 100p 30p 30p 1n 2n)
Rs src n0 50
* drive chain, fine-like stages: fast || slow, one enabled
X0f n0 n1 vdd 0 vdd 0 anchron_cell_fast
X0s n0 n1 0 vdd vdd 0 anchron_cell_slow
X1f n1 n2 vdd 0 vdd 0 anchron_cell_fast
X1s n1 n2 0 vdd vdd 0 anchron_cell_slow
X2f n2 n3 vdd 0 vdd 0 anchron_cell_fast
X2s n2 n3 0 vdd vdd 0 anchron_cell_slow
* stage under test: fast enabled
X3f n3 n4 vdd 0 vdd 0 anchron_cell_fast
X3s n3 n4 0 vdd vdd 0 anchron_cell_slow
X4f n4 n5 vdd 0 vdd 0 anchron_cell_fast
X4s n4 n5 0 vdd vdd 0 anchron_cell_slow
* copy with the slow cell enabled
Xc3f n3 m4 0 vdd vdd 0 anchron_cell_fast
Xc3s n3 m4 vdd 0 vdd 0 anchron_cell_slow
Xc4f m4 m5 vdd 0 vdd 0 anchron_cell_fast
Xc4s m4 m5 0 vdd vdd 0 anchron_cell_slow
X5f n5 n6 vdd 0 vdd 0 anchron_cell_fast
X5s n5 n6 0 vdd vdd 0 anchron_cell_slow
Xc5f m5 m6 vdd 0 vdd 0 anchron_cell_fast
Xc5s m5 m6 0 vdd vdd 0 anchron_cell_slow
.tran 1p 4n
.control
run
meas tran tfr trig v(n3) val=$&vmid rise=1 targ v(n4) val=$&vmid fall=1
meas tran tff trig v(n3) val=$&vmid fall=1 targ v(n4) val=$&vmid rise=1
meas tran tsr trig v(n3) val=$&vmid rise=1 targ v(m4) val=$&vmid fall=1
meas tran tsf trig v(n3) val=$&vmid fall=1 targ v(m4) val=$&vmid rise=1
let tf_ps = (tfr+tff)/2*1e12
let ts_ps = (tsr+tsf)/2*1e12
let step_ps = ts_ps - tf_ps
let tfrise_ps = tff*1e12
let tffall_ps = tfr*1e12
echo "tf_ps = $&tf_ps"
echo "ts_ps = $&ts_ps"
echo "step_ps = $&step_ps"
echo "tf_outrise_ps = $&tfrise_ps"
echo "tf_outfall_ps = $&tffall_ps"
.endc
.end
