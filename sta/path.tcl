# SETTINGS
source $env(TIDEMARK_PATH_SETTINGS)

foreach library $libraries {
    read_liberty $library
}
read_verilog $chain
link_design chain
set_cmd_units -time ns -capacitance pF
set_input_transition $slew [get_ports in]
set_load $load [get_ports out]

# PATHS
foreach edge {rise fall} {
    puts "tidemark path $edge"
    report_checks -unconstrained -${edge}_from [get_ports in] \
        -fields {capacitance slew input_pin} -digits $digits -no_line_splits
}

# STAGE ARCS
# Path pins run from out back to in, and each stage is an input pin
# followed by the output pin of the same instance.
set pins {}
foreach pin [[[lindex [find_timing_paths -unconstrained -rise_from [get_ports in]] 0] path] pins] {
    set pins [linsert $pins 0 [get_full_name $pin]]
}
foreach {from to} [lrange $pins 1 end-1] {
    set instance [file dirname $from]
    puts "tidemark dcalc $instance [file tail $from] [file tail $to]"
    report_dcalc -from $from -to $to -digits $digits
}

# SDF
write_sdf -digits $digits -no_timestamp -no_version $sdf
puts "tidemark sdf"

# READ-BACK
# A second link gives a fresh design without the constraints above, so
# every stage delay on these paths is the annotated one.
read_verilog $chain
link_design chain
set_cmd_units -time ns -capacitance pF
read_sdf $readback
foreach edge {rise fall} {
    puts "tidemark readback $edge"
    report_checks -unconstrained -${edge}_from [get_ports in] \
        -fields {capacitance slew input_pin} -digits $digits -no_line_splits
}
puts "tidemark end"
