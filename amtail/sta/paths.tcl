# Register-to-register arrivals, the arrivals at the ends of inverter chains and at fanout paths' outputs

source [file join [file dirname [info script]] settings.tcl]

set liberty [setting AMTAIL_LIBERTY]
set mode [setting AMTAIL_MODE]

# read the library, and stop there for a read check
read_liberty $liberty
if {$mode eq "read"} {
    puts "AMTAIL_END"
    exit 0
}

set netlist [setting AMTAIL_NETLIST]
set top [setting AMTAIL_TOP]
set clock_port [setting AMTAIL_CLOCK]
set period [setting AMTAIL_PERIOD]
set transition [setting AMTAIL_TRANSITION]
set report [setting AMTAIL_REPORT]

# read and link the netlist
read_verilog $netlist
link_design $top
set_cmd_units -time ns -digits 6

# ideal clock, no wire capacitance and no wire-load model
create_clock -name clk -period $period [get_ports $clock_port]
set_clock_transition $transition [get_clocks clk]
set_wire_load_mode top
set_load 0 [get_nets *]

# print the arrival, rise and fall, at each pin of a list of ports and pins, as tag, port, pin, rise and fall
proc print_arrivals {tag ends} {
    foreach {port pin} $ends {
        set found [get_pins $pin]
        set rise [get_property $found arrival_max_rise]
        set fall [get_property $found arrival_max_fall]
        puts "$tag $port $pin $rise $fall"
    }
}

# chains: each data port gets its own ramp and no input delay, and the arrival at the pin it drives is
# printed as port, pin, rise and fall
if {$mode eq "chains"} {
    foreach {port port_transition pin} [setting AMTAIL_CHAINS] {
        set_input_transition $port_transition [get_ports $port]
        set_input_delay 0 -clock clk [get_ports $port]
    }
    # the report updates the timing, without which reading an arrival crashes OpenSTA 3.1.0
    report_checks -path_delay max -format full -digits 6 -group_path_count 1000 -fields {slew cap input_pin} > $report
    set ends {}
    foreach {port port_transition pin} [setting AMTAIL_CHAINS] {
        lappend ends $port $pin
    }
    print_arrivals AMTAIL_CHAIN $ends
    puts "AMTAIL_END"
    exit 0
}

# fanout: the clock propagates from its port's ramp, the data port has no input delay, and the arrival at the
# pin that drives each loaded output port is printed as port, pin, rise and fall
if {$mode eq "fanout"} {
    set_propagated_clock [get_clocks clk]
    set_input_transition $transition [get_ports [list $clock_port [setting AMTAIL_DATA]]]
    set_input_delay 0 -clock clk [get_ports [setting AMTAIL_DATA]]
    foreach {port pin} [setting AMTAIL_OUTPUTS] {
        set_load [setting AMTAIL_OUTPUT_LOAD] [get_ports $port]
        set_output_delay 0 -clock clk [get_ports $port]
    }
    # the report updates the timing, as in the chains
    report_checks -path_delay max -format full -digits 6 -group_path_count 1000 -fields {slew cap input_pin} > $report
    print_arrivals AMTAIL_FANOUT [setting AMTAIL_OUTPUTS]
    puts "AMTAIL_END"
    exit 0
}

# every other data port gets the same ramp
set_input_transition $transition [delete_from_list [all_inputs] [get_ports $clock_port]]

# collect every register-to-register path first
# Path ends are dropped when the search runs again, so pin names are kept instead.
set pairs {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    set start [get_full_name [get_property $path_end startpoint]]
    set end [get_full_name [get_property $path_end endpoint]]
    lappend pairs [list $start $end]
}
if {[llength $pairs] == 0} {
    puts "AMTAIL_ERROR no register-to-register path found"
    exit 1
}

# print the arrival at each capturing pin
foreach pair $pairs {
    lassign $pair start end
    set pin [get_pins $end]
    set rise [get_property $pin arrival_max_rise]
    set fall [get_property $pin arrival_max_fall]
    puts "AMTAIL_ARRIVAL $start $end $rise $fall"
}

# keep the full report beside the run
report_checks -path_delay max -format full -digits 6 -group_path_count 1000 -fields {slew cap} > $report
puts "AMTAIL_END"
