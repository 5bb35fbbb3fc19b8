# Flop mapping to a given Liberty

yosys -import

# check the settings
foreach name {AMTAIL_DESIGN AMTAIL_TOP AMTAIL_LIBERTY AMTAIL_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "AMTAIL_ERROR $name is not set"
        exit 1
    }
}
set design $::env(AMTAIL_DESIGN)
set top $::env(AMTAIL_TOP)
set liberty $::env(AMTAIL_LIBERTY)
set netlist $::env(AMTAIL_NETLIST)

# read and elaborate
read_verilog $design
hierarchy -check -top $top
synth -top $top -flatten -run begin:fine
opt -full
techmap
opt -fast

# map flops, then any logic that is left
dfflibmap -liberty $liberty
opt_clean -purge
set count [tee -q -s result.string select -count t:\$_*]
if {![regexp {^(\d+) objects} $count -> left]} {
    puts stderr "AMTAIL_ERROR cannot read the cell count: $count"
    exit 1
}
puts "AMTAIL_LOGIC $left"
if {$left > 0} {
    abc -liberty $liberty
    opt_clean -purge
}

# every cell must now come from the Liberty
read_liberty -lib -ignore_miss_func $liberty
hierarchy -check -top $top
select -assert-none t:\$*

# report and write
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
puts "AMTAIL_END"
