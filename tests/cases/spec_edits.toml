# Edits of the project's spec file, each replacing the first occurrence of find, with the key the refusal
# must name, or accepted where refusal is empty. Edits of stage "load" are refused by the spec loader, edits
# of stage "kit" when the spec is read against the kit of every corner, and edits of stage "measured" when
# a command names a corner without its measured margin or spread. Stages "kit" and "measured" are refused
# before any job and before the build folder is touched.

[[edit]]
name = "no corners"
stage = "load"
find = 'corners = ["tt", "ss", "ff"]'
replace = "corners = []"
refusal = "profiles.ci.corners: needs one or more corners"

[[edit]]
name = "one corner"
stage = "load"
find = 'corners = ["tt", "ss", "ff"]'
replace = 'corners = ["tt"]'
refusal = "profiles.ci.corner.ss: is not one of the profile's corners"

[[edit]]
name = "a corner twice"
stage = "load"
find = 'corners = ["tt", "ss", "ff"]'
replace = 'corners = ["tt", "ss", "tt"]'
refusal = "profiles.ci.corners: names a corner twice"

[[edit]]
name = "no cells and no combinational cells"
stage = "load"
find = '''cells = ["sg13g2_dfrbp_1"]
combinational = ["sg13g2_inv_1"]'''
replace = '''cells = []
combinational = []'''
refusal = "profiles.ci.cells: needs one or more cells or combinational cells"

[[edit]]
name = "combinational cells only"
stage = "load"
find = 'cells = ["sg13g2_dfrbp_1"]'
replace = "cells = []"
refusal = ""

[[edit]]
name = "a function as a number"
stage = "load"
find = 'functions = {Y = "!A"}'
replace = "functions = {Y = 3}"
refusal = "cells.sg13g2_inv_1.functions.Y: expected a function as a string, found 3"

[[edit]]
name = "a function of no output"
stage = "load"
find = 'functions = {Y = "!A"}'
replace = 'functions = {Z = "!A"}'
refusal = "cells.sg13g2_inv_1.functions.Z: is not one of its outputs ['Y']"

[[edit]]
name = "a held level as a letter"
stage = "load"
find = "held = {RESET_B = 1}"
replace = 'held = {RESET_B = "x"}'
refusal = "cells.sg13g2_dfrbp_1.held.RESET_B: expected 0 or 1, found 'x'"

[[edit]]
name = "a held level of 2"
stage = "load"
find = "held = {RESET_B = 1}"
replace = "held = {RESET_B = 2}"
refusal = "cells.sg13g2_dfrbp_1.held.RESET_B: expected 0 or 1, found 2"

[[edit]]
name = "a held level that asserts clear"
stage = "load"
find = "held = {RESET_B = 1}"
replace = "held = {RESET_B = 0}"
refusal = "cells.sg13g2_dfrbp_1.held: the held levels assert clear '!RESET_B'"

[[edit]]
name = "a clear that also names a pin that is not held"
stage = "load"
find = 'clear = "!RESET_B"'
replace = 'clear = "!RESET_B & !D"'
refusal = ""

[[edit]]
name = "a measured output that is none of the outputs"
stage = "load"
find = 'measured = "Q"'
replace = 'measured = "Z"'
refusal = "cells.sg13g2_dfrbp_1.measured: 'Z' is not one of its outputs ['Q', 'Q_N']"

[[edit]]
name = "a measured output of the inverted state"
stage = "load"
find = 'measured = "Q"'
replace = 'measured = "Q_N"'
refusal = "cells.sg13g2_dfrbp_1.measured: Q_N follows IQN, not the stored state IQ"

[[edit]]
name = "a falling clock edge"
stage = "load"
find = 'edge = "rising"'
replace = 'edge = "falling"'
refusal = "cells.sg13g2_dfrbp_1.edge: 'falling' is not built yet"

[[edit]]
name = "no data pins"
stage = "load"
find = 'data = ["D"]'
replace = "data = []"
refusal = "cells.sg13g2_dfrbp_1.data: needs one or more pins"

[[edit]]
name = "a pin in two roles"
stage = "load"
find = 'data = ["D"]'
replace = 'data = ["D", "RESET_B"]'
refusal = "cells.sg13g2_dfrbp_1.held: RESET_B is also named in data"

[[edit]]
name = "the last load of the kit's template"
stage = "kit"
find = "load_index = 2"
replace = "load_index = 7"
refusal = ""

[[edit]]
name = "one load past the kit's template"
stage = "kit"
find = "load_index = 2"
replace = "load_index = 8"
refusal = "contour.load_index: 8 is past the 7 loads of the kit's delay template"

[[edit]]
name = "a held pin that the kit's cell lacks"
stage = "kit"
find = "held = {RESET_B = 1}"
replace = "held = {RESET_B = 1, SET_B = 1}"
refusal = "cells.sg13g2_dfrbp_1.held.SET_B: the kit's sg13g2_dfrbp_1 has no pin SET_B"

