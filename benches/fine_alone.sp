fine line alone: ideal edges in, a stage-like load out
.param fb0=0 fb1=0 fb2=0
.csparam vmid={vdd/2}
Vdd vdd 0 {vdd}
Vf0 f0 0 {fb0*vdd}
Vf1 f1 0 {fb1*vdd}
Vf2 f2 0 {fb2*vdd}

* 40 ps edges in place of the tap mux's output stage (an estimate, not measured)
Vin in 0 pulse(0 {vdd} 100p 40p 40p 1.5n 4n)

Xfine in fout f0 f1 f2 vdd 0 anchron_fine

* Estimated load of the top level's output node (shifter, feedback wire, select and MOS
* capacitors). With it the step agrees with the whole-path fine bench within 0.2 % at tt.
Cload fout 0 30f

.save v(in) v(fout)

.control
let code = 0
while code < 8
  let b0 = code % 2
  let b1 = floor(code / 2) % 2
  let b2 = floor(code / 4)
  alterparam fb0 = $&b0
  alterparam fb1 = $&b1
  alterparam fb2 = $&b2
  reset

  * second period, as in the whole-path fine bench
  tran 10p 7n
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
