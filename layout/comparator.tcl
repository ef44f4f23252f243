# run from the project root, by make layout

set out [file join [pwd] build layout]
set cells [file join $out comparator_cells]
file mkdir $cells
load comparator -force
source [file join [file dirname [info script]] paint.tcl]

set west -52.0

# autozero capacitors; the generator stops at 30 um, so its limits are raised for the 31 um plates
set capx 18.5
place ccp sky130_fd_pr__cap_mim_m3_1 [expr {-$capx}] 0 w 31 l 31 wmax 31 lmax 31
place ccm sky130_fd_pr__cap_mim_m3_1 $capx 0 w 31 l 31 wmax 31 lmax 31

# vss frame on m3 and m4 around both, with the same openings above each
foreach layer {m3 m4} {
  r $layer -37.8 -18.57 37.8 -16.97
  r $layer -37.8 -18.57 -36.2 18.57
  r $layer 36.2 -18.57 37.8 18.57
  r $layer -0.8 -18.57 0.8 18.57
}
r m3 -37.8 16.97 37.8 18.57
set edges {-37.8}
foreach x [list [expr {-$capx}] $capx] {
  lappend edges [expr {$x + 8.5}] [expr {$x + 11.5}] [expr {$x + 14.7}] [expr {$x + 17.67}]
}
lappend edges 37.8
foreach {a b} $edges { r m4 $a 16.97 $b 18.57 }
foreach x {-37 0 37} { foreach y {-17.77 17.77} { v3 $x $y } }

# plate stubs up through the openings, to m3 above the frame
set rows(capline_g) 20.8
set rows(capline_b) 21.6
foreach cap {ccp ccm} x [list [expr {-$capx}] $capx] {
  r m4 [expr {$x + 9.5}] 15.0 [expr {$x + 10.5}] 20.1
  v3 [expr {$x + 10}] 19.9
  lassign [lindex $terminal($cap,bottom) 0] a b c d
  set xb [expr {($a + $c) / 2}]
  r m4 [expr {$xb - 0.24}] 15.0 [expr {$xb + 0.24}] 20.1
  v3 $xb 19.9
  set stub($cap,top) [expr {$x + 10}]
  set stub($cap,bottom) $xb
}

# switch row: substrate rail, nfets, clock buses, pfets, well rail
set rows(switch_vss) 24.0
set rows(switch_n) 25.6
set rows(switch_p) 35.3
set rows(switch_vdd) 37.0
set buses {vref vtap phi1 phi2 phi1e pr pr_b lc phi1e_b phi2_b phi1_b}
foreach bus $buses {
  set rows($bus) [expr {27.0 + 0.7 * [lsearch $buses $bus]}]
}

# one transmission gate; its a column lies on the outer side
proc tgate {name xc side en en_b {wp 1.5}} {
  global rows column
  place ${name}_n sky130_fd_pr__nfet_01v8_lvt $xc $rows(switch_n) w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
  place ${name}_p sky130_fd_pr__pfet_01v8_lvt $xc $rows(switch_p) w $wp l 0.35 nf 1 guard 0 topc 0 botc 1
  set column($name,a) [expr {$xc + 1.1 * $side}]
  set column($name,b) [expr {$xc - 1.1 * $side}]
  set ends {}
  foreach device [list ${name}_n ${name}_p] {
    foreach i {0 1} {
      lassign [sd $device $i] x b t
      set y [expr {($b + $t) / 2}]
      set x [expr {$x + ($i ? 0.04 : -0.04)}]
      set end [expr {($i == 0) == ($side < 0) ? "a" : "b"}]
      v1 $x $y
      wire m2 0.3 $x $y $column($name,$end) $y
      v2 $column($name,$end) $y
      lappend ends $y
    }
  }
  foreach end {a b} { wire m3 0.4 $column($name,$end) [lindex $ends 0] $column($name,$end) [lindex $ends end] }
  lassign [gate ${name}_n 0] x1 y1 x2 y2
  set x [expr {($x1 + $x2) / 2}]
  wire m1 0.35 $x $y2 $x $rows($en)
  v1 $x $rows($en)
  lassign [gate ${name}_p 0] x1 y1 x2 y2
  set x [expr {($x1 + $x2) / 2}]
  wire m1 0.35 $x $y1 $x $rows($en_b)
  v1 $x $rows($en_b)
}