[[edit]]
name = "a kit pin without a role"
stage = "kit"
find = "held = {RESET_B = 1}"
replace = "held = {}"
refusal = "cells.sg13g2_dfrbp_1: pin RESET_B of the kit's cell is neither clock, data, held nor an output"

[[edit]]
name = "a later corner without its kit Liberty"
stage = "kit"
find = 'liberty = "sg13g2_stdcell_slow_1p08V_125C"'
replace = 'liberty = "nokit_stdcell_slow_1p08V_125C"'
refusal = "corner.ss.liberty: 'nokit_stdcell_slow_1p08V_125C' has no kit Liberty file"

[[edit]]
name = "a profile cell given as a list"
stage = "load"
find = 'cells = ["sg13g2_dfrbp_1"]'
replace = 'cells = [["sg13g2_dfrbp_1"]]'
refusal = "profiles.ci.cells: expected a list of names"

[[edit]]
name = "a logic function of two pins"
stage = "kit"
find = 'functions = {Y = "!A"}'
replace = 'functions = {Y = "!(A"}'
refusal = "cells.sg13g2_inv_1.functions.Y: '!(A' is not an input or its complement, the only logic cells built yet"

[[edit]]
name = "a next state of no pin"
stage = "kit"
find = 'next_state = "D"'
replace = 'next_state = "NOPE"'
refusal = "cells.sg13g2_dfrbp_1.next_state: NOPE is no input of the kit's sg13g2_dfrbp_1"

[[edit]]
name = "a clear with an open bracket"
stage = "kit"
find = 'clear = "!RESET_B"'
replace = 'clear = "!(RESET_B"'
refusal = "cells.sg13g2_dfrbp_1.clear: '!(RESET_B' is not a Liberty function of its pins"

[[edit]]
name = "a delay grid past the kit's template"
stage = "kit"
find = "delay_grid = 3"
replace = "delay_grid = 8"
refusal = "profiles.ci.corner.ss.delay_grid: 8 is past the kit's delay template TIMING_DELAY_7x7ds1, 7 x 7"

[[edit]]
name = "a delay grid of the whole template"
stage = "kit"
find = "delay_grid = 3"
replace = "delay_grid = 7"
refusal = ""

# Names

[[edit]]
name = "a corner name that leaves the build folder"
stage = "load"
find = "[corner.tt]"
replace = '[corner."../../../escape"]'
refusal = "corner: '../../../escape' is not a plain corner name (letters, digits and underscores, not starting with a digit)"

[[edit]]
name = "a corner name that starts with a digit"
stage = "load"
find = "[corner.ff]"
replace = "[corner.1ff]"
refusal = "corner: '1ff' is not a plain corner name (letters, digits and underscores, not starting with a digit)"

[[edit]]
name = "a corner name of letters, digits and underscores"
stage = "load"
find = "[corner.ff]"
replace = "[corner.ff]\nprocess = \"ff\"\nvdd = 1.32\ntemp = -40.0\nliberty = \"sg13g2_stdcell_fast_1p32V_m40C\"\n\n[corner._ff_2]"
refusal = ""

[[edit]]
name = "a cell name with a dash"
stage = "load"
find = "[cells.sg13g2_inv_1]"
replace = "[cells.sg13g2-inv-1]"
refusal = "cells: 'sg13g2-inv-1' is not a plain cell name (letters, digits and underscores, not starting with a digit)"

[[edit]]
name = "an empty profile name"
stage = "load"
find = "[profiles.overnight]"
replace = '[profiles.""]'
refusal = "profiles: '' is not a plain profile name (letters, digits and underscores, not starting with a digit)"

# Ranges

[[edit]]
name = "no ranges table"
stage = "load"
find = '''[ranges]
pin_capacitance_pf = [0.0002, 0.2]
delay_ns = [-0.5, 25.0]
transition_ns = [0.001, 30.0]
setup_ns = [-1.5, 4.0]
hold_ns = [-3.5, 1.5]
'''
replace = ""
refusal = "ranges: expected a table, found none"

[[edit]]
name = "a range missing"
stage = "load"
find = "hold_ns = [-3.5, 1.5]"
replace = ""
refusal = "ranges.hold_ns: missing"

[[edit]]
name = "an unknown range"
stage = "load"
find = "hold_ns = [-3.5, 1.5]"
replace = "hold_ns = [-3.5, 1.5]\nskew_ns = [0.0, 1.0]"
refusal = "ranges.skew_ns: unknown key"

[[edit]]
name = "a range of one value"
stage = "load"
find = "delay_ns = [-0.5, 25.0]"
replace = "delay_ns = [25.0]"
refusal = "ranges.delay_ns: expected a list of the least and the greatest value, found a list [25.0]"

[[edit]]
name = "a range given as a number"
stage = "load"
find = "delay_ns = [-0.5, 25.0]"
replace = "delay_ns = 25.0"
refusal = "ranges.delay_ns: expected a list of the least and the greatest value, found a number 25.0"

