Anchron boundary bench for mismatch samples: codes 0, 7, 8, 15 and 16
.param code=0
.csparam vmid={vdd/2}
.csparam vio_settled={0.9*vddio}

Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}
Vsource source 0 pulse(0 {vdd} 100p 50p 50p 2.95n 6n)
Rsource source in 50

* static code and mode pins
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*floor(code/32)}

* path as in the top level, up to the level shifter
Xinbuf in pin_buf vdd 0 anchron_inbuf
Xselect pin_buf fine_out vdd 0 line_in ring_clk vdd 0 anchron_select
Xsplitter line_in a_in b_in vdd 0 anchron_splitter
Xcoarse a_in b_in t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 anchron_coarse
Xtapmux t0 t1 t2 t3 t4 t5 t6 t7 c3 c4 c5 mux_out vdd 0 anchron_tapmux
Xfine mux_out fine_out c0 c1 c2 vdd 0 anchron_fine
Cw_fb fine_out 0 8f
XMLP vdd fine_out vdd vdd sg13_lv_pmos w=7.6u l=0.15u ng=19
XMLN 0 fine_out 0 0 sg13_lv_nmos w=5.7u l=0.15u ng=19
Xls fine_out vdd out_p out_n vdd 0 vddio 0 anchron_ls
Cout_p out_p 0 10f
Cout_n out_n 0 10f

.save v(in) v(fine_out) v(out_p) v(out_n)

.control
foreach code 0 7 8 15 16
  alterparam code = $code
  reset

  * the second period is measured: the first edges still carry the operating
  * point's charge on the floating inner nodes of the disabled cells

  * Between the moment the shifter's slow output has settled and 50 ps before the
  * next input edge (3.1, 6.1 and 9.1 ns) nothing moves, so the step may grow there.
  * Each input edge then starts from 10 ps steps as in a plain run, because ngspice
  * reads its largest step anew on each resume. The run stops at the last measured
  * edge. All stops but the wake-ups are on nodes, since a stop on time sets a
  * breakpoint, and one inside a measured edge moved its delay by 0.05 ps.
  let wake = 3.05n
  stop when v(out_p) gt $&vio_settled
  tran 10p 12.2n
  foreach half 1 2 3
    delete all
    if time[length(time) - 1] < wake
      set nostepsizelimit
      stop when time > $&wake
      resume
      delete all
      unset nostepsizelimit
    end
    let wake = wake + 3n

    * next stop: the shifter after each input edge, then the measured edge
    if $half = 1
      stop when v(out_n) gt $&vio_settled
    end
    if $half = 2
      stop when v(out_p) gt $&vio_settled
    end
    if $half = 3
      stop when v(fine_out) gt $&vmid
    end
    resume
  end
  delete all

  meas tran rise_{$code} trig v(in) val=$&vmid rise=2 targ v(fine_out) val=$&vmid fall=2
  meas tran fall_{$code} trig v(in) val=$&vmid fall=2 targ v(fine_out) val=$&vmid rise=2
  let rise_ps = rise_{$code} * 1e12
  let fall_ps = fall_{$code} * 1e12
  echo "rise_{$code}_ps = $&rise_ps"
  echo "fall_{$code}_ps = $&fall_ps"
end
.endc
.end