# feedback switches: an outer and an inner gate sharing the mid column
set switches {
  sw_fbpo -12.7 -1 phi1e phi1e_b
  sw_fbpi -10.5 -1 phi1e phi1e_b
  sw_tap  -6.5  -1 phi2  phi2_b
  sw_refp -2.5  -1 phi1  phi1_b
  sw_refm  2.5   1 phi1  phi1_b
  sw_cmp   6.5   1 phi2  phi2_b
  sw_fbmi 10.5   1 phi1e phi1e_b
  sw_fbmo 12.7   1 phi1e phi1e_b
}
foreach {name xc side en en_b} $switches { tgate $name $xc $side $en $en_b }

# output reset of the preamp, east of the supply column
tgate sw_pr 19.6 1 pr pr_b 2

# the mid of each feedback switch held at vref through phi2, from the outer side
proc hold {name x mid side} {
  global rows
  place $name sky130_fd_pr__nfet_01v8_lvt $x $rows(switch_n) w 0.42 l 0.8 nf 1 guard 0 topc 1 botc 0
  set inner [expr {$side < 0 ? 1 : 0}]
  lassign [sd $name $inner] xd b t
  wire m1 0.23 $xd $b $xd $rows(hold)
  v1 $xd $rows(hold)
  wire m2 0.3 $xd $rows(hold) $mid $rows(hold)
  v2 $mid $rows(hold)
  column $mid $rows(hold) $rows(switch_n)
  lassign [sd $name [expr {1 - $inner}]] xs b t
  v1 $xs [expr {($b + $t) / 2}]
  wire m2 0.3 $xs [expr {($b + $t) / 2}] $xs $rows(vref)
  lassign [gate $name 0] x1 y1 x2 y2
  set xg [expr {($x1 + $x2) / 2}]
  wire m1 0.35 $xg $y2 $xg $rows(phi2)
  v1 $xg $rows(phi2)
}
set rows(hold) 24.9
hold mn_holdp -15.2 $column(sw_fbpo,b) -1
hold mn_holdm 15.2 $column(sw_fbmo,b) 1

ptap -18.0 22.0 $rows(switch_vss)
ntap -14.0 21.5 $rows(switch_vdd)
r nwell -14.5 34.0 22.0 37.6
foreach bus $buses { wire m2 0.3 $west $rows($bus) 21.0 $rows($bus) }

# switch columns on m3: inputs from the buses, bottom plates down to the capacitor lines
foreach name {sw_tap sw_refp sw_refm sw_cmp} {
  column $column($name,a) $rows(vref) $rows(switch_p)
  column $column($name,b) $rows(capline_b) $rows(switch_p)
  v2 $column($name,b) $rows(capline_b)
}
foreach name {sw_refp sw_refm sw_cmp} { v2 $column($name,a) $rows(vref) }
v2 $column(sw_tap,a) $rows(vtap)
column $column(sw_fbpi,b) $rows(capline_g) $rows(switch_p)
column $column(sw_fbmi,b) $rows(capline_g) $rows(switch_p)
v2 $column(sw_fbpi,b) $rows(capline_g)
v2 $column(sw_fbmi,b) $rows(capline_g)

wire m2 0.4 $column(sw_fbpi,b) $rows(capline_g) $stub(ccp,top) $rows(capline_g)
wire m2 0.4 $column(sw_fbmi,b) $rows(capline_g) $stub(ccm,top) $rows(capline_g)
wire m2 0.4 $column(sw_tap,b) $rows(capline_b) $column(sw_refp,b) $rows(capline_b)
wire m2 0.4 $column(sw_refm,b) $rows(capline_b) $stub(ccm,bottom) $rows(capline_b)
foreach cap {ccp ccm} {
  column $stub($cap,top) 19.9 $rows(capline_g)
  v2 $stub($cap,top) $rows(capline_g)
  column $stub($cap,bottom) 19.9 $rows(capline_b)
  v2 $stub($cap,bottom) $rows(capline_b)
}

