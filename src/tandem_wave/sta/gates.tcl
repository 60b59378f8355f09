# ==============================================================================
# gates.tcl    OpenSTA procedures for the accuracy gates
# ==============================================================================

proc tw_load {liberty verilog top spef} {
  read_liberty $liberty
  read_verilog $verilog
  link_design $top
  read_spef $spef
  set_cmd_units -time ps -capacitance fF -resistance Ohm
  report_units
}

proc tw_calculator {name} {
  set_delay_calculator $name
  puts "delay calculator: $name"
}

# ------------------------------------------------------------------------------
# Path reports
# ------------------------------------------------------------------------------

proc tw_path {label from from_edge to to_edge} {
  set options [list -unconstrained -fields {slew} -digits 6 -format full]
  if {$from_edge eq "any"} {
    lappend options -from [get_ports $from]
  } else {
    lappend options -${from_edge}_from [get_ports $from]
  }
  if {$to_edge eq "any"} {
    lappend options -to [get_ports $to]
  } else {
    lappend options -${to_edge}_to [get_ports $to]
  }
  puts "tandem-wave path $label begin"
  report_checks {*}$options
  puts "tandem-wave path $label end"
}

# ------------------------------------------------------------------------------
# Delay calculation, one report per instance arc
# ------------------------------------------------------------------------------

# report_dcalc crashes under ccs_ceff (OpenSTA 3.1.0, exit 139), so the arcs
# are reported under dmp_ceff_elmore and the calculator is named in the log.
proc tw_dcalc {arcs} {
  tw_calculator dmp_ceff_elmore
  foreach {instance from to} $arcs {
    puts "tandem-wave dcalc $instance/$from-$to begin"
    report_dcalc -from $instance/$from -to $instance/$to -digits 6
    puts "tandem-wave dcalc $instance/$from-$to end"
  }
}

# ------------------------------------------------------------------------------
# Timing groups left enabled by the constants, one report per instance arc
# ------------------------------------------------------------------------------

proc tw_edges {arcs} {
  foreach {instance from to} $arcs {
    puts "tandem-wave edges $instance/$from-$to begin"
    report_edges -from $instance/$from -to $instance/$to
    puts "tandem-wave edges $instance/$from-$to end"
  }
}

# ------------------------------------------------------------------------------
# SDF round trip
# ------------------------------------------------------------------------------

proc tw_sdf {label path} {
  write_sdf -no_timestamp -no_version -digits 6 $path
  read_sdf $path
  puts "tandem-wave sdf $label begin"
  report_annotated_delay
  puts "tandem-wave sdf $label end"
}

proc tw_done {} {
  puts "tandem-wave sta complete"
}
