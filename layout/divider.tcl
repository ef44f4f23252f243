# run from the project root, by make build/layout/divider.gds

set out [file join [pwd] build layout]
set cells [file join $out divider_cells]
file mkdir $cells
load divider -force
source [file join [file dirname [info script]] paint.tcl]

# unit geometry
set unit_w 0.69
set unit_l 69.2
set trim_w 2.85
set trim_l 2.41
set contact_l 2.47

# taps and their pins, shared with the mux
set pitch 3.6
set tap_base 12.0
set edge_east 41.105

# the generator draws the body 0.16 um shorter than l, between heads 2.16 um long
set head_l 2.16
set shrink 0.16

proc device {w} { return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] }
proc gridded {v} { return [expr {round($v * 200.0) / 200.0}] }
proc span {l} { global head_l shrink; return [expr {$l - $shrink + 2 * $head_l}] }

# poly.2 between neighbouring steps
set space 0.21
if {$pitch < $trim_w + $space - 1e-6} {
  error "pitch $pitch is too small for a strip of $trim_w um"
}

# a generated resistor turned a quarter clockwise, its strips lying east to west, lower left corner at x y
proc lie {name device x y args} {
  global heads
  set layers [generate $name $device {*}$args]
  lassign [bounds $layers] left bottom right
  select cell $name
  clockwise 90
  lassign [select bbox] llx lly
  set dx [expr {$x - $llx * 0.005}]
  set dy [expr {$y - $lly * 0.005}]
  shift $dx $dy
  select clear
  # head centres {x y}
  foreach rect [dict get $layers xpolycontact] {
    lassign $rect a b c d
    set xc [expr {$x + ($b + $d) / 2 - $bottom}]
    set yc [expr {$y + $right - ($a + $c) / 2}]
    set heads($name,[expr {$b < 0 ? "west" : "east"}]) [list $xc $yc]
  }
}

# Trim heads are generated without metal and get a row of contacts under a narrow m1 bar,
# because the generator's full m1 heads add capacitance to the tap lines.
proc bar {points} {
  global trim_w
  set reach [expr {$trim_w / 2 - 0.18}]
  set count [expr {int(2 * $reach / 0.36) + 1}]
  set ys [lmap point $points { lindex $point 1 }]
  set x [lindex $points 0 0]
  foreach y $ys {
    for {set k 0} {$k < $count} {incr k} {
      pad mcon $x [expr {$y - $reach + $k * 2 * $reach / ($count - 1)}] 0.085 0.085
    }
  }
  wire m1 0.29 $x [expr {[tcl::mathfunc::min {*}$ys] - $reach}] $x [expr {[tcl::mathfunc::max {*}$ys] + $reach}]
}

