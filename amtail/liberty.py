# Liberty writer

from . import folders
from .deck import PS
from .errors import LibertyError

THRESHOLDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
]

# captured value -> (setup table, hold table)
CONSTRAINT_TABLES = {1: ("rise_constraint", "fall_constraint"), 0: ("fall_constraint", "rise_constraint")}

DELAY_TABLES = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def fmt(value):
    return f"{value:.6g}"


def row_text(values):
    return ", ".join(fmt(v) for v in values)


class Writer:
    def __init__(self, kit, corner_name, corner):
        self.kit = kit
        self.corner_name = corner_name
        self.corner = corner
        self.templates = {}
        self.lines = []

    def template(self, prefix, variables, index_1, index_2):
        key = (prefix, tuple(index_1), tuple(index_2))
        if key not in self.templates:
            count = sum(1 for k in self.templates if k[0] == prefix)
            name = f"amtail_{prefix}_{len(index_1)}x{len(index_2)}" + (f"_{count}" if count else "")
            self.templates[key] = (name, variables)
        return self.templates[key][0]

    def table(self, indent, kind, template, index_1, index_2, values):
        pad = " " * indent
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise LibertyError(f"{kind}: table does not fit its indices")
        out = [f"{pad}{kind} ({template}) {{",
               f'{pad}  index_1 ("{row_text(index_1)}");',
               f'{pad}  index_2 ("{row_text(index_2)}");',
               f"{pad}  values ( \\"]
        rows = [f'{pad}    "{row_text(row)}"' for row in values]
        out += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
        out += [f"{pad}  );", f"{pad}}}"]
        return out

    def constraint_groups(self, pin_entry, related, index_1, index_2):
        """setup_rising and hold_rising groups of one constrained pin, from the written pairs."""
        unit = self.kit.time_unit
        tables = {"setup": {}, "hold": {}}
        for point in pin_entry["grid"]:
            written = point["contour"]["written_ps"]
            if written is None:
                raise LibertyError(f"{point['contour']['arc']}: no written pair")
            setup_table, hold_table = CONSTRAINT_TABLES[point["captured"]]
            tables["setup"].setdefault(setup_table, {})[(point["i"], point["j"])] = written[0] * PS / unit
            tables["hold"].setdefault(hold_table, {})[(point["i"], point["j"])] = written[1] * PS / unit
        template = self.template("constraint", ("constrained_pin_transition", "related_pin_transition"), index_1, index_2)
        out = []
        for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
            if not tables[kind]:
                continue
            out += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {timing_type};"]
            for table_name in ("rise_constraint", "fall_constraint"):
                cells = tables[kind].get(table_name)
                if cells is None:
                    continue
                values = []
                for i in range(len(index_1)):
                    row = []
                    for j in range(len(index_2)):
                        if (i, j) not in cells:
                            raise LibertyError(f"{kind} {table_name}: grid point ({i}, {j}) is missing")
                        row.append(cells[(i, j)])
                    values.append(row)
                out += self.table(8, table_name, template, index_1, index_2, values)
            out.append("      }")
        return out

    def delay_group(self, arc):
        template = self.template("delay", ("input_net_transition", "total_output_net_capacitance"),
                                 arc["index_1"], arc["index_2"])
        out = ["      timing () {", f'        related_pin : "{arc["related_pin"]}";',
               f"        timing_sense : {arc['timing_sense']};", f"        timing_type : {arc['timing_type']};"]
        for kind in DELAY_TABLES:
            out += self.table(8, kind, template, arc["index_1"], arc["index_2"], arc[kind])
        out.append("      }")
        return out

    def input_pin(self, pin, capacitance, clock=False, extra=()):
        rise = capacitance["rise_capacitance"]
        fall = capacitance["fall_capacitance"]
        out = [f"    pin ({pin}) {{", '      direction : "input";']
        if clock:
            out.append("      clock : true;")
        out += [f"      capacitance : {fmt((rise + fall) / 2)};", f"      rise_capacitance : {fmt(rise)};",
                f"      fall_capacitance : {fmt(fall)};"]
        out += list(extra)
        out.append("    }")
        return out

    def output_pin(self, pin, function, arcs):
        out = [f"    pin ({pin}) {{", '      direction : "output";', f'      function : "{function}";']
        if arcs:
            out.append(f"      max_capacitance : {fmt(max(arcs[0]['index_2']))};")
        for arc in arcs:
            out += self.delay_group(arc)
        out.append("    }")
        return out

    def sequential_cell(self, cell, cellspec, contour_entry, arcs, index_1, index_2):
        state, state_n = cellspec["state"]
        out = [f"  cell ({cell}) {{", f"    area : {fmt(self.kit.area(cell))};",
               f"    ff ({state}, {state_n}) {{",
               f'      next_state : "{cellspec["next_state"]}";',
               f'      clocked_on : "{cellspec["clock"]}";']
        if cellspec.get("clear"):
            out.append(f'      clear : "{cellspec["clear"]}";')
        out.append("    }")
        pins = arcs["pins"]
        for pin in self.kit.present[cell]:
            if pin in ("VDD", "VSS"):
                continue
            if pin in cellspec["outputs"]:
                out += self.output_pin(pin, cellspec["functions"][pin], [a for a in arcs["arcs"] if a["pin"] == pin])
            elif pin == cellspec["clock"]:
                out += self.input_pin(pin, pins[pin], clock=True)
            elif pin in contour_entry:
                extra = ['      nextstate_type : "data";']
                extra += self.constraint_groups(contour_entry[pin], cellspec["clock"], index_1, index_2)
                out += self.input_pin(pin, pins[pin], extra=extra)
            else:
                out += self.input_pin(pin, pins[pin])
        out.append("  }")
        return out

    def combinational_cell(self, cell, arcs, function):
        out = [f"  cell ({cell}) {{", f"    area : {fmt(self.kit.area(cell))};"]
        outputs = sorted({a["pin"] for a in arcs["arcs"]})
        for pin in self.kit.present[cell]:
            if pin in ("VDD", "VSS") or pin in outputs:
                continue
            out += self.input_pin(pin, arcs["pins"][pin])
        for pin in outputs:
            out += self.output_pin(pin, function[pin], [a for a in arcs["arcs"] if a["pin"] == pin])
        out.append("  }")
        return out

    def header(self):
        header = self.kit.header
        name = f"amtail_{self.corner_name}"
        number, unit = header["capacitive_load_unit"]
        out = [f"library ({name}) {{",
               "  delay_model : table_lookup;",
               f'  time_unit : "{header["time_unit"]}";',
               f'  voltage_unit : "{header["voltage_unit"]}";',
               f'  current_unit : "{header["current_unit"]}";',
               f'  pulling_resistance_unit : "{header["pulling_resistance_unit"]}";',
               f'  leakage_power_unit : "{header["leakage_power_unit"]}";',
               f"  capacitive_load_unit ({number:g}, {unit});"]
        out += [f"  {key} : {fmt(header[key])};" for key in THRESHOLDS]
        out += [f"  slew_derate_from_library : {fmt(header['slew_derate_from_library'])};",
                "  nom_process : 1;",
                f"  nom_temperature : {fmt(self.corner['temp'])};",
                f"  nom_voltage : {fmt(self.corner['vdd'])};",
                f"  operating_conditions ({name}) {{",
                "    process : 1;",
                f"    temperature : {fmt(self.corner['temp'])};",
                f"    voltage : {fmt(self.corner['vdd'])};",
                "  }",
                f"  default_operating_conditions : {name};"]
        return out

    def templates_text(self):
        out = []
        for (prefix, index_1, index_2), (name, variables) in self.templates.items():
            out += [f"  lu_table_template ({name}) {{",
                    f"    variable_1 : {variables[0]};",
                    f"    variable_2 : {variables[1]};",
                    f'    index_1 ("{row_text(index_1)}");',
                    f'    index_2 ("{row_text(index_2)}");',
                    "  }"]
        return out


def write(path, kit, spec, corner_name, profile, contours, arcs, generator):
    """Write one corner's library from the project's own results."""
    corner = spec["corner"][corner_name]
    writer = Writer(kit, corner_name, corner)
    index_1 = profile["constraint_index_1"]
    index_2 = profile["constraint_index_2"]
    body = []
    for cell in profile["cells"]:
        if cell not in contours or cell not in arcs:
            continue
        body += writer.sequential_cell(cell, spec["cells"][cell], contours[cell], arcs[cell], index_1, index_2)
    for cell in profile["combinational"]:
        if cell not in arcs:
            continue
        body += writer.combinational_cell(cell, arcs[cell], spec["cells"][cell]["functions"])
    text = [f"/* {generator} */"] + writer.header() + writer.templates_text() + body + ["}", ""]
    return folders.replace_text(path, "\n".join(text))