# tail mirror: diode and eight tail fingers
set rows(mirror_vss) 38.5
set rows(mirror) 40.4
set rows(pair_vss) 42.3
ptap -16.0 16.0 $rows(mirror_vss)
ptap -16.0 16.0 $rows(pair_vss)
place mn_diode sky130_fd_pr__nfet_01v8 -12.0 $rows(mirror) w 2 l 2 nf 1 guard 0 topc 0 botc 1
place mn_tail sky130_fd_pr__nfet_01v8 0 $rows(mirror) w 2 l 2 nf 8 guard 0 topc 0 botc 1

# gates and the diode's drain on one m1 bar, out to the west edge as ibias
lassign [gate mn_diode 0] x1 y1 x2 y2
set rows(ibias) [expr {($y1 + $y2) / 2}]
lassign [gate mn_tail 7] x1 y1 x2 y2
wire m1 0.23 $west $rows(ibias) [expr {$x2 - 0.1}] $rows(ibias)
lassign [sd mn_diode 0] x b t
r m1 [expr {$x - 0.115}] [expr {$rows(ibias) - 0.145}] [lindex [gate mn_diode 0] 0] $b

# sources up to the rail, drains on the tail line
lassign [sd mn_diode 1] x b t
wire m1 0.23 $x $t $x $rows(pair_vss)
set rows(tail) [expr {($b + $t) / 2}]
for {set i 0} {$i <= 8} {incr i} {
  lassign [sd mn_tail $i] x b t
  if {$i % 2 == 0} {
    wire m1 0.23 $x $t $x $rows(pair_vss)
  } else {
    v1 $x $rows(tail)
  }
}
wire m2 0.3 [lindex [sd mn_tail 1] 0] $rows(tail) [lindex [sd mn_tail 7] 0] $rows(tail)

# input pair, ABBA, with a dummy at each end
set rows(gm) 43.0
set rows(gp) 43.7
set rows(pair) 45.07
place mn_pair sky130_fd_pr__nfet_01v8_lvt 0 $rows(pair) w 2.5 l 1 nf 4 guard 0 topc 0 botc 1
foreach name {mn_dummyl mn_dummyr} x {-4.6 4.6} {
  place $name sky130_fd_pr__nfet_01v8_lvt $x $rows(pair) w 2.5 l 1 nf 1 guard 0 topc 0 botc 1
  lassign [sd $name 0] xl b t
  lassign [sd $name 1] xr b t
  r m1 [expr {$xl - 0.115}] $rows(pair_vss) [expr {$xr + 0.115}] [expr {$b + 0.3}]
}

# gates: inner fingers gm, outer fingers gp
lassign [gate mn_pair 1] x1 y1 x2 y2
lassign [gate mn_pair 2] x3 y3 x4 y4
r m1 $x1 [expr {$y1 - 0.03}] $x4 [expr {$y2 + 0.03}]
wire m1 0.3 0 $rows(gm) 0 [expr {($y1 + $y2) / 2 - 0.15}]
v1 0 $rows(gm)
wire m2 0.3 0 $rows(gm) $column(sw_fbmi,b) $rows(gm)
column $column(sw_fbmi,b) $rows(switch_p) $rows(gm)
v2 $column(sw_fbmi,b) $rows(gm)
foreach i {0 3} {
  lassign [mid [gate mn_pair $i]] x y
  v1 $x $rows(gp)
}
wire m2 0.3 $column(sw_fbpi,b) $rows(gp) [lindex [mid [gate mn_pair 3]] 0] $rows(gp)
column $column(sw_fbpi,b) $rows(switch_p) $rows(gp)
v2 $column(sw_fbpi,b) $rows(gp)

