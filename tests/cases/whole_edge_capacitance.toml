# Input capacitances in pF of the ff library that the flow run of commit e16af79 wrote, whose deck took the
# charge of a whole input edge and of the 1 ns after it. Copied from that library's pin groups for
# tests/test_paths.py, which writes them into a copy of the present ff library: the chains must then miss.
[sg13g2_inv_1.A]
rise_capacitance = 0.00394048
fall_capacitance = 0.00391212

[sg13g2_dfrbp_1.D]
rise_capacitance = 0.00181824
fall_capacitance = 0.00180882
