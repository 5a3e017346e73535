fine line design deck: codes 0 and 7, stage 3 delays for Tf and Ts
.param fb0=0 fb1=0 fb2=0
.csparam vmid={vdd/2}
Vdd vdd 0 {vdd}
Vf0 f0 0 {fb0*vdd}
Vf1 f1 0 {fb1*vdd}
Vf2 f2 0 {fb2*vdd}
Vsrc src 0 pulse(0 {vdd} 100p 50p 50p 1.3n 4n)
Rs src in 50

* drivers: coarse stages, each node with a disabled dummy cell
Xd1 in d1 vdd 0 vdd 0 anchron_cell_fast
Xd1s in d1 0 vdd vdd 0 anchron_cell_dummy
Xd2 d1 t0 vdd 0 vdd 0 anchron_cell_fast
Xd2s d1 t0 0 vdd vdd 0 anchron_cell_dummy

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

.save v(in) v(fout) v(xfine.n3) v(xfine.n4)

.control
foreach code 0 7
  let bit = $code / 7
  alterparam fb0 = $&bit
  alterparam fb1 = $&bit
  alterparam fb2 = $&bit
  reset
  tran 10p 3n
  meas tran tr$code trig v(in) val=$&vmid rise=1 targ v(fout) val=$&vmid fall=1
  meas tran tf$code trig v(in) val=$&vmid fall=1 targ v(fout) val=$&vmid rise=1
  meas tran sr$code trig v(xfine.n3) val=$&vmid rise=1 targ v(xfine.n4) val=$&vmid fall=1
  meas tran sf$code trig v(xfine.n3) val=$&vmid fall=1 targ v(xfine.n4) val=$&vmid rise=1
  let line_ps = (tr$code + tf$code) / 2 * 1e12
  let stage_ps = (sr$code + sf$code) / 2 * 1e12
  echo "d{$code}_ps = $&line_ps"
  echo "s{$code}_ps = $&stage_ps"
  destroy
end
.endc
.end
