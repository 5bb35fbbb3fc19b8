# Kit facts

import hashlib
import json
import math
import os
import re
from pathlib import Path

from . import libread
from .errors import KitError
from .spec import corner as spec_corner

KIT = "ihp-sg13g2"
STDCELL = "libs.ref/sg13g2_stdcell"
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODEL_LIBRARY = "cornerMOSlv.lib"

# the cells of the requirements, in their order
REQUIRED_CELLS = [
    "sg13g2_dfrbp_1",
    "sg13g2_dfrbp_2",
    "sg13g2_dfrbpq_1",
    "sg13g2_sdfbbp_1",
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
    "sg13g2_inv_1",
]

HEADER_KEYS = [
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "delay_model", "default_max_transition",
]
NUMERIC = {k for k in HEADER_KEYS if "pct" in k or k.startswith("nom_") or k in ("slew_derate_from_library", "default_max_transition")}


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")

    # Refuse a relative root, because ngspice runs each deck in its own folder, where it would name
    # another place.
    if not Path(root).is_absolute():
        raise KitError(f"PDK_ROOT={root} is a relative path; give the absolute path of the folder that holds "
                       f"ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"{kit}: no such kit folder")
    return kit


def spiceinit_files(kit):
    """Files that the kit's .spiceinit makes ngspice load at start-up."""
    init = kit / SPICEINIT
    if not init.is_file():
        raise KitError(f"{init}: no such file")
    loaded = []
    for line in init.read_text().splitlines():
        match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
        if match:
            name = match.group(1).replace("$PDK_ROOT", str(kit.parent)).replace("$PDK", KIT)
            path = Path(name)
            if not path.is_file():
                raise KitError(f"{init}: loads {path}, which is missing")
            loaded.append(path)
    return loaded


def expand_includes(path, seen=None):
    """The file and every file it pulls in through .include or .lib, in order."""
    seen = [] if seen is None else seen
    path = Path(path)
    if path in seen:
        return seen
    if not path.is_file():
        raise KitError(f"{path}: included file is missing")
    seen.append(path)
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.(include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?", line, re.I)
        if not match:
            continue
        directive, name, section = match.groups()
        if directive.lower() == "lib" and section is None:
            continue
        target = Path(name)
        if not target.is_absolute():
            target = path.parent / name
        expand_includes(target, seen)
    return seen


def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist_text, re.M | re.I)
    return match.group(1).split() if match else None


def header(library):
    facts = {}
    for key in HEADER_KEYS:
        if key not in library.attributes:
            raise KitError(f"kit Liberty header has no {key}")
        value = library.attributes[key]
        facts[key] = float(value) if key in NUMERIC else value
    if "capacitive_load_unit" not in library.complex:
        raise KitError("kit Liberty header has no capacitive_load_unit")
    number, unit = library.complex["capacitive_load_unit"][0]
    facts["capacitive_load_unit"] = [float(number), unit.strip('"')]
    templates = {}
    for group in library.groups:
        if group.kind in ("lu_table_template", "power_lut_template"):
            entry = {k: v for k, v in group.attributes.items() if k.startswith("variable_")}
            for axis in ("index_1", "index_2", "index_3"):
                if axis in group.complex:
                    entry[axis] = libread.numbers(group.complex[axis][0][0])
            templates[group.args[0]] = entry
    facts["templates"] = templates
    return facts


def unit_seconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s*(ps|ns|us)", text.strip())
    if not match:
        raise KitError(f"time unit {text!r} is not understood")
    return float(match.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match.group(2)]


def farads(unit):
    number, name = unit
    scale = {"ff": 1e-15, "pf": 1e-12}.get(name.lower())
    if scale is None:
        raise KitError(f"capacitive load unit {unit!r} is not understood")
    return number * scale


def relative(path, root):
    """A kit file's name below the folder that holds the kit, so that a copied kit names it alike."""
    path = Path(path)
    return str(path.relative_to(root.parent)) if path.is_relative_to(root.parent) else str(path)


def liberty_path(root, corner):
    return root / STDCELL / "lib" / f"{corner['liberty']}.lib"


def for_corner(spec, name, cells=REQUIRED_CELLS):
    """The kit read for one corner of the spec, refusing a missing kit Liberty by the spec key that names it."""
    corner = spec_corner(spec, name)
    liberty = liberty_path(pdk_root(), corner)
    if not liberty.is_file():
        raise KitError(f"{spec['path']}: corner.{name}.liberty: {corner['liberty']!r} has no kit Liberty file "
                       f"({liberty} is missing)")
    kit = Kit(corner, cells)

    # match the corner's temperature and supply to its kit Liberty
    for key, nominal, unit in (("temp", "nom_temperature", "C"), ("vdd", "nom_voltage", "V")):
        if not math.isclose(corner[key], kit.header[nominal], rel_tol=0.0, abs_tol=1e-6):
            raise KitError(f"{spec['path']}: corner.{name}.{key}: {corner[key]:.9g} {unit} is not the "
                           f"{nominal} of its kit Liberty {corner['liberty']}, {kit.header[nominal]:.9g} {unit}")
    return kit


class Kit:
    def __init__(self, corner, cells=REQUIRED_CELLS):
        self.root = pdk_root()
        self.name = KIT
        self.corner = corner
        self.netlist = self.root / STDCELL / "spice/sg13g2_stdcell.spice"
        self.liberty = liberty_path(self.root, corner)
        self.lef = self.root / STDCELL / "lef/sg13g2_stdcell.lef"
        self.models = self.root / MODELS
        self.model_library = self.models / MODEL_LIBRARY
        self.spiceinit = self.root / SPICEINIT
        for path in (self.netlist, self.liberty, self.lef, self.model_library, self.spiceinit):
            if not path.is_file():
                raise KitError(f"{path}: kit file is missing")
        self.library = libread.read(self.liberty)
        self.header = header(self.library)
        self.time_unit = unit_seconds(self.header["time_unit"])
        self.load_unit = farads(self.header["capacitive_load_unit"])
        text = self.netlist.read_text()
        self.netlist_text = text
        self.present = {}
        self.absent = {}
        for cell in cells:
            ports = subckt_ports(text, cell)
            in_liberty = bool(self.library.find("cell", cell))
            if ports and in_liberty:
                self.present[cell] = ports
            else:
                self.absent[cell] = ("no subcircuit in the kit netlist" if not ports else "no cell in the kit Liberty")

    def area(self, cell):
        """Cell area in square micrometres from the kit LEF's SIZE."""
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", self.lef.read_text(),
                          re.M | re.S)
        if not match:
            raise KitError(f"{self.lef}: no SIZE for {cell}")
        return round(float(match.group(1)) * float(match.group(2)), 6)

    def template(self, kind):
        """The kit's constraint or delay template, found by its variables."""
        wanted = {
            "constraint": ("constrained_pin_transition", "related_pin_transition"),
            "delay": ("input_net_transition", "total_output_net_capacitance"),
        }[kind]
        for name, entry in self.header["templates"].items():
            if (entry.get("variable_1"), entry.get("variable_2")) == wanted and "index_2" in entry:
                return name, entry
        raise KitError(f"kit Liberty has no {kind} template with variables {wanted}")

    def loaded_files(self):
        """Every file an ngspice run of a kit cell reads, with the start-up files first."""
        files = [self.spiceinit] + spiceinit_files(self.root)
        files += expand_includes(self.model_library)
        files.append(self.netlist)
        return files

    def digests(self):
        return {str(path): sha256(path) for path in self.loaded_files()}

    def file_digests(self):
        """Digests of every file the runs load and of the corner's kit Liberty and the LEF that the writer
        reads, by name below PDK_ROOT."""
        files = self.loaded_files() + [self.liberty, self.lef]
        return {relative(path, self.root): sha256(path) for path in files}

    def facts(self):
        return {
            "kit": KIT,
            "root": str(self.root),
            "corner": self.corner,
            "liberty": str(self.liberty),
            "header": self.header,
            "present": self.present,
            "absent": self.absent,
            "digests": self.digests(),
        }

    def write(self, path):
        # imported here, because the folders module takes its digest function from this one
        from . import folders

        return folders.replace_text(path, json.dumps(self.facts(), indent=1))
