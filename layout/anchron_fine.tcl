# Anchron fine line and thermometer decoder, drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/anchron_fine.tcl

# device sizes: W (um, all fingers), L (um), fingers; they follow the cells' schematics
array set size {
  fast.pe {33.0 0.15 10}
  fast.ne {18.0 0.15 10}
  fast.pk {0.15 0.5 1}
  fast.nk {0.15 0.5 1}
  fast.pi {5.5 0.15 10}
  fast.ni {3.0 0.15 10}
  slow.pe {29.7 0.15 9}
  slow.ne {16.2 0.15 9}
  slow.pk {0.15 0.5 1}
  slow.nk {0.15 0.5 1}
  slow.pi {4.95 0.15 9}
  slow.ni {2.7 0.15 9}
  XD0P1 {1.2 0.13 1}   XD0P2 {1.2 0.13 1}   XD0P3 {1.2 0.13 1}
  XD0N1 {0.42 0.13 1}  XD0N2 {0.42 0.13 1}  XD0N3 {0.42 0.13 1}
  XD1P1 {0.84 0.13 1}  XD1P2 {0.84 0.13 1}
  XD1N1 {0.42 0.13 1}  XD1N2 {0.42 0.13 1}
  XD2P1 {0.84 0.13 1}  XD2P2 {0.84 0.13 1}  XD2P3 {0.84 0.13 1}
  XD2N1 {0.84 0.13 1}  XD2N2 {0.84 0.13 1}  XD2N3 {0.42 0.13 1}
  XD3P {0.42 0.13 1}   XD3N {0.42 0.13 1}
  XD4P1 {0.42 0.13 1}  XD4P2 {0.84 0.13 1}  XD4P3 {0.84 0.13 1}
  XD4N1 {0.84 0.13 1}  XD4N2 {0.84 0.13 1}  XD4N3 {0.84 0.13 1}
  XD5P1 {0.42 0.13 1}  XD5P2 {0.42 0.13 1}
  XD5N1 {0.84 0.13 1}  XD5N2 {0.84 0.13 1}
  XD6P1 {0.42 0.13 1}  XD6P2 {0.42 0.13 1}  XD6P3 {0.42 0.13 1}
  XD6N1 {1.26 0.13 1}  XD6N2 {1.26 0.13 1}  XD6N3 {1.26 0.13 1}
  buffer.p {0.84 0.13 1}
  buffer.n {0.42 0.13 1}
}

# decoder gates of stage k: device, type, drain, gate, source, as in the schematic
set gates {
  0 {XD0P1 p d0a f0 vdd  XD0P2 p d0b f1 d0a  XD0P3 p d0 f2 d0b
     XD0N1 n d0 f0 vss   XD0N2 n d0 f1 vss   XD0N3 n d0 f2 vss}
  1 {XD1P1 p d1a f1 vdd  XD1P2 p d1 f2 d1a
     XD1N1 n d1 f1 vss   XD1N2 n d1 f2 vss}
  2 {XD2P1 p d2a f1 vdd  XD2P2 p d2a f0 vdd  XD2P3 p d2 f2 d2a
     XD2N1 n d2 f1 d2b   XD2N2 n d2b f0 vss  XD2N3 n d2 f2 vss}
  3 {XD3P p d3 f2 vdd    XD3N n d3 f2 vss}
  4 {XD4P1 p d4 f2 vdd   XD4P2 p d4a f1 vdd  XD4P3 p d4 f0 d4a
     XD4N1 n d4 f2 d4b   XD4N2 n d4b f1 vss  XD4N3 n d4b f0 vss}
  5 {XD5P1 p d5 f2 vdd   XD5P2 p d5 f1 vdd
     XD5N1 n d5 f2 d5a   XD5N2 n d5a f1 vss}
  6 {XD6P1 p d6 f2 vdd   XD6P2 p d6 f1 vdd   XD6P3 p d6 f0 vdd
     XD6N1 n d6 f2 d6a   XD6N2 n d6a f1 d6b  XD6N3 n d6b f0 vss}
}

set top_cell anchron_fine
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# wiring rules (um)
set grid 0.005
set rail 0.6
set tap_gap 0.45
set space 0.21
set pad_length 0.72
set track_pitch 0.42
set logic_cont 0.40

# geometry helpers

