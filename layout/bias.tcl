# run from the project root, by make

set out [file join [pwd] build layout]
set cells [file join $out bias_cells]
file mkdir $cells
load bias -force
source [file join [file dirname [info script]] paint.tcl]

set west -46.0
set east 46.0
set pitch 0.7

# rows from the bottom: resistors between two substrate rails, the nfets, the mirror row, the well rail, the other pfets
set rows(res_vss) 0.0
set rows(res) 7.8
set rows(vss) 16.3
set rows(n) 26.2
set rows(mid_vss) 37.9
set rows(p1) 40.9
set rows(vdd) 44.6
set rows(p2) 51.1
set top 57.6

# track bands: first track, direction away from its row, nets in order
# bias_ok follows vdd during the ramp until okb rises, so okb takes the tracks nearest its devices and
# mn6 stands beside mn13. Every femtofarad on okb raised that glitch by about 30 mV at tt.
set bands {
  res_bottom 1.0 1 {nd37}
  res_top 14.6 1 {nr0 nd0}
  n_sd 25.6 -1 {okb bias_ok qh dq dn pq sx dd nb pb nd37 nd0 nr0}
  n_gate 33.3 1 {okb dn dq dd sx nb}
  p1_gate 39.6 -1 {pb vdd}
  p1_sd 41.5 1 {nb pb ibias dd}
  p2_sd 50.5 -1 {okb bias_ok dq qh dn pq sx sy}
  p2_gate 53.0 1 {okb dn dq pq dd nb}
}
foreach {band first step nets} $bands {
  set k 0
  foreach net $nets {
    set track($band,$net) [expr {$first + $step * $pitch * $k}]
    incr k
  }
}

# m1 stubs from a terminal edge to a track, or to a rail
set hooks {}
proc hook {band net x from} {
  global hooks rail
  if {[info exists rail($band,$net)]} {
    wire m1 0.23 $x $from $x $rail($band,$net)
  } else {
    lappend hooks [list $band $net $x $from]
  }
}

# a row of devices west to east: name model w l nf gate net, strip nets west to east
proc row {kind base sd_band gate_band xc gap devices} {
  set span 0
  foreach {name model w l nf gate strips} $devices {
    set span [expr {$span + $nf * ($l + 0.29) + 0.6 + $gap}]
  }
  set x [expr {$xc - ($span - $gap) / 2}]
  foreach {name model w l nf gate strips} $devices {
    set half [expr {$nf * ($l + 0.29) / 2 + 0.3}]
    set x [expr {$x + $half}]
    if {$kind eq "top"} {
      place $name $model $x [expr {$base + $w / 2.0 + 0.095}] w $w l $l nf $nf guard 0 topc 1 botc 0
    } else {
      place $name $model $x [expr {$base - $w / 2.0 - 0.12}] w $w l $l nf $nf guard 0 topc 0 botc 1
    }
    set i 0
    foreach net $strips {
      lassign [sd $name $i] xs b t
      hook $sd_band $net $xs [expr {$kind eq "top" ? $b : $t}]
      incr i
    }
    for {set i 0} {$i < $nf} {incr i} {
      lassign [gate $name $i] x1 y1 x2 y2
      hook $gate_band $gate [expr {($x1 + $x2) / 2}] [expr {$kind eq "top" ? $y2 : $y1}]
    }
    set x [expr {$x + $half + $gap}]
  }
}

# supply rails
set rail(n_sd,vss) $rows(vss)
set rail(res_top,vss) $rows(vss)
set rail(res_bottom,vss) $rows(res_vss)
set rail(p1_sd,vdd) $rows(vdd)
set rail(p2_sd,vdd) $rows(vdd)
foreach y [list $rows(res_vss) $rows(vss) $rows(mid_vss)] { ptap $west $east $y }
ntap $west $east $rows(vdd)
r nwell [expr {$west - 0.4}] 39.9 [expr {$east + 0.4}] 52.8

