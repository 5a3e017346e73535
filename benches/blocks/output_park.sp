output path parked: park_b low holds the pad high while in toggles
.csparam vio={vddio}
Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}
Vpark park_b 0 0
Vin src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
Rs src n0 50

* core edge
X0f n0 n1 vdd 0 vdd 0 anchron_cell_fast
X1f n1 in vdd 0 vdd 0 anchron_cell_fast
X1s n1 in 0 vdd vdd 0 anchron_cell_slow

Xls in park_b out_p out_n vdd 0 vddio 0 anchron_ls
Xdrv out_p out_n pad vddio 0 anchron_driver
Cpad pad 0 5p
Cwpad pad 0 20f
* 100 um to the bond pad

.save v(in) v(pad)
.tran 5p 16n

.control
run
* skip the first period, where the pad charges from its operating point
meas tran padmin min v(pad) from=5n to=16n
meas tran inmax max v(in) from=5n to=16n
meas tran inmin min v(in) from=5n to=16n
let droop_mv = (vio - padmin)*1e3
let in_swing_v = inmax - inmin
let vlim = 0.9*vio
let park_errors = padmin lt vlim
echo "park_droop_mv = $&droop_mv"
echo "park_in_swing_v = $&in_swing_v"
echo "park_errors = $&park_errors"
.endc
.end