# vertical substrate tap rail, m1 on top
proc vtaprail {x y1 y2} {
  r psubdiff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
  r psc [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
  r li [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
  r mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
  r m1 [expr {$x - 0.24}] $y1 [expr {$x + 0.24}] $y2
}

# trim column, south to north: RC0, RC1, a dummy, segments 0 to 30, a dummy
set groups 35
set gap [expr {$pitch - $trim_w}]
set column_base [expr {$tap_base - 3 * $pitch + $gap / 2}]
proc tap_y {i} {
  global tap_base pitch
  return [expr {$tap_base + $i * $pitch}]
}
set ring_south 0.25
set ring_west 0.25
set ring_north [gridded [expr {[tap_y 32] - $gap / 2 + 0.8 + 0.25}]]
set outer_north [expr {$ring_north + 0.25}]
set edge_north [expr {$outer_north + 0.125}]

# unit array: both strings interleaved, T B T from west to east, a dummy at each end
set units 24
set array_y [expr {[tap_y 31] - ($unit_l - $shrink + $head_l) / 2}]
set array_space 0.48
set array_x [expr {1.65 + $unit_w / 2 + ($units + 1) * ($unit_w + $array_space) / 2}]
place array [device $unit_w] $array_x $array_y w $unit_w l $unit_l nx [expr {$units + 2}] guard 0
set positions {}
foreach rect $terminal(array,head) {
  lassign $rect a b c d
  lappend positions [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]]
}
set positions [lsort -real -index 0 $positions]
for {set p 0} {$p < $units + 2} {incr p} {
  set pair [lsort -real -index 1 [lrange $positions [expr {2 * $p}] [expr {2 * $p + 1}]]]
  set unit($p,x) [lindex $pair 0 0]
  set unit($p,south) [lindex $pair 0 1]
  set unit($p,north) [lindex $pair 1 1]
}

# the pins reach the edge of the ring's implant, 0.125 past its diffusion
set outer_east [expr {$edge_east - 0.125}]
set ring_east [expr {$outer_east - 0.25}]
set column_mid [expr {$ring_east - 0.8 - 0.25 - [span $trim_l] / 2}]
set column_x [expr {$column_mid - [span $trim_l] / 2}]
if {$column_x < $unit([expr {$units + 1}],x) + $unit_w / 2 + 1.5 - 1e-6} {
  error "trim column at $column_x is too close to the unit array"
}
for {set g 0} {$g < $groups} {incr g} {
  set l [expr {$g < 2 ? $contact_l : $trim_l}]
  set x [gridded [expr {$column_mid - [span $l] / 2}]]
  set y [expr {$column_base + $g * $pitch}]
  lie strip$g [device $trim_w] $x $y w $trim_w l $l nx 1 guard 0 vias 0
  foreach side {west east} { set group($g,$side) [list $heads(strip$g,$side)] }
}
set west_x [lindex $group(3,west) 0 0]
set east_x [lindex $group(3,east) 0 0]

# segment i lies between t(i) and t(i+1); even taps on the west heads, odd taps on the east heads
for {set i 0} {$i < 31} {incr i} {
  set g [expr {$i + 3}]
  set low [expr {$i % 2 == 0 ? "west" : "east"}]
  set high [expr {$i % 2 == 0 ? "east" : "west"}]
  lappend tap($i) {*}$group($g,$low)
  lappend tap([expr {$i + 1}]) {*}$group($g,$high)
}

# tap lines east to the edge; the end taps' vias sit on their outer heads, clear of the dummies
for {set i 0} {$i < 32} {incr i} {
  set x [lindex $tap($i) 0 0]
  set y [tap_y $i]
  bar $tap($i)
  set yv $y
  if {$i == 0 || $i == 31} {
    set yv [lindex [lsort -real -index 1 $tap($i)] [expr {$i == 0 ? 0 : "end"}] 1]
    wire m2 0.14 $x $yv $x $y
  }
  v1 $x $yv
  wire m2 0.14 $x $y [expr {$edge_east - 0.15}] $y
}

# contact section: b8 west of RC0, b9 east of both, t0 west of RC1
bar $group(0,west)
bar [concat $group(0,east) $group(1,east)]
bar $group(1,west)
lassign [lindex $group(1,west) end] x y
v1 $x $y
wire m2 0.14 $x $y $x [lindex $group(3,west) 0 1]

# dummy segments to vss: the lower one west to a strap and east to the ring, the upper one north to the ring
set strap_x [expr {$column_x - 1.0}]
foreach side {west east} { bar $group(2,$side) }
set y [lindex $group(2,west) 0 1]
wire m1 0.29 $west_x $y $strap_x $y $strap_x $ring_south
wire m1 0.29 $east_x $y $ring_east $y
set top [expr {$groups - 1}]
foreach side {west east} {
  bar $group($top,$side)
  lassign [lindex $group($top,$side) 0] x y
  wire m1 0.29 $x $y $x $ring_north
}

# series links on m2 tracks across the array's heads, one track for each string at each end
set track(T,south) [expr {$unit(0,south) - 0.5}]
set track(B,south) [expr {$unit(0,south) + 0.5}]
set track(T,north) [expr {$unit(0,north) - 0.5}]
set track(B,north) [expr {$unit(0,north) + 0.5}]
proc link {string side a b} {
  global unit track
  set y $track($string,$side)
  v1 $unit($a,x) $y
  v1 $unit($b,x) $y
  wire m2 0.3 $unit($a,x) $y $unit($b,x) $y
}

# R_top from t31 at the east end to vrail at the west end, R_bot from vss to b8
set top_units {}
set bottom_units {}
for {set p $units} {$p >= 1} {incr p -1} {
  if {$p % 3 == 2} { lappend bottom_units $p } else { lappend top_units $p }
}
set side north
foreach a [lrange $top_units 0 end-1] b [lrange $top_units 1 end] {
  set side [expr {$side eq "north" ? "south" : "north"}]
  link T $side $a $b
}
set side south
foreach a [lrange $bottom_units 0 end-1] b [lrange $bottom_units 1 end] {
  set side [expr {$side eq "north" ? "south" : "north"}]
  link B $side $a $b
}

# t31 west over the upper dummy to the first unit of R_top
set first [lindex $top_units 0]
v1 $unit($first,x) [tap_y 31]
wire m2 0.14 $unit($first,x) [tap_y 31] $east_x [tap_y 31]

# vrail north to the edge
set last [lindex $top_units end]
v1 $unit($last,x) $unit($last,north)
wire m2 0.3 $unit($last,x) $unit($last,north) $unit($last,x) [expr {$edge_north - 0.15}]

# b8 on m3, down the west side and east under the column to the west heads of RC0
set end [lindex $bottom_units end]
lassign [lindex $group(0,west) 0] x y
v12 $unit($end,x) $unit($end,south)
column $unit($end,x) $unit($end,south) $y
wire m3 0.4 $unit($end,x) $y $x $y
v12 $x $y

# vss: the first unit of R_bot and both array dummies to the rails
set rail_south [gridded [expr {$unit(0,south) - $head_l / 2 - 0.8 - 0.25}]]
set start [lindex $bottom_units 0]
foreach p [list 0 [expr {$units + 1}] $start] {
  wire m1 0.29 $unit($p,x) $unit($p,south) $unit($p,x) $rail_south
}
foreach p [list 0 [expr {$units + 1}]] {
  wire m1 0.29 $unit($p,x) $unit($p,north) $unit($p,x) $ring_north
}

# substrate ring and the rail under the array
ptap 0 $outer_east $ring_south
ptap 0 $outer_east $ring_north
vtaprail $ring_west 0 $outer_north
vtaprail $ring_east 0 $outer_north
ptap 0 [expr {$unit([expr {$units + 1}],x) + 1.0}] $rail_south

# ports, in the order of the schematic
set index 0
pin vrail m2 [expr {$unit($last,x) - 0.15}] [expr {$edge_north - 0.5}] [expr {$unit($last,x) + 0.15}] $edge_north
pin vss m1 [expr {$ring_west - 0.24}] 2.0 [expr {$ring_west + 0.24}] 3.0
for {set i 0} {$i < 32} {incr i} {
  set y [tap_y $i]
  pin t$i m2 [expr {$edge_east - 0.5}] [expr {$y - 0.15}] $edge_east [expr {$y + 0.15}]
}

select top cell
if {![info exists keep]} {
  gds write [file join $out divider.gds]
  quit -noprompt
}