# nfets: the detector's logic west, then the detector and multiplier pairs, start-up east
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
row top $rows(n) n_sd n_gate 0 0.8 [list \
  mn6 $nmos 0.42 0.5 1 okb {nd37 vss} \
  mn13 $nmos 0.42 0.15 1 okb {bias_ok vss} \
  mn12 $nmos 0.42 2 1 dq {okb vss} \
  mc11 $nmos 6 8 1 dq {vss vss} \
  mn11 $nmos 0.42 0.5 1 dn {dq vss} \
  mn10 $nmos 0.42 0.5 1 dn {vss qh} \
  mn7 $nmos 0.42 1 1 dd {dn vss} \
  mn5 $nmos 1 2 1 nb {pq vss} \
  mn4 $nmos 5 2 8 nb {nd0 dd nd0 dd nd0 dd nd0 dd nd0} \
  mn2 $nmos 5 2 8 nb {nr0 pb nr0 pb nr0 pb nr0 pb nr0} \
  mn1 $nmos 5 2 1 nb {nb vss} \
  ms3 $nmos 5 1 1 nb {vss sx} \
  ms6 $nmos 4 1 1 sx {dd vss} \
  ms5 $nmos 1.5 1 1 sx {pb vss} \
  ms4 $nmos 0.5 4 1 sx {vss sx}]

# mirror units in one row, a dummy at each end, every source on the east strip
set units {}
foreach {name net} {mpd0 vdd mp3a ibias mp3b ibias mp1 nb mp2 pb mp3c ibias mp3d ibias mp4 dd mpd1 vdd} {
  lappend units $name $pmos 0.5 8 1 [expr {$net eq "vdd" ? "vdd" : "pb"}] [list $net vdd]
}
row bottom $rows(p1) p1_sd p1_gate 0 0.7 $units

row top $rows(p2) p2_sd p2_gate -6 1.0 [list \
  mp13 $pmos 0.84 0.15 1 okb {bias_ok vdd} \
  mp12 $pmos 0.42 2 1 dq {okb vdd} \
  mp10 $pmos 0.42 0.5 1 dn {qh dq} \
  mp8 $pmos 0.42 4 1 pq {vdd qh} \
  mp7 $pmos 0.42 1 1 dd {dn vdd} \
  mp5 $pmos 0.42 4 1 pq {pq vdd} \
  ms2 $pmos 0.5 20 1 nb {sx sy} \
  ms1 $pmos 0.5 20 1 nb {sy vdd}]

# resistors: identical segments in one block each, a dummy at each end, linked head to head
proc chain {name x segments first taps} {
  global rows terminal
  place $name sky130_fd_pr__res_high_po_0p35 $x $rows(res) l 8 nx [expr {$segments + 2}] guard 0
  set tops {}
  set bottoms {}
  foreach rect [lsort -real -index 0 $terminal($name,head)] {
    lassign $rect x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2}]
    if {$y1 > $rows(res)} { lappend tops [list $xm $y2 $y1] } else { lappend bottoms [list $xm $y1 $y1] }
  }
  set ends(res_top) $tops
  set ends(res_bottom) $bottoms
  foreach band {res_top res_bottom} {
    foreach i [list 0 [expr {$segments + 1}]] {
      lassign [lindex $ends($band) $i] xh y
      hook $band vss $xh $y
    }
  }

  # segment 1 starts at the top, and segment k meets k + 1 at the bottom for odd k
  lassign [lindex $ends(res_top) 1] xh y
  hook res_top $first $xh $y
  for {set k 1} {$k < $segments} {incr k} {
    set band [expr {$k % 2 ? "res_bottom" : "res_top"}]
    lassign [lindex $ends($band) $k] xa y base
    lassign [lindex $ends($band) [expr {$k + 1}]] xb
    r m1 [expr {$xa - 0.125}] [expr {$base + 0.025}] [expr {$xb + 0.125}] [expr {$base + 0.6}]
    if {[dict exists $taps $k]} { hook $band [dict get $taps $k] $xa $y }
  }
  set band [expr {$segments % 2 ? "res_bottom" : "res_top"}]
  lassign [lindex $ends($band) $segments] xh y
  hook $band vss $xh $y
}
set segment 0.83
chain rd [expr {$west + 1.5 + 22.5 * $segment}] 43 nd0 {37 nd37}
chain rb [expr {$east - 1.5 - 16.5 * $segment}] 31 nr0 {}

