# Edits of the project's spec file, each replacing the first occurrence of find, with the key the refusal
# must name, or accepted where refusal is empty. Edits of stage "load" are refused by the spec loader, and
# edits of stage "kit" when the spec is read against the kit of every corner, before any job.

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
