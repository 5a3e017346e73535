# Ring divider on sg13g2_dfrbp_1, as in the ring bench, mapped ahead of the stock
# synthesis, which would take sg13g2_dfrbpq_1. The flops get fixed names for the SDC.
set divider anchron_ring_divider*
yosys proc $divider
opt $divider
simplemap $divider
dfflibmap {*}[concat {*}[lmap lib $::env(LIB_FILES) {list -liberty $lib}]] \
  -dont_use sg13g2_dfrbpq_* $divider
opt_clean $divider
select -assert-count 2 $divider/t:sg13g2_dfrbp_1
select -assert-none $divider/t:\$_*DFF*

foreach {wire name} {half half_reg divided divided_reg} {
  set flop [string trim [tee -q -s result.string \
    select -list $divider/w:$wire %ci:+\[Q\] $divider/t:sg13g2_dfrbp_1 %i]]
  if { [llength $flop] != 1 } {
    error "ring divider: no single flop drives $wire"
  }
  set slash [string first / $flop]
  yosys cd [string range $flop 0 [expr { $slash - 1 }]]
  yosys rename [string range $flop [expr { $slash + 1 }] end] $name
  yosys cd
}
select -assert-count 2 $divider/c:half_reg $divider/c:divided_reg