# tracks: each hook's stub and via, then the m2 line over the hooks
foreach item $hooks {
  lassign $item band net x from
  set y $track($band,$net)
  wire m1 0.23 $x $from $x $y
  v1 $x $y
  lappend reach($band,$net) $x
}

# columns on m3 join a net's tracks, each at its own x near the middle of its hooks
set taken {}

# a column's via pad must not stand just beside a hook's, where the two leave a notch
proc free {x clear {hooks {}}} {
  global taken
  foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10 11 -11 12 -12} {
    set try [grid [expr {$x + 0.5 * $step}]]
    set ok 1
    foreach {other width} $taken {
      if {abs($try - $other) < $clear + $width} { set ok 0; break }
    }
    foreach other $hooks {
      if {abs($try - $other) < 0.6} { set ok 0; break }
    }
    if {$ok} {
      lappend taken $try $clear
      return $try
    }
  }
  error "no room for a column near $x"
}
set joined {nb pb sx dd pq dn qh dq okb bias_ok nr0 nd0 nd37 ibias vdd}
set wanted(ibias) -34.0
set wanted(bias_ok) -37.5
set wanted(vdd) 44.5
foreach net $joined {
  set xs {}
  set ys {}
  foreach key [array names reach *,$net] {
    lassign [split $key ,] band
    lappend xs {*}$reach($key)
    lappend ys $track($key)
  }
  if {[info exists wanted($net)]} {
    set x [free $wanted($net) [expr {$net eq "vdd" ? 1.2 : 0.8}] $xs]
  } else {
    set sum 0
    foreach value $xs { set sum [expr {$sum + $value}] }
    set x [free [expr {$sum / [llength $xs]}] 0.8 $xs]
  }
  set column($net) $x
  foreach key [array names reach *,$net] {
    lappend reach($key) $x
    v2 $x $track($key)
  }
  set span($net) [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}
foreach key [array names reach] {
  set xs [lsort -real $reach($key)]
  if {[llength $xs] > 1} { wire m2 0.3 [lindex $xs 0] $track($key) [lindex $xs end] $track($key) }
}
foreach net $joined {
  lassign $span($net) y1 y2
  if {$net in {ibias bias_ok}} { set y2 $top }
  if {$net ne "vdd"} { column $column($net) $y1 $y2 }
}

# supplies: m3 columns over every rail
proc rail_via {x y} { foreach dx {-0.3 0.3} { v12 [expr {$x + $dx}] $y } }
set column(vss) [free -44.5 1.2]
foreach y [list $rows(res_vss) $rows(vss) $rows(mid_vss)] { rail_via $column(vss) $y }
wire m3 1.0 $column(vss) $rows(res_vss) $column(vss) $rows(mid_vss)
rail_via $column(vdd) $rows(vdd)
wire m3 1.0 $column(vdd) $track(p1_gate,vdd) $column(vdd) $rows(vdd)

# ports in the order of the schematic, ibias and bias_ok on the north edge
set index 0
pin vdd m3 [expr {$column(vdd) - 0.5}] [expr {$rows(vdd) - 2.0}] [expr {$column(vdd) + 0.5}] [expr {$rows(vdd) - 1.0}]
pin vss m3 [expr {$column(vss) - 0.5}] 20.0 [expr {$column(vss) + 0.5}] 21.0
foreach name {ibias bias_ok} {
  pin $name m3 [expr {$column($name) - 0.2}] [expr {$top - 1.0}] [expr {$column($name) + 0.2}] $top
}

select top cell
if {![info exists keep]} {
  gds write [file join $out bias.gds]
  quit -noprompt
}