# drains: outm outer, outp centre; sources down to the tail line
lassign [sd mn_pair 0] x b t
set rows(pair_tail) [expr {$b + 0.3}]
set rows(pair_outp) [expr {($b + $t) / 2}]
set rows(pair_outm) [expr {$t - 0.3}]
foreach i {1 3} {
  set x [lindex [sd mn_pair $i] 0]
  v12 $x $rows(pair_tail)
  column $x $rows(tail) $rows(pair_tail)
  v2 $x $rows(tail)
}
foreach i {0 4} { v1 [lindex [sd mn_pair $i] 0] $rows(pair_outm) }
v1 0 $rows(pair_outp)
# output clamps beside the dummies, each diode-connected on its own output
set clampx 8.0
place mn_clampp sky130_fd_pr__nfet_01v8 $clampx $rows(pair) w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
place mn_clampm sky130_fd_pr__nfet_01v8 [expr {-$clampx}] $rows(pair) w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1
foreach name {mn_clampp mn_clampm} own {1 0} other {0 1} own_row {pair_outp pair_outm} other_row {pair_outm pair_outp} {
  lassign [sd $name $own] x b t
  lassign [gate $name 0] x1 y1 x2 y2
  r m1 [expr {min($x - 0.115, $x1)}] [expr {$y1 - 0.03}] [expr {max($x + 0.115, $x2)}] [expr {$y2 + 0.03}]
  r m1 [expr {$x - 0.115}] [expr {$y1 - 0.03}] [expr {$x + 0.115}] [expr {$rows($own_row) + 0.145}]
  v1 $x $rows($own_row)
  lassign [sd $name $other] x b t
  r m1 [expr {$x - 0.115}] $b [expr {$x + 0.115}] [expr {$rows($other_row) + 0.145}]
  v1 $x $rows($other_row)
}
wire m2 0.3 $column(sw_fbpo,a) $rows(pair_outm) [lindex [sd mn_clampp 0] 0] $rows(pair_outm)
wire m2 0.3 [lindex [sd mn_clampm 1] 0] $rows(pair_outp) $column(sw_fbmo,a) $rows(pair_outp)
v2 $column(sw_fbpo,a) $rows(pair_outm)
v2 $column(sw_fbmo,a) $rows(pair_outp)

# output reset: om over the pfets, op under the nfets
set rows(pr_om) 36.2
set rows(pr_op) 24.3
wire m2 0.3 $column(sw_fbpo,a) $rows(pr_om) $column(sw_pr,b) $rows(pr_om)
column $column(sw_pr,b) $rows(switch_p) $rows(pr_om)
foreach x [list $column(sw_fbpo,a) $column(sw_pr,b)] { v2 $x $rows(pr_om) }
wire m2 0.3 $column(sw_fbmo,a) $rows(pr_op) $column(sw_pr,a) $rows(pr_op)
column $column(sw_fbmo,a) $rows(pr_op) $rows(switch_p)
column $column(sw_pr,a) $rows(pr_op) $rows(switch_n)
foreach x [list $column(sw_fbmo,a) $column(sw_pr,a)] { v2 $x $rows(pr_op) }

# load pair, then the well rail above it
set rows(load) 50.2
set rows(load_outp) 49.0
set rows(load_outm) 49.8
set rows(load_vdd) 53.1
r nwell -16.5 46.9 16.5 53.7
ntap -16.0 16.0 $rows(load_vdd)
place mp_load sky130_fd_pr__pfet_01v8_lvt 0 $rows(load) w 4 l 2 nf 2 guard 0 topc 0 botc 1
lassign [gate mp_load 0] x1 y1 x2 y2
lassign [gate mp_load 1] x3 y3 x4 y4
set rows(cm) [expr {($y1 + $y2) / 2}]
r m1 $x1 [expr {$y1 - 0.03}] $x4 [expr {$y2 + 0.03}]
foreach i {0 1} { v1 [lindex [mid [gate mp_load $i]] 0] $rows(cm) }
lassign [sd mp_load 1] x b t
wire m1 0.23 $x $t $x $rows(load_vdd)
v1 [lindex [sd mp_load 0] 0] $rows(load_outp)
v1 [lindex [sd mp_load 2] 0] $rows(load_outm)
wire m2 0.3 [lindex [sd mp_load 0] 0] $rows(load_outp) $column(sw_fbmo,a) $rows(load_outp)
wire m2 0.3 [lindex [sd mp_load 2] 0] $rows(load_outm) $column(sw_fbpo,a) $rows(load_outm)
v2 $column(sw_fbmo,a) $rows(load_outp)
v2 $column(sw_fbpo,a) $rows(load_outm)

