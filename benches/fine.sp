fine line: tap-mux output stage into anchron_fine, loaded as at the top level
.csparam vmid={vdd/2}
.csparam vsupply={vdd}
Vdd vdd 0 {vdd}
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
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

.save v(in) v(fout)

* Go straight to gmin stepping. The plain Newton attempt failed at every code of the
* CI run of 2205693 and costs 100 iterations, and gmin stepping starts from zero either way.
.option noopiter

.control
let code = 0
while code < 8
  let v0 = vsupply * (code % 2)
  let v1 = vsupply * (floor(code / 2) % 2)
  let v2 = vsupply * floor(code / 4)

  * Set the code by alter rather than alterparam, because the reset that alterparam needs
  * parses the netlist again (2 s a code). Each tran still starts from its own operating point.
  alter vf0 dc = $&v0
  alter vf1 dc = $&v1
  alter vf2 dc = $&v2

  * The second period is measured, because the first edges still carry the operating
  * point's charge on the floating inner nodes of the disabled cells. Keep the 10 ps step,
  * since 5 ps moves every delay by 0.6 ps. The stop is 250 ps after the slowest measured
  * edge of the CI run of 2205693 (7.25 ns, a mismatch sample at ss_cold).
  tran 10p 7.5n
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
