# Library setup and hold at one flop

source [file join [file dirname [info script]] settings.tcl]

set liberty [setting AMTAIL_LIBERTY]
set netlist [setting AMTAIL_NETLIST]
set top [setting AMTAIL_TOP]
set clock_port [setting AMTAIL_CLOCK]
set data_port [setting AMTAIL_DATA]
set data_pin [setting AMTAIL_PIN]
set points [setting AMTAIL_POINTS]

# read and link the one-flop netlist
read_liberty $liberty
read_verilog $netlist
link_design $top
set_cmd_units -time ns -digits 6

# ideal clock, with the data launched at the clock edge
create_clock -name clk -period 100 [get_ports $clock_port]
set_input_delay 0 -clock clk [get_ports $data_port]
set_wire_load_mode top
set_load 0 [get_nets *]

# report both checks at every point
set handle [open $points r]
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign $line index constrained related captured
    set_input_transition $constrained [get_ports $data_port]
    set_clock_transition $related [get_clocks clk]
    if {$captured} {
        set setup_edge -rise_to
        set hold_edge -fall_to
    } else {
        set setup_edge -fall_to
        set hold_edge -rise_to
    }
    puts "AMTAIL_POINT $index setup"
    report_checks -path_delay max $setup_edge [get_pins $data_pin] -format full -digits 6
    puts "AMTAIL_POINT $index hold"
    report_checks -path_delay min $hold_edge [get_pins $data_pin] -format full -digits 6
}
close $handle
puts "AMTAIL_END"
