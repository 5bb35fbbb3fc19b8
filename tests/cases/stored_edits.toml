# Stored results that fit their file's shape but not the profile or physics. Each point is a copy of the
# first stored grid point of D moved to another transition, and each value is written into one stored
# entry; every one of them must be refused by file and key.

[[point]]
name = "a copy of c1 at 0.0187 ns with an unconverged pair"
constrained = 0.0187
pair_ps = [-999.0, 5000.0]
unconverged = "did not converge (planted)"

[[value]]
range = "pin_capacitance_pf"
value = 50.0

[[value]]
range = "pin_capacitance_pf"
value = 1e-30

[[value]]
range = "pin_capacitance_pf"
value = 1e300

[[value]]
range = "delay_ns"
value = -5.0

[[value]]
range = "delay_ns"
value = 1e300

[[value]]
range = "transition_ns"
value = -5.0

[[value]]
range = "setup_ns"
value = -5.0

[[value]]
range = "hold_ns"
value = 1000.0
