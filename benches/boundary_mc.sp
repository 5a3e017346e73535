Anchron short boundary bench: input buffer to fine line, level shifter as load, codes 0, 7, 8, 15 and 16 in one run
.param low=15
.param high=16
.csparam low_cs={low}
.csparam high_cs={high}
.csparam vmid={vdd/2}
.csparam vio_mid={vddio/2}

* schedule
* As in the boundary bench, each code gets a warm-up period and a measured one, because a
* delay depends on the time since the last edge of the other sense. A code is set 9 ns before
* its warm-up period for the fine line's enables and inner nodes to settle, as in the fine
* bench, and 4 ns after the previous measured falling input edge, 1 ns after its fine_out
* crossing at ss_cold and code 56, the latest pair it has been run with.
.param edge=50p
.param width=3n
.param period=6n
.param first=6.1n
.param settle=9n
.param span=22n
.param change1={first + span - period - settle}
.param change2={change1 + span}
.param change3={change2 + span}
.param change4={change3 + span}
.csparam first_cs={first}
.csparam span_cs={span}
.csparam width_cs={width}
.csparam period_cs={period}
.csparam stop_cs={first + 4*span + width + 3.5n}

* level of code bit b
.func bit(code, b) {vdd*(floor(code/pow(2, b)) - 2*floor(code/pow(2, b + 1)))}

Vdd vdd 0 {vdd}
Vddio vddio 0 {vddio}

* input: the warm-up and the measured period of each code, from two sources in series
Vwarm source middle pulse(0 {vdd} {first-period} {edge} {edge} {width-edge} {span})
Vmeasure middle 0 pulse(0 {vdd} {first} {edge} {edge} {width-edge} {span})
Rsource source in 50

* codes 0, 7, 8, low and high in turn, through the decoders
Vc0 c0 0 pwl(0 {bit(0, 0)} {change1} {bit(0, 0)} {change1+edge} {bit(7, 0)}
+ {change2} {bit(7, 0)} {change2+edge} {bit(8, 0)} {change3} {bit(8, 0)} {change3+edge} {bit(low, 0)}
+ {change4} {bit(low, 0)} {change4+edge} {bit(high, 0)})
Vc1 c1 0 pwl(0 {bit(0, 1)} {change1} {bit(0, 1)} {change1+edge} {bit(7, 1)}
+ {change2} {bit(7, 1)} {change2+edge} {bit(8, 1)} {change3} {bit(8, 1)} {change3+edge} {bit(low, 1)}
+ {change4} {bit(low, 1)} {change4+edge} {bit(high, 1)})
Vc2 c2 0 pwl(0 {bit(0, 2)} {change1} {bit(0, 2)} {change1+edge} {bit(7, 2)}
+ {change2} {bit(7, 2)} {change2+edge} {bit(8, 2)} {change3} {bit(8, 2)} {change3+edge} {bit(low, 2)}
+ {change4} {bit(low, 2)} {change4+edge} {bit(high, 2)})
Vc3 c3 0 pwl(0 {bit(0, 3)} {change1} {bit(0, 3)} {change1+edge} {bit(7, 3)}
+ {change2} {bit(7, 3)} {change2+edge} {bit(8, 3)} {change3} {bit(8, 3)} {change3+edge} {bit(low, 3)}
+ {change4} {bit(low, 3)} {change4+edge} {bit(high, 3)})
Vc4 c4 0 pwl(0 {bit(0, 4)} {change1} {bit(0, 4)} {change1+edge} {bit(7, 4)}
+ {change2} {bit(7, 4)} {change2+edge} {bit(8, 4)} {change3} {bit(8, 4)} {change3+edge} {bit(low, 4)}
+ {change4} {bit(low, 4)} {change4+edge} {bit(high, 4)})
Vc5 c5 0 pwl(0 {bit(0, 5)} {change1} {bit(0, 5)} {change1+edge} {bit(7, 5)}
+ {change2} {bit(7, 5)} {change2+edge} {bit(8, 5)} {change3} {bit(8, 5)} {change3+edge} {bit(low, 5)}
+ {change4} {bit(low, 5)} {change4+edge} {bit(high, 5)})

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

* out_n only for the stops
.save v(in) v(fine_out) v(out_n)

.control

* The step is 10 ps from 50 ps before each warm-up falling edge, measured rise and measured
* fall to that edge's fine_out crossing, and may grow elsewhere: ngspice reads its largest
* step anew on each resume. With long steps through the warm-up falling edge, the measured
* rise of the fine bench moved by up to 0.16 ps. Each window's largest step is checked.
* A stop on a fine_out crossing also needs out_n on the far side, because fine_out is already
* past vmid when its window opens. After a late warm-up edge (ss_cold) out_n can still be on
* its way, and such a stop would end the measured window at once.
compose codes values 0 7 8 $&low_cs $&high_cs
let index = 0
let wake = first_cs - period_cs + width_cs - 50p
set nostepsizelimit
stop when time > $&wake
tran 10p $&stop_cs
while index < 5
  let rise = first_cs + index * span_cs

  * windows 0 to 2: warm-up fall, measured rise, measured fall
  let window = 0
  while window < 3
    delete all
    unset nostepsizelimit
    let from = length(time) - 1
    if window = 1
      if v(out_n)[from] < vio_mid
        stop when v(out_n) gt $&vio_mid
        resume
        delete all
      end
      stop when v(fine_out) lt $&vmid when v(out_n) gt $&vio_mid
    else
      stop when v(fine_out) gt $&vmid when v(out_n) lt $&vio_mid
    end
    resume
    delete all

    * largest step of the window
    let last = length(time) - 1
    let largest = vecmax(time[from + 1, last] - time[from, last - 1])
    if largest > 10.001p
      echo "Error: a step of $&largest s in the 10 ps window $&window of code $&codes[index]"
    end

    * long steps up to the next window
    if window = 0
      let wake = rise - 50p
    end
    if window = 1
      let wake = rise + width_cs - 50p
    end
    if window = 2
      let wake = rise + span_cs - period_cs + width_cs - 50p
    end
    if time[last] < wake
      if index < 4 | window < 2
        set nostepsizelimit
        stop when time > $&wake
        resume
      end
    end
    let window = window + 1
  end
  let index = index + 1
end
delete all

let index = 0
while index < 5
  let code = codes[index]
  let start = first_cs + index * span_cs - 50p
  let later = start + width_cs
  meas tran rise_{$&code} trig v(in) val=$&vmid td=$&start rise=1 targ v(fine_out) val=$&vmid td=$&start fall=1
  meas tran fall_{$&code} trig v(in) val=$&vmid td=$&later fall=1 targ v(fine_out) val=$&vmid td=$&later rise=1
  let rise_ps = rise_{$&code} * 1e12
  let fall_ps = fall_{$&code} * 1e12
  echo "rise_{$&code}_ps = $&rise_ps"
  echo "fall_{$&code}_ps = $&fall_ps"
  let index = index + 1
end
.endc
.end
