fine line alone: ideal edges in, a stage-like load out
.csparam vmid={vdd/2}
.csparam vsupply={vdd}
Vdd vdd 0 {vdd}
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0

* 40 ps edges in place of the tap mux's output stage (an estimate, not measured)
Vin in 0 pulse(0 {vdd} 100p 40p 40p 1.5n 4n)

Xfine in fout f0 f1 f2 vdd 0 anchron_fine

* Estimated load of the top level's output node (shifter, feedback wire, select and MOS
* capacitors). With it the step agrees with the whole-path fine bench within 0.2 % at tt.
Cload fout 0 30f

.save v(in) v(fout)

* straight to gmin stepping, as in the whole-path fine bench
.option noopiter

.control
let code = 0
while code < 8
  let v0 = vsupply * (code % 2)
  let v1 = vsupply * (floor(code / 2) % 2)
  let v2 = vsupply * floor(code / 4)

  * alter, so the netlist is parsed once
  alter vf0 dc = $&v0
  alter vf1 dc = $&v1
  alter vf2 dc = $&v2

  * Second period and 10 ps step, as in the whole-path fine bench. The stop is 270 ps
  * after the slowest measured edge of the CI run of 2205693 (6.63 ns at ss_cold).
  tran 10p 6.9n
  meas tran tr{$&code} trig v(in) val=$&vmid rise=2 targ v(fout) val=$&vmid rise=2
  meas tran tf{$&code} trig v(in) val=$&vmid fall=2 targ v(fout) val=$&vmid fall=2
  let rise_ps = tr{$&code} * 1e12
  let fall_ps = tf{$&code} * 1e12
  echo "rise_{$&code}_ps = $&rise_ps"
  echo "fall_{$&code}_ps = $&fall_ps"
  destroy
  let code = code + 1
end
.endc
.end