[[edit]]
name = "a range in the wrong order"
stage = "load"
find = "setup_ns = [-1.5, 4.0]"
replace = "setup_ns = [4.0, -1.5]"
refusal = "ranges.setup_ns: the least value 4 is not below the greatest -1.5"

[[edit]]
name = "a range of no width"
stage = "load"
find = "setup_ns = [-1.5, 4.0]"
replace = "setup_ns = [4.0, 4.0]"
refusal = "ranges.setup_ns: the least value 4 is not below the greatest 4"

[[edit]]
name = "a range with nan"
stage = "load"
find = "transition_ns = [0.001, 30.0]"
replace = "transition_ns = [nan, 30.0]"
refusal = "ranges.transition_ns: nan is not a finite number"

[[edit]]
name = "a range with a string"
stage = "load"
find = "pin_capacitance_pf = [0.0002, 0.2]"
replace = 'pin_capacitance_pf = ["0.0002", 0.2]'
refusal = "ranges.pin_capacitance_pf: '0.0002' is not a finite number"

# Nested lists

[[edit]]
name = "a nested constraint index"
stage = "load"
find = "constraint_index_1 = [0.0186, 0.0381, 0.0576,"
replace = "constraint_index_1 = [[0.0186, 0.0381], 0.0576,"
refusal = "profiles.ci.constraint_index_1: expected a list of numbers, found a list [0.0186, 0.0381] at [0]"

[[edit]]
name = "a nested margin"
stage = "load"
find = "margin_ps = [0.75, 0.6]"
replace = "margin_ps = [[0.75], 0.6]"
refusal = "corner.tt.margin_ps: expected a list of numbers, found a list [0.75] at [0]"

# Plain words for types

[[edit]]
name = "a whole number as a string"
stage = "load"
find = "max_steps = 20"
replace = 'max_steps = "20"'
refusal = "contour.max_steps: expected a whole number, found a string '20'"

[[edit]]
name = "a number as true"
stage = "load"
find = "chord_ps = 0.5"
replace = "chord_ps = true"
refusal = "contour.chord_ps: expected a number, found true"

[[edit]]
name = "a string as a table"
stage = "load"
find = 'process = "tt"'
replace = "process = {name = \"tt\"}"
refusal = "corner.tt.process: expected a string, found a table {'name': 'tt'}"

[[edit]]
name = "a list as a string"
stage = "load"
find = 'cells = ["sg13g2_dfrbp_1"]'
replace = 'cells = "sg13g2_dfrbp_1"'
refusal = "profiles.ci.cells: expected a list, found a string 'sg13g2_dfrbp_1'"

[[edit]]
name = "a table as a list"
stage = "load"
find = "held = {RESET_B = 1}"
replace = "held = [1]"
refusal = "cells.sg13g2_dfrbp_1.held: expected a table, found a list [1]"

[[edit]]
name = "full contours as a number"
stage = "load"
find = 'full_contours = "kit"'
replace = "full_contours = 3"
refusal = "profiles.overnight.full_contours: expected a list or a string, found a whole number 3"

# The grid table, read nowhere, is gone

[[edit]]
name = "the old grid table"
stage = "load"
find = "[testbench]"
replace = "[grid]\nconstraint_extra_ns = [0.0966, 0.174, 0.3294]\n\n[testbench]"
refusal = "grid: unknown key"

# Corner against its kit Liberty

[[edit]]
name = "tt at 85 C with the 25 C kit Liberty"
stage = "kit"
find = "temp = 25.0"
replace = "temp = 85.0"
refusal = "corner.tt.temp: 85 C is not the nom_temperature of its kit Liberty sg13g2_stdcell_typ_1p20V_25C, 25 C"

[[edit]]
name = "ss at 1.2 V with the 1.08 V kit Liberty"
stage = "kit"
find = "vdd = 1.08"
replace = "vdd = 1.2"
refusal = "corner.ss.vdd: 1.2 V is not the nom_voltage of its kit Liberty sg13g2_stdcell_slow_1p08V_125C, 1.08 V"

[[edit]]
name = "ff 2 uV above its kit Liberty"
stage = "kit"
find = "vdd = 1.32"
replace = "vdd = 1.320002"
refusal = "corner.ff.vdd: 1.320002 V is not the nom_voltage of its kit Liberty sg13g2_stdcell_fast_1p32V_m40C, 1.32 V"

[[edit]]
name = "ff 0.5 uV above its kit Liberty"
stage = "kit"
find = "vdd = 1.32"
replace = "vdd = 1.3200005"
refusal = ""

# Measured margin and spread

[[edit]]
name = "ss without its margin"
stage = "measured"
corner = "ss"
find = "margin_ps = [0.45, 0.45]"
replace = ""
refusal = "corner.ss.margin_ps: missing, and the library and gates of corner ss need it"

[[edit]]
name = "tt without its spread"
stage = "measured"
corner = "tt"
find = "spread_ps = 0.27"
replace = ""
refusal = "corner.tt.spread_ps: missing, and the library and gates of corner tt need it"