# latch: m1 stubs from a strip or a gate to an m2 track, or to a rail
proc hook {device kind i y {via 1}} {
  if {$kind eq "s"} {
    lassign [sd $device $i] x b t
    set from [expr {$y < $b ? $b : $t}]
    wire m1 0.23 $x $from $x $y
  } else {
    lassign [gate $device $i] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set from [expr {$y < $y1 ? $y1 : $y2}]
    wire m1 0.26 $x $from $x $y
  }
  if {$via} { v1 $x $y }
  return $x
}
proc track {y args} {
  set xs [lsort -real $args]
  wire m2 0.3 [lindex $xs 0] $y [lindex $xs end] $y
}

# latch tracks: a under the nfets, b between the rows, c over the pfets
set rows(latch_vss) 54.5
set rows(latch_n) 57.3
set rows(latch_p) 68.0
set rows(latch_vdd) 70.8
foreach {name y} {a1 55.2 a2 55.9 b1 60.2 b2 60.9 b3 61.6 b4 62.3 b5 63.0 b6 63.7 b7 64.4 b8 65.1 c1 68.6 c2 69.3} {
  set rows($name) $y
}

# nfets with their strips' lower ends on one line, pfets with the upper ends on another
proc nfet {name x w l {nf 1}} {
  global rows
  place $name sky130_fd_pr__nfet_01v8 $x [expr {$rows(latch_n) + $w / 2.0 + 0.095}] w $w l $l nf $nf guard 0 topc 1 botc 0
}
proc pfet {name x w l {nf 1}} {
  global rows
  place $name sky130_fd_pr__pfet_01v8 $x [expr {$rows(latch_p) - $w / 2.0 - 0.12}] w $w l $l nf $nf guard 0 topc 0 botc 1
}
nfet ml24 -11.8 0.42 0.15
nfet ml17 -9.9 0.42 0.15
nfet ml18 -8.5 0.42 0.15
nfet ml12 -6.6 0.42 0.15
nfet ml3 -4.4 1 0.15
nfet ml1 -2.2 2 0.5
nfet mlt 0 1 0.15
nfet ml2 2.2 2 0.5
nfet ml4 4.4 1 0.15
nfet ml14 6.6 0.42 0.15
nfet ml22 8.5 0.42 0.15
nfet ml21 9.9 0.42 0.15
pfet ml23 -11.8 0.84 0.15
pfet ml16 -9.9 0.84 0.15
pfet ml15 -8.5 0.84 0.15
pfet ml11 -6.6 0.42 0.15
pfet ml9 -4.4 0.42 0.15
pfet ml7 -2.6 0.42 0.15
pfet ml5 -1.0 1 0.15
pfet ml6 1.0 1 0.15
pfet ml8 2.6 0.42 0.15
pfet ml10 4.4 0.42 0.15
pfet ml13 6.6 0.42 0.15
pfet ml19 8.5 0.84 0.15
pfet ml20 9.9 0.84 0.15
ptap -16.0 16.0 $rows(latch_vss)
ntap -16.0 16.0 $rows(latch_vdd)
r nwell -16.5 65.9 16.5 71.4

# columns between the channels
set column(latch_dec) -12.8
set column(latch_qb) -10.3
set column(latch_set) -7.5
set column(latch_outm) -5.3
set column(latch_xm) -3.4
set column(latch_xp) 3.4
set column(latch_outp) 5.3
set column(latch_reset) 7.5
set column(latch_q) 10.3
set column(lc) -15.8

# supplies
foreach {device i} {ml24 1 ml17 1 ml18 0 ml12 1 mlt 1 ml14 0 ml22 1 ml21 0} { hook $device s $i $rows(latch_vss) 0 }
foreach {device i} {ml23 1 ml15 1 ml11 1 ml9 1 ml7 1 ml5 1 ml6 0 ml8 0 ml10 0 ml13 0 ml19 0} {
  hook $device s $i $rows(latch_vdd) 0
}

