# run from the project root, by make build/layout/tapmux.gds

set out [file join [pwd] build layout]
set cells [file join $out tapmux_cells]
file mkdir $cells
load tapmux -force
source [file join [file dirname [info script]] paint.tcl]

# tap pitch, shared with the divider's trim section on the west edge
set pitch 3.6

# transmission gates
set tgn_w 0.42
set tgn_l 0.15
set tgp_w 0.84
set tgp_l 0.35

# row heights above each row's base: gate contacts and gate tracks
set rows(ngate) 1.695
set rows(s) 1.72
set rows(sb) 2.22
set rows(tgp) 2.24
set rows(pgate) 2.75
set rows(pout) 3.28

# the vss rail that carries vtap out to the east edge, below a row without predecode
set exit 16

# shared rails, vss on the even ones and vdd on the odd ones, with every odd row mirrored
set base 0.25

# rail centre to the nearest contact, for the 0.27 um spacing of diffusion to tap
set margin 0.6

# columns: tap line, gate, vtap, inverter, nor inputs, select lines, predecode, inputs, supplies
set column(tap) 0.55
set column(tg) [expr {$column(tap) + 0.545 + max($tgn_l, $tgp_l) / 2.0}]
set column(vtap) [expr {$column(tg) + max($tgn_l, $tgp_l) / 2.0 + 0.185}]
set column(inv) [expr {$column(vtap) + 1.6}]
set column(sb) [expr {$column(inv) - 0.26}]
set column(na) [expr {$column(inv) + 1.0}]
set column(nb) [expr {$column(inv) + 2.0}]
set column(pb_b) [expr {$column(nb) + 1.45}]
for {set j 0} {$j < 8} {incr j} { set column(pb_b$j) $column(pb_b) }
for {set i 0} {$i < 4} {incr i} { set column(pa_b$i) [expr {$column(pb_b) + 0.7 * ($i + 1)}] }
set column(gate) [expr {$column(pa_b3) + 1.5}]
set inputs {c0 c0_b c1 c1_b c2 c2_b c3 c3_b c4 c4_b}
foreach name $inputs {
  set column($name) [expr {$column(gate) + 3.0 + 0.7 * [lsearch $inputs $name]}]
}
set column(vss) [expr {$column(c4_b) + 1.1}]
set column(vdd) [expr {$column(vss) + 1.4}]
set east [expr {$column(vdd) + 0.8}]

# a height of row k, from an offset above an unmirrored row's vss rail
proc at {k key} {
  global base pitch rows
  set u [expr {$rows($key) - $rows(vss)}]
  if {$k % 2} { return [expr {$base + ($k + 1) * $pitch - $u}] }
  return [expr {$base + $k * $pitch + $u}]
}

