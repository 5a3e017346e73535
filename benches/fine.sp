fine line: tap-mux output stage into anchron_fine, loaded as at the top level
.param fb0=0 fb1=0 fb2=0
.csparam vmid={vdd/2}
Vdd vdd 0 {vdd}
Vf0 f0 0 {fb0*vdd}
Vf1 f1 0 {fb1*vdd}
Vf2 f2 0 {fb2*vdd}
Vsrc src 0 pulse(0 {vdd} 100p 50p 50p 1.3n 4n)
Rs src in 50

* drivers: coarse-like stages, each node with a disabled slow cell
Xd1 in d1 vdd 0 vdd 0 anchron_cell_fast
Xd1s in d1 0 vdd vdd 0 anchron_cell_slow
Xd2 d1 t0 vdd 0 vdd 0 anchron_cell_fast
Xd2s d1 t0 0 vdd vdd 0 anchron_cell_slow

* tap mux, tap 0 selected
Xmux t0 0 0 0 0 0 0 0 0 0 0 fin vdd 0 anchron_tapmux

Xfine fin fout f0 f1 f2 vdd 0 anchron_fine

* output loaded as in the top level, or the last step comes out short
Vio vddio 0 {vddio}
Xls fout vdd outp outn vdd 0 vddio 0 anchron_ls
Cop outp 0 10f
Con outn 0 10f
Cw_fb fout 0 8f
Xsel 0 fout vdd 0 sel_out sel_clk vdd 0 anchron_select
XMLP vdd fout vdd vdd sg13_lv_pmos w=7.6u l=0.15u ng=19
XMLN 0 fout 0 0 sg13_lv_nmos w=5.7u l=0.15u ng=19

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

  * the second period is measured: the first edges still carry the operating
  * point's charge on the floating inner nodes of the disabled cells
  tran 10p 7.8n
  meas tran tr{$&code} trig v(in) val=$&vmid rise=2 targ v(fout) val=$&vmid fall=2
  meas tran tf{$&code} trig v(in) val=$&vmid fall=2 targ v(fout) val=$&vmid rise=2
  let rise_ps = tr{$&code} * 1e12
  let fall_ps = tf{$&code} * 1e12
  echo "rise_{$&code}_ps = $&rise_ps"
  echo "fall_{$&code}_ps = $&fall_ps"
  destroy
  let code = code + 1
end
.endc
.end