# nets: {channel track} terminals, then the column that joins the channels
proc net {name column parts} {
  global rows
  set xs {}
  foreach {track terminals} $parts {
    set xs {}
    foreach {device kind i} $terminals { lappend xs [hook $device $kind $i $rows($track)] }
    if {$column ne ""} {
      lappend xs $column
      v2 $column $rows($track)
    }
    track $rows($track) {*}$xs
  }
}
net tail {} {a1 {ml1 s 1 mlt s 0 ml2 s 0}}
net xm $column(latch_xm) {a1 {ml3 s 1 ml1 s 0} c1 {ml9 s 0}}
net xp $column(latch_xp) {a1 {ml2 s 1 ml4 s 0} c1 {ml10 s 1}}
net set $column(latch_set) {a1 {ml12 s 0} b1 {ml17 g 0 ml16 g 0} c1 {ml11 s 0}}
net reset $column(latch_reset) {a1 {ml14 s 1} b1 {ml21 g 0 ml20 g 0} c1 {ml13 s 1}}
net dec $column(latch_dec) {a1 {ml24 s 0} c1 {ml23 s 0}}
net outm $column(latch_outm) {a2 {ml3 s 0} b6 {ml12 g 0 ml4 g 0 ml11 g 0 ml6 g 0} c2 {ml7 s 0 ml5 s 0}}
net outp $column(latch_outp) {a2 {ml4 s 1} b7 {ml3 g 0 ml14 g 0 ml13 g 0 ml5 g 0} c2 {ml6 s 1 ml8 s 1}}
net qb $column(latch_qb) {a2 {ml17 s 0 ml18 s 1} b2 {ml24 g 0 ml23 g 0 ml22 g 0 ml19 g 0} c1 {ml16 s 0}}
net q $column(latch_q) {a2 {ml22 s 0 ml21 s 1} b3 {ml18 g 0 ml15 g 0} c1 {ml20 s 1}}
net qbh {} {c2 {ml16 s 1 ml15 s 0}}
net qh {} {c2 {ml19 s 1 ml20 s 0}}
net om $column(sw_fbpo,a) {b4 {ml2 g 0}}
net op $column(sw_fbmo,a) {b5 {ml1 g 0}}
net lc $column(lc) {b8 {mlt g 0 ml9 g 0 ml7 g 0 ml8 g 0 ml10 g 0}}
column $column(latch_xm) $rows(a1) $rows(c1)
column $column(latch_xp) $rows(a1) $rows(c1)
column $column(latch_set) $rows(a1) $rows(c1)
column $column(latch_reset) $rows(a1) $rows(c1)
column $column(latch_dec) $rows(a1) $rows(c1)
column $column(latch_outm) $rows(a2) $rows(c2)
column $column(latch_outp) $rows(a2) $rows(c2)
column $column(latch_qb) $rows(a2) $rows(c1)
column $column(latch_q) $rows(a2) $rows(c1)
column $column(sw_fbpo,a) $rows(switch_p) $rows(b4)
column $column(sw_fbmo,a) $rows(switch_p) $rows(b5)
column $column(lc) $rows(lc) $rows(b8)
v2 $column(lc) $rows(lc)

