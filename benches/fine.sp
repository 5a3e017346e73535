fine line: tap-mux output stage into anchron_fine, loaded as at the top level, fine codes 0 to 7 in one run
.csparam vmid={vdd/2}
.csparam vio_mid={vddio/2}

* schedule
* Each code gets a warm-up period and a measured one, as in a run from its own operating
* point: a rise 2.65 ns after a fall comes out up to 0.65 ps earlier than one after a rest,
* because the keepers of the disabled cells take a few ns to restore their inner nodes.
* A code change kicks the inner node of a newly disabled fast cell 80 mV past the rail, and
* its keeper restores it with a time constant of 1.4 ns at ss_hot, so a code is set 9 ns
* before its warm-up period. The next code is set 2.35 ns after the measured falling input
* edge, 0.55 ns after the slowest fall crossing seen (a mismatch sample at ss_cold).
.param edge=50p
.param width=1.35n
.param period=4n
.param first=4.1n
.param settle=9n
.param span=16.7n
.csparam first_cs={first}
.csparam span_cs={span}
.csparam width_cs={width}
.csparam period_cs={period}
.csparam stop_cs={first + 7*span + width + 3n}

Vdd vdd 0 {vdd}

* codes 0 to 7 in turn, through the decoder
Vf0 f0 0 pulse(0 {vdd} {first+span-period-settle} {edge} {edge} {span-edge} {2*span})
Vf1 f1 0 pulse(0 {vdd} {first+2*span-period-settle} {edge} {edge} {2*span-edge} {4*span})
Vf2 f2 0 pulse(0 {vdd} {first+4*span-period-settle} {edge} {edge} {4*span-edge} {8*span})

* input: the warm-up and the measured period of each code, from two sources in series
Vwarm src mid pulse(0 {vdd} {first-period} {edge} {edge} {width-edge} {span})
Vmeasure mid 0 pulse(0 {vdd} {first} {edge} {edge} {width-edge} {span})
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

* outn only for the stops
.save v(in) v(fout) v(outn)

* Go straight to gmin stepping. The plain Newton attempt failed at every code of the
* CI run of 2205693 and costs 100 iterations, and gmin stepping starts from zero either way.
.option noopiter

.control

* The step is 10 ps from 50 ps before each warm-up falling edge, measured rise and measured
* fall to that edge's fout crossing, and may grow elsewhere: ngspice reads its largest
* step anew on each resume. With long steps through the warm-up falling edge, the measured
* rise moved by up to 0.16 ps. Each window's largest step is checked.
* A stop on a fout crossing also needs outn on the far side, because fout is already past
* vmid when its window opens. After a late warm-up edge (ss_cold) outn can still be on
* its way, and such a stop would end the measured window at once.
let code = 0
let wake = first_cs - period_cs + width_cs - 50p
set nostepsizelimit
stop when time > $&wake
tran 10p $&stop_cs
while code < 8
  let rise = first_cs + code * span_cs

  * windows 0 to 2: warm-up fall, measured rise, measured fall
  let window = 0
  while window < 3
    delete all
    unset nostepsizelimit
    let from = length(time) - 1
    if window = 1
      if v(outn)[from] < vio_mid
        stop when v(outn) gt $&vio_mid
        resume
        delete all
      end
      stop when v(fout) lt $&vmid when v(outn) gt $&vio_mid
    else
      stop when v(fout) gt $&vmid when v(outn) lt $&vio_mid
    end
    resume
    delete all

    * largest step of the window
    let last = length(time) - 1
    let largest = vecmax(time[from + 1, last] - time[from, last - 1])
    if largest > 10.001p
      echo "Error: a step of $&largest s in the 10 ps window $&window of code $&code"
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
      if code < 7 | window < 2
        set nostepsizelimit
        stop when time > $&wake
        resume
      end
    end
    let window = window + 1
  end
  let code = code + 1
end
delete all

let code = 0
while code < 8
  let start = first_cs + code * span_cs - 50p
  let later = start + width_cs
  meas tran tr{$&code} trig v(in) val=$&vmid td=$&start rise=1 targ v(fout) val=$&vmid td=$&start fall=1
  meas tran tf{$&code} trig v(in) val=$&vmid td=$&later fall=1 targ v(fout) val=$&vmid td=$&later rise=1
  let rise_ps = tr{$&code} * 1e12
  let fall_ps = tf{$&code} * 1e12
  echo "rise_{$&code}_ps = $&rise_ps"
  echo "fall_{$&code}_ps = $&fall_ps"
  let code = code + 1
end
.endc
.end
