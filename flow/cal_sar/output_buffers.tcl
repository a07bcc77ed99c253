# PORT BUFFERS
# repair_design reports the outputs' max transition but leaves their port buffers at sg13g2_buf_1,
# so each is sized here to the smallest kit buffer whose edge into its set_load meets the limit.
set buffer_sizes {sg13g2_buf_1 sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16}
set edge_limit 0.1    ;# set_max_transition of constraint.sdc, ns

foreach port [get_ports -filter "direction == output" *] {
  set name [get_full_name $port]
  set driver [get_pins -of_objects [get_nets $name] -filter "direction == output"]
  set buffer [get_cells -of_objects $driver]
  if {![string match sg13g2_buf_* [get_property $buffer ref_name]]} {
    error "output $name is driven by [get_property $buffer ref_name], not a port buffer"
  }
  foreach size $buffer_sizes {
    replace_cell $buffer $size
    set edge [expr {max([get_property $port slew_max_rise], [get_property $port slew_max_fall])}]
    if {$edge <= $edge_limit} {
      break
    }
  }
  puts "port buffer of $name: $size, edge [format %.3f $edge] ns"
}

estimate_parasitics -placement
