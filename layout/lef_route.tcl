set macro_name ginra
set margin 20.0
set lef $env(MACRO_LEF)
set folder $env(ROUTE_DIR)
set report [open [file join $folder route.rpt] w]

proc record {name value} {
  global report
  puts $report "$name = $value"
  flush $report
}

# TECHNOLOGY AND MACRO
read_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef $lef
set master [[ord::get_db] findMaster $macro_name]
if {$master eq "NULL"} {
  error "$lef holds no macro $macro_name"
}

# The supply pins must read as power and ground from the LEF's USE alone, before anything in this
# script connects them, so their master terminals are recorded here and the rest are signals.
set signals {}
foreach mterm [$master getMTerms] {
  set name [$mterm getName]
  record "use_$name" [$mterm getSigType]
  record "direction_$name" [$mterm getIoType]
  if {[$mterm getSigType] ni {POWER GROUND}} {
    lappend signals $name
  }
}
record signal_nets [llength $signals]

# TOP CELL
set verilog [file join $folder top.v]
set out [open $verilog w]
puts $out "module top ([join $signals {, }]);"
foreach name $signals {
  set direction [string tolower [[$master findMTerm $name] getIoType]]
  puts $out "  $direction $name;"
}
set connections {}
foreach name $signals {
  lappend connections ".$name\($name\)"
}
puts $out "  $macro_name u_dac ([join $connections {, }]);"
puts $out "endmodule"
close $out
read_verilog $verilog
link_design top

# FLOORPLAN AND PLACEMENT
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set width [expr {round(([$master getWidth] + 2 * $margin * $dbu))}]
set height [expr {round(([$master getHeight] + 2 * $margin * $dbu))}]
$block setDieArea [odb::new_Rect 0 0 $width $height]
make_tracks
set instance [$block findInst u_dac]
$instance setOrient R0
$instance setLocation [expr {round($margin * $dbu)}] [expr {round($margin * $dbu)}]
$instance setPlacementStatus FIRM

add_global_connection -net vdd -inst_pattern u_dac -pin_pattern {^vdd$} -power
add_global_connection -net vss -inst_pattern u_dac -pin_pattern {^vss$} -ground
global_connect

set_io_pin_constraint -region bottom:* -pin_names $signals
place_pins -hor_layers Metal3 -ver_layers Metal4

# ROUTING
global_route -verbose
detailed_route -output_drc [file join $folder drc.rpt] -verbose 1

# A net counts as routed when a point of its wire lies on the top pin and another on the macro's pin.
proc wire_points {wire} {
  set decoder [odb::dbWireDecoder]
  $decoder begin $wire
  set points {}
  while {[set opcode [$decoder next]] != $::odb::dbWireDecoder_END_DECODE} {
    if {$opcode in [list $::odb::dbWireDecoder_PATH $::odb::dbWireDecoder_POINT $::odb::dbWireDecoder_POINT_EXT]} {
      lappend points [$decoder getPoint]
    }
  }
  return $points
}

proc reaches {points box} {
  foreach point $points {
    lassign $point x y
    if {[$box xMin] <= $x && $x <= [$box xMax] && [$box yMin] <= $y && $y <= [$box yMax]} {
      return 1
    }
  }
  return 0
}

set routed 0
foreach name $signals {
  set net [$block findNet $name]
  set wire [$net getWire]
  set ends 0
  if {$wire ne "NULL"} {
    set points [wire_points $wire]
    foreach term [concat [$net getBTerms] [$net getITerms]] {
      incr ends [reaches $points [$term getBBox]]
    }
  }
  set reached [expr {$ends == 2}]
  record "routed_$name" $reached
  incr routed $reached
}
record routed_nets $routed
record route_check done
close $report