proc snap {v} {
  global grid
  return [format %.3f [expr {round($v / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  paint $layer
}

proc hwire {layer x1 x2 y {width 0.2}} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {min($x1, $x2)}] [expr {$y - $h}] [expr {max($x1, $x2)}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
}

# one minimum via; the metal below and above get their endcaps along dir_lower and dir_upper (h or v)
proc cut {level x y dir_lower dir_upper} {
  set h 0.1
  set lower_side [expr {$level == 1 ? 0.105 : 0.1}]
  foreach {layer dir side} [list m$level $dir_lower $lower_side m[expr {$level + 1}] $dir_upper 0.1] {
    if {$dir eq "h"} {
      rect $layer [expr {$x - 0.15}] [expr {$y - $side}] [expr {$x + 0.15}] [expr {$y + $side}]
    } else {
      rect $layer [expr {$x - $side}] [expr {$y - 0.15}] [expr {$x + $side}] [expr {$y + 0.15}]
    }
  }
  rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack between two metals; the pads between are vertical bars that meet the area rule
proc stack {x y from to} {
  global pad_length
  for {set level $from} {$level < $to} {incr level} {
    cut $level $x $y [expr {$level == $from ? "h" : "v"}] v
    if {$level + 1 < $to} {
      vwire m[expr {$level + 1}] $x [expr {$y - $pad_length / 2}] [expr {$y + $pad_length / 2}]
    }
  }
}

proc label_port {name layer x1 y1 x2 y2} {
  box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
  label $name c $layer
  select area label
  port make
  select clear
}

# device generation: one cell for each parameter set, probed for its contacts and gate, then unlabelled
array set made {}
proc device {model w l nf args} {
  global made
  set key [list $model $w $l $nf {*}$args]
  if {[info exists made($key)]} {return $made($key)}
  set finger [snap [expr {double($w) / $nf}]]
  set name [magic::gencell_makecell sg13g2::sg13_lv_$model w $finger l $l nf $nf guard 0 doports 1 \
      viasrc 0 viadrn 0 viagate 0 {*}$args]
  load $name
  set xs {}
  foreach label {D S G D0 D1 D2 D3 D4 D5 D6 D7 S0 S1 S2 S3 S4 S5 S6 S7} {
    box values -999um -999um -999um -999um
    findlabel $label
    lassign [box values] x y
    if {$x == -999} continue
    if {[string index $label 0] eq "G"} {
      set gy $y
    } else {
      lappend xs $x
      set yc $y
    }
  }
  select top cell
  erase labels
  # the first two contacts give the pitch; the generator labels only some of the others
  lassign [lsort -real -unique $xs] x0 x1
  set xs {}
  for {set i 0} {$i <= $nf} {incr i} {lappend xs [expr {$x0 + $i * ($x1 - $x0)}]}
  set made($key) [dict create cell $name xs $xs yc $yc gy $gy w $finger \
      cdw [expr {max($finger - 0.14, 0.16)}] half [expr {[lindex $xs end] + 0.15}]]
  return $made($key)
}

proc place {info x y} {
  box values 0 0 0 0
  getcell [dict get $info cell] child 0 0 parent [snap $x]um [snap $y]um
}

# contact centre x, diffusion bottom and top, gate contact y, for a device whose origin is at (x, y)
proc cx {info x i} {return [expr {$x + [lindex [dict get $info xs] $i]}]}
proc ybot {info y} {return [expr {$y + [dict get $info yc] - [dict get $info w] / 2.0}]}
proc ytop {info y} {return [expr {$y + [dict get $info yc] + [dict get $info w] / 2.0}]}
proc ygate {info y} {return [expr {$y + [dict get $info gy]}]}
proc gate_side {info} {return [expr {[dict get $info gy] > [dict get $info yc] ? 1 : -1}]}

# metal1 over a contact strip, grown away from the gate contacts to the metal1 area rule;
# returns the strip's bottom and top
proc strip {info x i y} {
  set c [cx $info $x $i]
  set yc [expr {$y + [dict get $info yc]}]
  set cdw [dict get $info cdw]
  set grow [expr {max(0.36 - $cdw, 0)}]
  set bottom [expr {$yc - $cdw / 2.0}]
  set top [expr {$yc + $cdw / 2.0}]
  if {[gate_side $info] > 0} {
    set bottom [expr {$bottom - $grow}]
  } else {
    set top [expr {$top + $grow}]
  }
  rect m1 [expr {$c - 0.13}] $bottom [expr {$c + 0.13}] $top
  return [list $bottom $top]
}

# via on a strip, near the end it leaves from
proc strip_via {info x i y end} {
  lassign [strip $info $x $i $y] bottom top
  set middle [expr {($bottom + $top) / 2.0}]
  if {$end eq "top"} {
    set yv [expr {max($top - 0.16, $middle)}]
  } else {
    set yv [expr {min($bottom + 0.16, $middle)}]
  }
  cut 1 [cx $info $x $i] $yv v v
  return $yv
}

# devices

foreach kind {fast slow} {
  foreach {part model sides} {
    pe pmos {topc 0 botc 1}  ne nmos {topc 1 botc 0}
    pi pmos {topc 0 botc 1}  ni nmos {topc 1 botc 0}
    pk pmos {topc 0 botc 1}  nk nmos {topc 1 botc 0}
  } {
    lassign $size($kind.$part) w l nf
    # the keepers' own gate contact sits too close to their contacts at the default distance
    if {[string match *k $part]} {lappend sides gate_to_polycont 0.30}
    set dev($kind.$part) [device $model $w $l $nf conn_gates 1 {*}$sides]
  }
}

# the cells' contact scheme needs one finger pitch in all main devices, and one finger count
# in the four main devices of a cell; the slow cell may have fewer fingers than the fast one
foreach key [array names dev] {
  if {[string match *k $key]} continue
  set kind [lindex [split $key .] 0]
  set xs [dict get $dev($key) xs]
  set ref [dict get $dev($kind.ne) xs]
  set pitch [dict get $dev(fast.ne) xs]
  set step [expr {[lindex $xs 1] - [lindex $xs 0]}]
  set step_ref [expr {[lindex $pitch 1] - [lindex $pitch 0]}]
  if {[llength $xs] != [llength $ref] || abs($step - $step_ref) > 0.001} {
    error "$key: the main devices must share their finger length, and a cell's their count"
  }
}
foreach part {pk nk} {
  if {$size(fast.$part) ne $size(slow.$part)} {error "keeper $part must be the same in both cells"}
}

# decoder devices keep their contacts far enough from the gate for a metal2 drop from each
proc logic_device {name type} {
  global size logic_cont
  if {[info exists size($name)]} {
    lassign $size($name) w l nf
  } else {
    lassign $size(buffer.$type) w l nf
  }
  set sides [expr {$type eq "n" ? {topc 0 botc 1} : {topc 1 botc 0}}]
  return [device ${type}mos $w $l $nf gate_to_diffcont $logic_cont {*}$sides]
}

set stages 8
set logic {}
for {set k 0} {$k < $stages - 1} {incr k} {
  foreach {name type drain gate source} [dict get $gates $k] {
    lappend logic [list $k $name $type $drain $gate $source]
  }
  lappend logic [list $k XS${k}P p s$k d$k vdd] [list $k XS${k}N n s$k d$k vss]
  lappend logic [list $k XB${k}P p sb$k s$k vdd] [list $k XB${k}N n sb$k s$k vss]
}
set logic_gap 0.27
set logic_width 0
foreach entry $logic {
  lassign $entry k name type
  set info [logic_device $name $type]
  set logic_width [expr {$logic_width + 2 * [dict get $info half] + $logic_gap}]
}

# line frame: vss rail at y = 0; enable devices against the rails, input devices against the middle,
# so fast and slow cells share every row
proc wmax {part} {
  global dev
  return [expr {max([dict get $dev(fast.$part) w], [dict get $dev(slow.$part) w])}]
}

# distance from the diffusion edge to the gate contact's centre, which also bounds the poly beyond it
proc reach {part} {
  global dev
  set info $dev(fast.$part)
  return [expr {abs([dict get $info gy] - [dict get $info yc]) - [dict get $info w] / 2.0}]
}
set rh [expr {$rail / 2.0}]
set e_bot [expr {$rh + $tap_gap}]
set gate_gap 0.55
set y_gate_ni [expr {$e_bot + [wmax ne] + [reach ne] + $gate_gap + [reach ni] + [wmax ni] + [reach ni]}]
set y_track(0) [expr {$y_gate_ni + 0.6}]
set y_track(1) [expr {$y_track(0) + 1.0}]
set y_gate_pi [expr {$y_track(1) + 0.6}]
set y_vdd [expr {$y_gate_pi + [reach pi] + [wmax pi] + [reach pi] + $gate_gap + [reach pe] + [wmax pe] + $tap_gap + $rh}]
set p_top [expr {$y_vdd - $rh - $tap_gap}]

# keepers: drain contact low in the enable device's outer strip, gate on a metal3 rail of the other supply
set keep_n [expr {$e_bot + 0.2}]
set keep_p [expr {$p_top - 0.2}]
set keep_offset 0.1
set y_vdd_low [expr {$keep_n - [dict get $dev(fast.nk) yc] + [dict get $dev(fast.nk) gy] + $keep_offset}]
set y_vss_high [expr {$keep_p - [dict get $dev(fast.pk) yc] + [dict get $dev(fast.pk) gy] - $keep_offset}]
foreach kind {fast slow} {
  if {$y_vss_high - ($p_top - [dict get $dev($kind.pe) w] - [reach pe]) < 0.9} {
    error "$kind enable pmos too narrow to clear its keeper"
  }
  if {($e_bot + [dict get $dev($kind.ne) w] + [reach ne]) - $y_vdd_low < 0.9} {
    error "$kind enable nmos too narrow to clear its keeper"
  }
}

# column: devices, keeper, lane A (en_b) and lane B (en); both kinds get the wider kind's column
set main_half 0
foreach key [array names dev] {
  if {![string match *k $key]} {set main_half [expr {max($main_half, [dict get $dev($key) half])}]}
}
set keep_half [dict get $dev(fast.pk) half]
set x_dev [expr {$main_half + 0.35}]
set x_keep [expr {$x_dev + $main_half + 0.3 + $keep_half}]
set x_lane(A) [expr {$x_keep + $keep_half + 0.45}]
set x_lane(B) [expr {$x_lane(A) + 0.5}]
set column [snap [expr {$x_lane(B) + 0.5 + 0.2}]]
set line_width [expr {2 * $stages * $column}]

set edge 1.5
set width [snap [expr {max($line_width, $logic_width) + 2 * $edge}]]
set x0_line [snap [expr {($width - $line_width) / 2.0}]]
set x0_logic [snap [expr {($width - $logic_width) / 2.0}]]

# cells

proc draw_cell {kind} {
  global dev x_dev x_keep x_lane e_bot p_top y_gate_ni y_gate_pi y_vdd keep_n keep_p keep_offset
  load anchron_cell_$kind
  foreach part {ne ni pe pi nk pk} {set $part $dev($kind.$part)}
  set last [expr {[llength [dict get $ne xs]] - 1}]

  set y_ne [expr {$e_bot - [ybot $ne 0]}]
  set y_ni [expr {$y_gate_ni - [dict get $ni gy]}]
  set y_pi [expr {$y_gate_pi - [dict get $pi gy]}]
  set y_pe [expr {$p_top - [ytop $pe 0]}]
  set y_nk [expr {$keep_n - [dict get $nk yc]}]
  set y_pk [expr {$keep_p - [dict get $pk yc]}]
  foreach {info y} [list $ne $y_ne $ni $y_ni $pi $y_pi $pe $y_pe $nk $y_nk $pk $y_pk] {
    place $info [expr {$info eq $nk || $info eq $pk ? $x_keep : $x_dev}] $y
  }

  # contacts counted from the outer end: even ones n1 and p1 on metal2, joined across between
  # the pairs; odd ones rails (enable devices) and out (input devices). Counting from the
  # outer end keeps the keeper's contact on an inner node for an odd finger count too.
  set y_n1 [expr {([ytop $ne $y_ne] + [ybot $ni $y_ni]) / 2.0}]
  set y_p1 [expr {([ytop $pi $y_pi] + [ybot $pe $y_pe]) / 2.0}]
  hwire m2 [cx $ne $x_dev 0] [cx $ne $x_dev $last] $y_n1
  hwire m2 [cx $ne $x_dev 0] [cx $ne $x_dev $last] $y_p1
  for {set i 0} {$i <= $last} {incr i} {
    set x [cx $ne $x_dev $i]
    if {($last - $i) % 2 == 0} {
      vwire m2 $x [strip_via $ne $x_dev $i $y_ne top] [strip_via $ni $x_dev $i $y_ni bottom]
      vwire m2 $x [strip_via $pi $x_dev $i $y_pi top] [strip_via $pe $x_dev $i $y_pe bottom]
    } else {
      lassign [strip $ne $x_dev $i $y_ne] bottom
      vwire m1 $x 0 [expr {$bottom + 0.1}] 0.26
      lassign [strip $pe $x_dev $i $y_pe] bottom top
      vwire m1 $x [expr {$top - 0.1}] $y_vdd 0.26
      vwire m2 $x [strip_via $ni $x_dev $i $y_ni top] [strip_via $pi $x_dev $i $y_pi bottom]
    }
  }

  # keepers: drain to the enable device's outer strip, source to the rail, gate to the metal3 rail
  set outer [cx $ne $x_dev $last]
  foreach {info y rail_y yk} [list $nk $y_nk 0 $keep_n $pk $y_pk $y_vdd $keep_p] {
    hwire m1 $outer [cx $info $x_keep 0] $yk 0.16
    vwire m1 [cx $info $x_keep 1] $yk $rail_y 0.26
    set yg [ygate $info $y]
    set side [gate_side $info]
    rect m1 [expr {$x_keep - 0.23}] [expr {$yg - 0.08 * $side}] [expr {$x_keep + 0.23}] [expr {$yg + 0.3 * $side}]
    stack $x_keep [expr {$yg + $keep_offset * $side}] 1 3
  }

  # input: the two gate bars joined over an even contact near the centre, which has no metal2 there
  set xc [cx $ne $x_dev [expr {$last - 2 * ($last / 4)}]]
  vwire m1 $xc [ygate $ni $y_ni] [ygate $pi $y_pi]
  set outs {}
  for {set i [expr {1 - $last % 2}]} {$i <= $last} {incr i 2} {lappend outs [cx $ne $x_dev $i]}

  # enable gates out to their lanes
  foreach {info y lane} [list $pe $y_pe A $ne $y_ne B] {
    set yg [ygate $info $y]
    hwire m1 [expr {$outer - 0.1}] [expr {$x_lane($lane) + 0.15}] $yg
    stack $x_lane($lane) $yg 1 4
    set lane_y($lane) $yg
  }
  return [list $lane_y(A) $lane_y(B) $xc $outs]
}

drc off
foreach kind {fast slow} {
  lassign [draw_cell $kind] lane_y($kind.A) lane_y($kind.B) x_in($kind) x_out($kind)
}

load $top_cell
box values 0 0 0 0

# stages: fast and slow cells alternate and abut, in one orientation
for {set k 0} {$k < $stages} {incr k} {
  foreach kind {fast slow} offset {0 1} {
    set x [snap [expr {$x0_line + (2 * $k + $offset) * $column}]]
    box values 0 0 0 0
    getcell anchron_cell_$kind child 0 0 parent ${x}um 0
    set x_col($k.$kind) $x
  }
}

# stage nodes on two metal3 tracks in the middle: stage k drives track k % 2
label_port in m3 0 [expr {$y_track(1) - 0.1}] 0.4 [expr {$y_track(1) + 0.1}]
hwire m3 0 [expr {$x_col(0.slow) + $x_in(slow) + 0.15}] $y_track(1)
for {set k 0} {$k < $stages} {incr k} {
  set t [expr {$k % 2}]
  foreach kind {fast slow} {
    stack [expr {$x_col($k.$kind) + $x_in($kind)}] $y_track([expr {1 - $t}]) 1 3
    foreach x $x_out($kind) {
      cut 2 [expr {$x_col($k.$kind) + $x}] $y_track($t) v h
    }
  }
  set start [expr {$x_col($k.fast) + [lindex $x_out(fast) 0] - 0.15}]
  if {$k == $stages - 1} {
    hwire m3 $start $width $y_track($t)
    label_port out m3 [expr {$width - 0.4}] [expr {$y_track($t) - 0.1}] $width [expr {$y_track($t) + 0.1}]
  } else {
    hwire m3 $start [expr {$x_col([expr {$k + 1}].slow) + $x_in(slow) + 0.15}] $y_track($t)
  }
}

# supplies: metal1 rails over taps, metal3 keeper rails, spines on metal2 at the right edge
proc tap {type x1 x2 y} {
  set plus [expr {$type eq "p" ? "psd" : "nsd"}]
  set contact [expr {$type eq "p" ? "psc" : "nsc"}]
  rect $plus $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
  rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}
set spine_vss [expr {$width - 1.0}]
set spine_vdd [expr {$width - 0.5}]
tap p 0.4 [expr {$width - 0.4}] 0
hwire m1 0 $width 0 $rail
tap n 0.4 [expr {$width - 0.4}] $y_vdd
hwire m1 0 $width $y_vdd $rail
rect nwell 0 [expr {$y_gate_pi - 0.23}] $width [expr {$y_vdd + $rh + 0.3}]
hwire m3 0 [expr {$spine_vss + 0.15}] $y_vss_high
hwire m3 0 [expr {$spine_vdd + 0.15}] $y_vdd_low
cut 1 $spine_vss 0 h v
cut 2 $spine_vss $y_vss_high v h
vwire m2 $spine_vss 0 $y_vss_high
cut 1 $spine_vdd $y_vdd h v
cut 2 $spine_vdd $y_vdd_low v h
label_port vss m1 0 [expr {-$rh}] 0.4 $rh
label_port vdd m1 0 [expr {$y_vdd - $rh}] 0.4 [expr {$y_vdd + $rh}]

# stage 7 is always fast: its enables tie to the keeper rails
foreach {kind lane level} {fast A vss fast B vdd slow A vdd slow B vss} {
  set x [expr {$x_col(7.$kind) + $x_lane($lane)}]
  set y [expr {$level eq "vss" ? $y_vss_high : $y_vdd_low}]
  vwire m4 $x $lane_y($kind.$lane) $y
  cut 3 $x $y h v
}

# decoder rows: nmos hung from the vss rail, pmos on a rail of their own, tracks between
set n_top [expr {-$rh - $tap_gap}]
set x $x0_logic
set n_gate 0
foreach entry $logic {
  lassign $entry k name type
  set info [logic_device $name $type]
  set x [expr {$x + [dict get $info half]}]
  set logic_x($name) $x
  set x [expr {$x + [dict get $info half] + $logic_gap}]
  if {$type eq "n"} {
    set logic_y($name) [expr {$n_top - [ytop $info 0]}]
    set n_gate [expr {min($n_gate, [ygate $info $logic_y($name)])}]
  }
}
set tracks 13
set y_first [expr {$n_gate - 0.6}]
proc track_y {i} {
  global y_first track_pitch
  return [expr {$y_first - $i * $track_pitch}]
}
set p_gate [expr {[track_y [expr {$tracks - 1}]] - 0.6}]
set p_bottom 0
set p_diff_top $p_gate
foreach entry $logic {
  lassign $entry k name type
  if {$type eq "p"} {
    set info [logic_device $name $type]
    set logic_y($name) [expr {$p_gate - [dict get $info gy]}]
    set p_bottom [expr {min($p_bottom, [ybot $info $logic_y($name)])}]
    set p_diff_top [expr {min($p_diff_top, [ytop $info $logic_y($name)])}]
  }
}
set y_dvdd [expr {$p_bottom - $tap_gap - $rh}]
tap n 0.4 [expr {$width - 0.4}] $y_dvdd
hwire m1 0 $width $y_dvdd $rail
rect nwell 0 [expr {$y_dvdd - $rh - 0.3}] $width [expr {$p_diff_top + 0.45}]
cut 1 $spine_vdd $y_dvdd h v
vwire m2 $spine_vdd $y_dvdd $y_vdd

# track of each decoder net: f0..f2 shared, then five for each stage, alternating between two sets
proc track_of {net k} {
  if {[regexp {^f([0-2])$} $net -> bit]} {return $bit}
  set base [expr {3 + ($k % 2) * 5}]
  if {[regexp {^d[0-9]$} $net]} {return $base}
  if {[regexp {^s[0-9]$} $net]} {return [expr {$base + 1}]}
  if {[regexp {^sb[0-9]$} $net]} {return [expr {$base + 2}]}
  return -1
}

# each terminal that is not a rail drops on metal2 to its track
array set drops {}
array set inner {}
foreach entry $logic {
  lassign $entry k name type drain gate source
  set info [logic_device $name $type]
  set x $logic_x($name)
  set y $logic_y($name)
  place $info $x $y
  set toward [expr {$type eq "n" ? "bottom" : "top"}]
  set rail_net [expr {$type eq "n" ? "vss" : "vdd"}]
  set rail_y [expr {$type eq "n" ? 0 : $y_dvdd}]
  foreach net [list $drain $source] i {0 1} {
    if {$net eq $rail_net} {
      lassign [strip $info $x $i $y] bottom top
      if {$type eq "n"} {vwire m1 [cx $info $x $i] [expr {$top - 0.1}] $rail_y 0.26} \
      else {vwire m1 [cx $info $x $i] [expr {$bottom + 0.1}] $rail_y 0.26}
    } else {
      lappend drops($k.$net) [list [cx $info $x $i] [strip_via $info $x $i $y $toward]]
    }
  }
  set yg [ygate $info $y]
  set side [gate_side $info]
  rect m1 [expr {$x - 0.13}] [expr {$yg - 0.08 * $side}] [expr {$x + 0.13}] [expr {$yg + 0.28 * $side}]
  cut 1 $x $yg v v
  lappend drops([expr {$gate in {f0 f1 f2} ? 0 : $k}].$gate) [list $x $yg]
}

# enable lanes come down into the channel: s_k feeds the fast cell's en_b and the slow cell's en
array set lanes {}
for {set k 0} {$k < $stages - 1} {incr k} {
  lappend lanes($k.s$k) [expr {$x_col($k.fast) + $x_lane(A)}] [expr {$x_col($k.slow) + $x_lane(B)}]
  lappend lanes($k.sb$k) [expr {$x_col($k.fast) + $x_lane(B)}] [expr {$x_col($k.slow) + $x_lane(A)}]
  foreach {kind lane net} [list fast A s$k fast B sb$k slow A sb$k slow B s$k] {
    set lane_net($k.$kind.$lane) $net
  }
}

# internal nets take the set's two spare tracks in order
array set spans {}
foreach key [lsort [array names drops]] {
  lassign [split $key .] k net
  set t [track_of $net $k]
  if {$t < 0} {
    set base [expr {3 + ($k % 2) * 5 + 3}]
    set t [expr {[info exists inner($k)] ? $base + 1 : $base}]
    set inner($k) 1
  }
  set yt [track_y $t]
  set xs {}
  foreach drop $drops($key) {
    lassign $drop x yv
    set length [expr {abs($yv - $yt)}]
    set beyond [expr {$length < $pad_length ? $pad_length - $length : 0}]
    vwire m2 $x $yv [expr {$yv > $yt ? $yt - $beyond : $yt + $beyond}]
    cut 2 $x $yt v h
    lappend xs $x
  }
  if {[info exists lanes($k.$net)]} {
    foreach x $lanes($k.$net) {
      cut 3 $x $yt h v
      lappend xs $x
    }
  }
  set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
  set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
  if {$net in {f0 f1 f2}} {
    set x1 0
    label_port $net m3 0 [expr {$yt - 0.1}] 0.4 [expr {$yt + 0.1}]
  }
  foreach other [array names spans $t.*] {
    lassign $spans($other) a b
    if {$x1 < $b + $space && $a < $x2 + $space} {error "track $t: $key overlaps $other"}
  }
  set spans($t.$key) [list $x1 $x2]
  hwire m3 $x1 $x2 $yt
}

# lanes from the channel up to the enable stacks
for {set k 0} {$k < $stages - 1} {incr k} {
  foreach kind {fast slow} {
    foreach lane {A B} {
      set net $lane_net($k.$kind.$lane)
      set yt [track_y [track_of $net $k]]
      vwire m4 [expr {$x_col($k.$kind) + $x_lane($lane)}] $yt $lane_y($kind.$lane)
    }
  }
}

# output
select top cell

lassign [box values] x1 y1 x2 y2
puts "anchron_fine: [snap [expr {$x2 - $x1}]] x [snap [expr {$y2 - $y1}]] um"
file mkdir $out_dir
if {[info exists env(LAYOUT_DRC)]} {
  drc style drc(full)
  drc on
  drc check
  drc catchup
  puts "magic drc: [drc listall count total]"
  foreach item [drc listall why] {puts $item}
}
gds write $out_dir/$top_cell.gds
quit -noprompt