# a device with its gate contact centred at y
proc put {name device x y args} {
  global terminal
  place $name $device $x 0 {*}$args
  lassign [mid [gate $name 0]] gx gy
  set dy [grid [expr {$y - $gy}]]
  select cell $name
  if {$dy > 0} { move n ${dy}um }
  if {$dy < 0} { move s [expr {-$dy}]um }
  select clear
  foreach key {sd gate} {
    set moved {}
    foreach item $terminal($name,$key) {
      if {$key eq "sd"} {
        lassign $item x b t
        lappend moved [list $x [expr {$b + $dy}] [expr {$t + $dy}]]
      } else {
        lassign $item a b c d
        lappend moved [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
      }
    }
    set terminal($name,$key) $moved
  }
}
proc nfet {name x k {device sky130_fd_pr__nfet_01v8} {w 0.42} {l 0.15}} {
  set flip [expr {$k % 2}]
  put $name $device $x [at $k ngate] w $w l $l nf 1 guard 0 topc [expr {!$flip}] botc $flip
}
proc pfet {name x k {device sky130_fd_pr__pfet_01v8} {w 0.42} {l 0.15} {track pgate}} {
  set flip [expr {$k % 2}]
  put $name $device $x [at $k $track] w $w l $l nf 1 guard 0 topc $flip botc [expr {!$flip}]
}

# m1 from a strip's end to a height, a bar over two strips, a gate strap between two devices
proc stub {name i y} {
  lassign [sd $name $i] x b t
  set from [expr {$y < $b ? $b - 0.06 : $t + 0.06}]
  wire m1 0.23 $x $from $x $y
}
proc bridge {name i other j} {
  lassign [sd $name $i] x1 b t
  lassign [sd $other $j] x2
  r m1 [expr {min($x1, $x2) - 0.115}] [expr {$b - 0.06}] [expr {max($x1, $x2) + 0.115}] [expr {$t + 0.06}]
}
proc strap {n p} {
  lassign [mid [gate $n 0]] x y1
  lassign [mid [gate $p 0]] x y2
  wire m1 0.23 $x $y1 $x $y2
  return $x
}
proc strip_mid {name i} {
  lassign [sd $name $i] x b t
  return [expr {($b + $t) / 2}]
}

# column extents, drawn once every row is placed
proc use {name y} { global uses; lappend uses($name) $y }

# predecode gates sit east of the select lines and drive them on the pout track;
# a nand's nfets run in series from the output at the west end
proc nand {k out literals} {
  global column
  set n [llength $literals]
  for {set i 0} {$i < $n} {incr i} {
    set x [expr {$column(gate) + $i}]
    nfet pd${k}_n$i $x $k
    pfet pd${k}_p$i $x $k
    strap pd${k}_n$i pd${k}_p$i
    set y [at $k [lindex {s sb pgate} $i]]
    set name [lindex $literals $i]
    v1 $x $y
    wire m2 0.3 $x $y $column($name) $y
    v2 $column($name) $y
    use $name $y
    if {$i > 0} { bridge pd${k}_n[expr {$i - 1}] 1 pd${k}_n$i 0 }
  }
  stub pd${k}_n[expr {$n - 1}] 1 [at $k vss]

  # pfets in parallel: vdd, out | out, vdd | vdd, out
  set pout [at $k pout]
  set outs {}
  for {set i 0} {$i < $n} {incr i} {
    if {$i % 2 == 0} {
      stub pd${k}_p$i 0 [at $k vdd]
    } else {
      stub pd${k}_p$i 1 [at $k vdd]
      bridge pd${k}_p[expr {$i - 1}] 1 pd${k}_p$i 0
      lappend outs [expr {$column(gate) + $i - 0.5}]
    }
  }
  if {$n % 2 == 1} {
    set x [expr {[lindex [sd pd${k}_p[expr {$n - 1}] 1] 0] + 0.04}]
    lappend outs $x
  }
  outlet $k $out
  foreach x $outs { v1 $x $pout }
  wire m2 0.3 $column($out) $pout [lindex $outs end] $pout
}

# the output's nfet strip, up a column west of the gate to the pout track
proc outlet {k out} {
  global column
  set x [expr {$column(gate) - 0.7}]
  set y [at $k pout]
  lassign [sd pd${k}_n0 0] xs b t
  r m1 [expr {$x - 0.115}] [expr {$b - 0.06}] [expr {$xs + 0.115}] [expr {$t + 0.06}]
  wire m1 0.23 $x $b $x $y
  v1 $x $y
  v2 $column($out) $y
  use $out $y
}

proc inverter {k in out} {
  global column
  set x $column(gate)
  nfet pd${k}_n0 $x $k
  pfet pd${k}_p0 $x $k
  strap pd${k}_n0 pd${k}_p0
  set y [at $k s]
  v1 $x $y
  wire m2 0.3 $x $y $column($in) $y
  v2 $column($in) $y
  use $in $y
  stub pd${k}_n0 1 [at $k vss]
  stub pd${k}_p0 1 [at $k vdd]
  set xo [expr {$x - 0.7}]
  lassign [sd pd${k}_n0 0] xs b t
  r m1 [expr {$xo - 0.115}] [expr {$b - 0.06}] [expr {$xs + 0.115}] [expr {$t + 0.06}]
  lassign [sd pd${k}_p0 0] xs b2 t2
  r m1 [expr {$xo - 0.115}] [expr {$b2 - 0.06}] [expr {$xs + 0.115}] [expr {$t2 + 0.06}]
  wire m1 0.23 $xo $b $xo $t2
  set yo [at $k pgate]
  v1 $xo $yo
  wire m2 0.3 $xo $yo $column($out) $yo
  v2 $column($out) $yo
  use $out $yo
}

# one tap: transmission gate, its inverter and the select nor
proc tap {k} {
  global column tgn_w tgn_l tgp_w tgp_l
  nfet tg${k}_n $column(tg) $k sky130_fd_pr__nfet_01v8_lvt $tgn_w $tgn_l
  pfet tg${k}_p $column(tg) $k sky130_fd_pr__pfet_01v8_lvt $tgp_w $tgp_l tgp
  nfet inv${k}_n $column(inv) $k
  pfet inv${k}_p $column(inv) $k
  nfet na${k}_n $column(na) $k
  pfet na${k}_p $column(na) $k
  nfet nb${k}_n $column(nb) $k
  pfet nb${k}_p $column(nb) $k

  # tap line: the inner ends of both west strips onto a short m1 bar, up to a pin on m2,
  # the layer of the divider's tap stubs
  lassign [sd tg${k}_n 0] xn bn tn
  lassign [sd tg${k}_p 0] xp bp tp
  set up [expr {$k % 2 ? -1 : 1}]
  set n_end [expr {$up > 0 ? $tn + 0.06 : $bn - 0.06}]
  set p_end [expr {$up > 0 ? $bp - 0.06 : $tp + 0.06}]
  set n_arm [expr {$n_end - $up * 0.23}]
  set p_arm [expr {$p_end + $up * 0.23}]
  set bar $column(tap)
  r m1 [expr {$bar - 0.115}] $n_arm [expr {$bar + 0.115}] $p_arm
  r m1 [expr {$bar - 0.115}] $n_arm [expr {$xn + 0.115}] $n_end
  r m1 [expr {$bar - 0.115}] $p_end [expr {$xp + 0.115}] $p_arm
  v1 $bar [at $k tap]

  # vtap: both east strips up to the m3 bus
  foreach device [list tg${k}_n tg${k}_p] {
    lassign [sd $device 1] x b t
    v12 [expr {$x + 0.04}] [expr {($b + $t) / 2}]
  }

  # s: gate of the nfet and of the inverter, nor outputs
  set ys [at $k ngate]
  r m1 [expr {$column(tg) - 0.145}] [expr {$ys - 0.115}] [expr {$column(inv) + 0.145}] [expr {$ys + 0.115}]
  strap inv${k}_n inv${k}_p
  set ys2 [at $k s]
  bridge na${k}_n 1 nb${k}_n 0
  set xm [expr {($column(na) + $column(nb)) / 2}]
  lassign [sd na${k}_n 1] x b t
  wire m1 0.23 $xm $t $xm $ys2
  set xe [expr {$column(nb) + 0.6}]
  lassign [sd nb${k}_p 1] x b t
  r m1 [expr {$x - 0.115}] [expr {$b - 0.06}] [expr {$xe + 0.115}] [expr {$t + 0.06}]
  wire m1 0.23 $xe $ys2 $xe $t
  foreach x [list $column(inv) $xm $xe] { v1 $x $ys2 }
  wire m2 0.3 $column(inv) $ys2 $xe $ys2

  # s_b: inverter drains on an m3 bar, back to the pfet's gate
  # it passes under the vtap bus on m1 rather than m2, which keeps 0.06 fF a row off vtap
  set ysb [at $k sb]
  foreach device [list inv${k}_n inv${k}_p] {
    lassign [sd $device 0] x b t
    v12 $column(sb) [expr {($b + $t) / 2}]
  }
  column $column(sb) [strip_mid inv${k}_n 0] [strip_mid inv${k}_p 0]
  set xsb [expr {$column(sb) - 0.22}]
  wire m1 0.23 $column(tg) $ysb $xsb $ysb
  v1 $xsb $ysb
  wire m2 0.3 $xsb $ysb $column(sb) $ysb
  v2 $column(sb) $ysb

  # nor: pa_b at vdd, pb_b next to the output
  set pa pa_b[expr {$k % 4}]
  set pb pb_b[expr {$k / 4}]
  strap na${k}_n na${k}_p
  v1 $column(na) $ysb
  wire m2 0.3 $column(na) $ysb $column($pa) $ysb
  v2 $column($pa) $ysb
  use $pa $ysb
  set ypg [at $k pgate]
  strap nb${k}_n nb${k}_p
  v1 $column(nb) $ypg
  wire m2 0.3 $column(nb) $ypg $column(pb_b) $ypg
  v2 $column(pb_b) $ypg
  use $pb $ypg
  bridge na${k}_p 1 nb${k}_p 0

  # supplies
  foreach {device i rail} [list inv${k}_n 1 vss na${k}_n 0 vss nb${k}_n 1 vss inv${k}_p 1 vdd na${k}_p 0 vdd] {
    stub $device $i [at $k $rail]
  }
}

# rails and tap pin from the strips of a first gate and pfet, checked against the pitch
set rows(vss) 0
nfet probe_n $column(tg) 0 sky130_fd_pr__nfet_01v8_lvt $tgn_w $tgn_l
pfet probe_p $column(tg) 0 sky130_fd_pr__pfet_01v8_lvt $tgp_w $tgp_l tgp
pfet probe_l $column(inv) 0
set low [expr {[lindex [sd probe_n 0] 1] - $base}]
set high [expr {max([lindex [sd probe_p 0] 2], [lindex [sd probe_l 0] 2]) - $base}]
set inner_n [expr {[lindex [sd probe_n 0] 2] - $base}]
set inner_p [expr {[lindex [sd probe_p 0] 1] - $base}]
foreach name {probe_n probe_p probe_l} { select cell $name; delete }
select clear
set rows(vss) [grid [expr {$low - $margin}]]
set rows(vdd) [expr {$rows(vss) + $pitch}]
set rows(tap) [expr {$rows(vss) + $pitch / 2.0}]
set rows(well) [expr {$rows(pgate) - 0.18}]
if {$rows(vdd) - $high < $margin} {
  error "the transmission gates do not fit a pitch of $pitch um"
}
if {abs($pitch * 200 - round($pitch * 200)) > 1e-6} {
  error "the pitch of $pitch um is off the 5 nm grid"
}

# the tap pin sits at the middle of its row, so that mirrored rows keep the pitch
if {$rows(tap) < $inner_n || $rows(tap) > $inner_p} {
  error "the middle of the row misses the gap between the transmission gate's strips"
}
if {$exit % 2 || $exit < 10 || $exit > 31} {
  error "vtap must leave on a vss rail below a row without predecode, not rail $exit"
}

for {set k 0} {$k < 32} {incr k} { tap $k }

# predecode: input inverters at the bottom, a nand2 for each pa_b, a nand3 in each group of four taps
foreach k {0 2 4 6 8} bit {0 1 2 3 4} {
  inverter $k c$bit c${bit}_b
}
proc literal {code bit} { return [expr {($code >> $bit) & 1 ? "c$bit" : "c${bit}_b"}] }
for {set i 0} {$i < 4} {incr i} {
  nand [expr {4 * $i + 3}] pa_b$i [list [literal $i 0] [literal $i 1]]
}
for {set j 0} {$j < 8} {incr j} {
  set code [expr {$j << 2}]
  nand [expr {4 * $j + 1}] pb_b$j [list [literal $code 2] [literal $code 3] [literal $code 4]]
}

# select and input lines on m3; the inputs run down to their pins on the south edge
foreach name [array names uses] {
  set ys [lsort -real $uses($name)]
  set low [lindex $ys 0]
  if {[lsearch {c0 c1 c2 c3 c4} $name] >= 0} { set low 0.2 }
  column $column($name) $low [lindex $ys end]
}

# vtap bus over the gates' east strips
set ends {}
for {set k 0} {$k < 32} {incr k} { lappend ends [strip_mid tg${k}_n 1] [strip_mid tg${k}_p 1] }
set ends [lsort -real $ends]
wire m3 0.3 $column(vtap) [lindex $ends 0] $column(vtap) [lindex $ends end]

# shared rails, one well over each vdd rail, supply straps
set rail_west [expr {$column(tg) - 0.6}]
set rail_east [expr {$east - 0.25}]
for {set j 0} {$j <= 32} {incr j} {
  set y [expr {$base + $j * $pitch}]
  set supply [expr {$j % 2 ? "vdd" : "vss"}]
  if {$j % 2} {
    ntap $rail_west $rail_east $y
    r nwell [expr {$rail_west - 0.2}] [at [expr {$j - 1}] well] $east [at $j well]
  } else {
    ptap $rail_west $rail_east $y
  }
  foreach dx {-0.3 0.3} { v12 [expr {$column($supply) + $dx}] $y }
}
set top [expr {$base + 32 * $pitch + 0.25}]
foreach name {vss vdd} { r m3 [expr {$column($name) - 0.3}] 0 [expr {$column($name) + 0.3}] $top }

# vtap runs east on a vss rail, where no other m2 lies west of the supplies, and steps up
# to the middle of the row above to pass the vss strap's vias
set yexit [expr {$base + $exit * $pitch}]
set xstep [expr {$column(vss) - 0.8}]
set ypin [at $exit tap]
v2 $column(vtap) $yexit
wire m2 0.3 $column(vtap) $yexit $xstep $yexit $xstep $ypin [expr {$east - 0.15}] $ypin

# ports, in the order of the schematic
set index 0
for {set k 0} {$k < 32} {incr k} {
  set y [at $k tap]
  pin t$k m2 0 [expr {$y - 0.15}] $column(tap) [expr {$y + 0.15}]
}
foreach bit {0 1 2 3 4} {
  set x $column(c$bit)
  pin c$bit m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
}
pin vtap m2 [expr {$east - 0.5}] [expr {$ypin - 0.15}] $east [expr {$ypin + 0.15}]
pin vdd m3 [expr {$column(vdd) - 0.3}] 0 [expr {$column(vdd) + 0.3}] 0.6
pin vss m3 [expr {$column(vss) - 0.3}] 0 [expr {$column(vss) + 0.3}] 0.6

# sourced with keep set, the script leaves the cell open for inspection
select top cell
if {![info exists keep]} {
  gds write [file join $out tapmux.gds]
  quit -noprompt
}