# common-mode sense resistors, snaked, heads down; bypass capacitors above them
set resx 35.4
set rows(res) 62.75
set rows(head) 43.6
place rcmm sky130_fd_pr__res_high_po_0p35 [expr {-$resx}] $rows(res) l 37.5 nx 40 snake 1 guard 0
place rcmp sky130_fd_pr__res_high_po_0p35 $resx $rows(res) l 37.5 nx 40 snake 1 guard 0
proc head {rect} {
  global rows
  lassign $rect x1 y1 x2 y2
  set x [expr {($x1 + $x2) / 2}]
  r li $x1 [expr {$rows(head) - 0.2}] $x2 $y1
  v0 $x $rows(head)
  v1 $x $rows(head)
  return $x
}
set inner [head [lindex $terminal(rcmm,head) 1]]
wire m2 0.3 $inner $rows(head) $inner $rows(cm)
set outer [head [lindex $terminal(rcmm,head) 0]]
wire m2 0.3 $outer $rows(head) $outer $rows(load_outm) $column(sw_fbpo,a) $rows(load_outm)
set inner [head [lindex $terminal(rcmp,head) 0]]
wire m2 0.3 $inner $rows(head) $inner $rows(cm)
set outer [head [lindex $terminal(rcmp,head) 1]]
wire m2 0.3 $outer $rows(head) $outer $rows(load_outp) $column(sw_fbmo,a) $rows(load_outp)

set rows(ccap) 70.0
set rows(ccap_via) 63.0
place cpcm sky130_fd_pr__cap_mim_m3_1 [expr {-$resx}] $rows(ccap) w 6 l 6
place cpcp sky130_fd_pr__cap_mim_m3_1 $resx $rows(ccap) w 6 l 6
foreach side {-1 1} line {load_outm load_outp} {
  set top [expr {$side * $resx - 2.0}]
  set bottom [expr {$side * $resx + 2.0}]
  r m4 [expr {$top - 0.5}] $rows(ccap_via) [expr {$top + 0.5}] [expr {$rows(ccap) - 1.0}]
  v3 $top $rows(ccap_via)
  column $top $rows($line) $rows(ccap_via)
  v2 $top $rows($line)
  column $bottom $rows(cm) [expr {$rows(ccap) - 3.0}]
  v2 $bottom $rows(cm)
}
wire m2 0.3 [expr {-$resx - 2.0}] $rows(cm) [expr {$resx + 2.0}] $rows(cm)

# supplies: m3 columns tied to every rail, and vss onto the frame
set vss_x -17.0
set vdd_x 17.0
proc rail_via {x y} { foreach dx {-0.3 0.3} { v12 [expr {$x + $dx}] $y } }
foreach y [list $rows(mirror_vss) $rows(pair_vss) $rows(latch_vss)] {
  r m1 [expr {$vss_x - 0.6}] [expr {$y - 0.24}] -16.0 [expr {$y + 0.24}]
}
foreach y [list $rows(switch_vss) $rows(mirror_vss) $rows(pair_vss) $rows(latch_vss)] { rail_via $vss_x $y }
foreach y [list $rows(load_vdd) $rows(latch_vdd)] {
  r m1 16.0 [expr {$y - 0.24}] [expr {$vdd_x + 0.6}] [expr {$y + 0.24}]
}
foreach y [list $rows(switch_vdd) $rows(load_vdd) $rows(latch_vdd)] { rail_via $vdd_x $y }
wire m3 1.0 $vss_x 17.8 $vss_x $rows(latch_vss)
wire m3 1.0 $vdd_x $rows(switch_vdd) $vdd_x $rows(latch_vdd)

# the output, west along the lowest gate track
wire m2 0.3 $west $rows(b1) $column(latch_dec) $rows(b1)
v2 $column(latch_dec) $rows(b1)

# ports, in the order of the schematic
set index 0
pin vdd m3 [expr {$vdd_x - 0.5}] 60.0 [expr {$vdd_x + 0.5}] 61.0
pin vss m3 [expr {$vss_x - 0.5}] 30.0 [expr {$vss_x + 0.5}] 31.0
pin ibias m1 $west [expr {$rows(ibias) - 0.115}] [expr {$west + 1.0}] [expr {$rows(ibias) + 0.115}]
foreach name {vtap vref phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc} {
  pin $name m2 $west [expr {$rows($name) - 0.15}] [expr {$west + 1.0}] [expr {$rows($name) + 0.15}]
}
pin dec m2 $west [expr {$rows(b1) - 0.15}] [expr {$west + 1.0}] [expr {$rows(b1) + 0.15}]

# sourced with keep set, the script leaves the cell open for inspection
select top cell
if {![info exists keep]} {
  gds write [file join $out comparator.gds]
  quit -noprompt
}
