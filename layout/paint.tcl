# painting
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
  set xa [grid [expr {min($x1, $x2)}]]
  set xb [grid [expr {max($x1, $x2)}]]
  set ya [grid [expr {min($y1, $y2)}]]
  set yb [grid [expr {max($y1, $y2)}]]
  box ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}

# a polyline of straight segments
proc wire {layer width args} {
  set h [expr {$width / 2.0}]
  for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
    lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
    r $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
      [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
  }
}

# vias, centred
proc pad {layer x y hx hy} { r $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] }
proc v0 {x y} { pad li $x $y 0.085 0.17; pad m1 $x $y 0.115 0.145; pad mcon $x $y 0.085 0.085 }
proc v1 {x y} { pad m1 $x $y 0.16 0.16; pad m2 $x $y 0.16 0.16; pad via1 $x $y 0.13 0.13 }
proc v2 {x y} { pad m2 $x $y 0.185 0.185; pad m3 $x $y 0.2 0.2; pad via2 $x $y 0.14 0.14 }
proc v3 {x y} { pad m3 $x $y 0.2 0.2; pad m4 $x $y 0.2 0.2; pad via3 $x $y 0.16 0.16 }
proc v12 {x y} { v1 $x $y; v2 $x $y }

# vertical m3
proc column {x y1 y2} { wire m3 0.4 $x $y1 $x $y2 }

# devices from the kit's generators, placed with their origin at x y
proc rects {file} {
  set layers [dict create]
  set layer ""
  set unit 0.01
  set handle [open $file]
  foreach line [split [read $handle] \n] {
    if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {0.01 * $a / $b}] }
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
      dict lappend layers $layer [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
    }
  }
  close $handle
  return $layers
}

# each generated cell is written once into the folder cells and read back for its layers
proc generate {name device args} {
  global cells written
  box 0 0 0 0
  magic::gencell sky130::$device $name {*}$args
  set child [instance list celldef $name]
  if {![info exists written($child)]} {
    cellname filepath $child $cells
    writeall force $child
    set written($child) 1
  }
  return [rects [file join $cells $child.mag]]
}

# the selected instance moved by dx dy um
proc shift {dx dy} {
  if {$dx > 0} { move e [grid $dx]um }
  if {$dx < 0} { move w [grid [expr {-$dx}]]um }
  if {$dy > 0} { move n [grid $dy]um }
  if {$dy < 0} { move s [grid [expr {-$dy}]]um }
}

# extent {left bottom right top} of a generated cell's layers, in um
proc bounds {layers} {
  lassign {1e9 1e9 -1e9 -1e9} left bottom right top
  dict for {layer list} $layers {
    if {$layer eq "checkpaint"} continue
    foreach rect $list {
      lassign $rect a b c d
      set left [expr {min($left, $a)}]
      set bottom [expr {min($bottom, $b)}]
      set right [expr {max($right, $c)}]
      set top [expr {max($top, $d)}]
    }
  }
  return [list $left $bottom $right $top]
}

# a kit device placed with its lower left corner at x y, terminals read back
proc place {name device x y args} {
  global terminal
  set layers [generate $name $device {*}$args]
  lassign [bounds $layers] left bottom
  # the instance's lower left corner lands on the box
  set dx [expr {$x + $left}]
  set dy [expr {$y + $bottom}]
  select cell $name
  shift $dx $dy
  select clear
  # terminals in um: strips {x bottom top} by x, gates and contacts {x1 y1 x2 y2}
  foreach {key layer} {sd ndiffc sd pdiffc gate polycont head xpolycontact top mimcapcontact bottom via3} {
    if {![dict exists $layers $layer]} continue
    set found {}
    foreach rect [lsort -real -index 0 [dict get $layers $layer]] {
      lassign $rect a b c d
      set a [expr {$a + $x}]
      set b [expr {$b + $y}]
      set c [expr {$c + $x}]
      set d [expr {$d + $y}]
      if {$key eq "sd"} {
        lappend found [list [expr {($a + $c) / 2}] $b $d]
      } else {
        lappend found [list $a $b $c $d]
      }
    }
    set terminal($name,$key) $found
  }
}

proc sd {name i} { global terminal; return [lindex $terminal($name,sd) $i] }
proc gate {name i} { global terminal; return [lindex $terminal($name,gate) $i] }
proc mid {rect} { lassign $rect a b c d; return [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]] }

# substrate and well tap rails, m1 on top
proc taprail {diffusion contact x1 x2 y} {
  r $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
  r $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
  r li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
  r mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
  r m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}
proc ptap {x1 x2 y} { taprail psubdiff psc $x1 $x2 $y }
proc ntap {x1 x2 y} { taprail nsubdiff nsc $x1 $x2 $y }

# a port on metal, numbered in the order of the schematic
proc pin {name layer x1 y1 x2 y2} {
  global index
  r $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make [incr index]
}
