# Stored results that parse as JSON but do not fit their file's shape. Each edit sets the value at path
# (given as JSON text) or, with delete, removes the key, and the refusal must name the file and this key.

[[garbled]]
name = "written pair as a string"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid", 0, "contour", "written_ps"]
value = '"142.5, -1.1"'
refusal = "D.grid[0].contour.written_ps: expected a list of 2 values, found str '142.5, -1.1'"

[[garbled]]
name = "grid as null"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid"]
value = "null"
refusal = "D.grid: expected a list, found null"

[[garbled]]
name = "arcs file as a list"
file = "sg13g2_dfrbp_1/arcs.json"
path = []
value = "[]"
refusal = "the file: expected an object, found a list"

[[garbled]]
name = "ray bracket with two values"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid", 0, "contour", "brackets_ps", 0]
value = "[30.0, 80.0]"
refusal = "D.grid[0].contour.brackets_ps[0]: expected a list of 4 values, found 2 values"

[[garbled]]
name = "ray bracket with three values"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid", 0, "contour", "brackets_ps", 0]
value = "[30.0, 80.0, 80.05]"
refusal = "D.grid[0].contour.brackets_ps[0]: expected a list of 4 values, found 3 values"

[[garbled]]
name = "steps as a string"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid", 0, "contour", "brackets_ps", 0, 3]
value = '"9"'
refusal = "D.grid[0].contour.brackets_ps[0][3]: expected an integer, found str '9'"

[[garbled]]
name = "steps as a number with a fraction"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid", 0, "contour", "brackets_ps", 0, 3]
value = "9.5"
refusal = "D.grid[0].contour.brackets_ps[0][3]: expected an integer, found float 9.5"

[[garbled]]
name = "arc without cell_rise"
file = "sg13g2_dfrbp_1/arcs.json"
path = ["arcs", 0, "cell_rise"]
delete = true
refusal = "arcs[0].cell_rise: missing"

[[garbled]]
name = "NaN as a string"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid", 0, "contour", "written_ps", 0]
value = '"NaN"'
refusal = "D.grid[0].contour.written_ps[0]: expected a number, found str 'NaN'"

[[garbled]]
name = "capacitance as true"
file = "sg13g2_inv_1/arcs.json"
path = ["pins", "A", "rise_capacitance"]
value = "true"
refusal = "pins.A.rise_capacitance: expected a number, found bool True"

[[garbled]]
name = "unknown key in a grid point"
file = "sg13g2_dfrbp_1/contour.json"
path = ["D", "grid", 0, "writen_ps"]
value = "[1.0, 2.0]"
refusal = "D.grid[0].writen_ps: unknown key"

# Stored values that fit the shape but that the writer's guard refuses, with its line for the file

[[guarded]]
name = "delay index emptied"
file = "sg13g2_inv_1/arcs.json"
path = ["arcs", 0, "index_1"]
value = "[]"
refusal = "arcs[0].index_1: needs two or more increasing values"

[[guarded]]
name = "delay index reversed"
file = "sg13g2_inv_1/arcs.json"
path = ["arcs", 0, "index_2"]
value = "[0.01, 0.001]"
refusal = "arcs[0].index_2: needs two or more increasing values"

[[guarded]]
name = "delay arc of another sense"
file = "sg13g2_inv_1/arcs.json"
path = ["arcs", 0, "timing_sense"]
value = '"positive_unate"'
refusal = "arcs[0].timing_sense: positive_unate, not negative_unate"
