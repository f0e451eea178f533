# Times one path of the timed-path bench in OpenSTA. The caller sets libraries, netlist, top, spef,
# start, end, input_slew, load, constants, edges and sdf, then sources this script.

# Design and parasitics
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top
read_spef $spef

# Constraints
foreach {port value} $constants {
  set_case_analysis $value [get_ports $port]
}
set_input_transition $input_slew [get_ports $start]
set_load $load [get_ports $end]

# Paths, one for each edge at the end
foreach pair $edges {
  lassign $pair from to
  puts "== path $from $to"
  report_checks -unconstrained -${from}_from [get_ports $start] -${to}_to [get_ports $end] \
    -fields {slew input_pins} -digits 6
}

# SDF out and back in
write_sdf -digits 6 -no_timestamp $sdf
read_sdf $sdf
puts "== sdf read"
