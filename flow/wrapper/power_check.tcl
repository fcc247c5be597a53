# The wrapper's power check on its final layout (flow/wrapper/run.sh; openroad -exit): does
# every VDD and VSS strap of the macro (met4, LEF pins) reach the platform's grid? Counts the
# met4-to-met5 vias of each net's special wiring that land on each of the macro's straps, and
# runs OpenROAD's own grid check (check_power_grid: every instance and the grid connected).
# Prints "power_check: ..." lines; an error (a strap with no via) stops with a non-zero exit.
set res "$::env(LESSFLIP_ROOT)/build/wrapper/results/sky130hd/lessflip_wrapper/base"
read_db $res/6_final.odb
set block [ord::get_db_block]
set inst [$block findInst u_sram]
if {$inst eq "NULL"} { error "power_check: no instance u_sram" }
# The straps in the die's coordinates: the macro is placed R0 (macro_place.tcl).
if {[$inst getOrient] ne "R0"} { error "power_check: u_sram is not placed R0" }
lassign [$inst getLocation] ox oy
set failed 0
foreach netname {VDD VSS} {
  set net [$block findNet $netname]
  set iterm [$inst findITerm $netname]
  set on [expr {$iterm ne "NULL" && [$iterm getNet] ne "NULL" ? [[$iterm getNet] getName] : "none"}]
  # The met4-to-met5 vias of the net's special wiring.
  set vias {}
  foreach sw [$net getSWires] {
    foreach box [$sw getWires] {
      if {![$box isVia]} continue
      set v [$box getTechVia]
      if {$v eq "NULL"} { set v [$box getBlockVia] }
      if {[[$v getBottomLayer] getName] ne "met4" || [[$v getTopLayer] getName] ne "met5"} continue
      lappend vias [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
  }
  set straps 0; set joined 0; set total 0
  foreach mpin [[$iterm getMTerm] getMPins] {
    foreach geom [$mpin getGeometry] {
      if {[[$geom getTechLayer] getName] ne "met4"} continue
      set r [list [expr {[$geom xMin] + $ox}] [expr {[$geom yMin] + $oy}] \
                  [expr {[$geom xMax] + $ox}] [expr {[$geom yMax] + $oy}]]
      incr straps
      set n 0
      foreach v $vias {
        lassign $v x0 y0 x1 y1
        lassign $r rx0 ry0 rx1 ry1
        if {$x0 >= $rx0 && $x1 <= $rx1 && $y0 >= $ry0 && $y1 <= $ry1} { incr n }
      }
      incr total $n
      if {$n > 0} { incr joined } else { set failed 1 }
    }
  }
  puts "power_check: $netname: macro pin on net $on, $joined of $straps met4 straps joined to met5, $total met4-met5 vias on them"
  if {$on ne $netname} { set failed 1 }
}
foreach netname {VDD VSS} {
  if {[catch {check_power_grid -net $netname} msg]} {
    puts "power_check: check_power_grid -net $netname: $msg"
    set failed 1
  } else {
    puts "power_check: check_power_grid -net $netname: passed"
  }
}
if {$failed} { error "power_check: the macro's supply is not joined to the grid" }
