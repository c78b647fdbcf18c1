# ==============================================================================
# kit.py    process kit paths, corners and model sections
# ==============================================================================
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUPPORTED   = ("ihp-sg13g2",)
PROCESSES   = ("tt", "ff", "ss")
CAP_CORNERS = ("typ", "bcs", "wcs")
KELVIN      = 273.15


class KitError(ValueError):
    pass


def check_temperature(value, what="temperature"):
    """A temperature in C as a float; one that is not a number or lies at or below
    absolute zero is an error."""
    try:
        temp = float(value)
    except (TypeError, ValueError):
        raise KitError(f"{what}: {value!r} is not a temperature") from None
    if not math.isfinite(temp) or temp + KELVIN <= 0:
        raise KitError(f"{what}: {value!r} C lies at or below absolute zero")
    return temp


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str = "typ"
    res: str = "typ"

    def __post_init__(self):
        check_temperature(self.temp, f"corner {self.name}")

    def at(self, temp=None, vdd=None):
        return Corner(self.name, self.process, self.vdd if vdd is None else vdd,
                      self.temp if temp is None else temp, self.cap, self.res)

    def __str__(self):
        return f"{self.name} {self.vdd:g} V {self.temp:g} C"


class Kit:
    def __init__(self, name, root=None):
        if name not in SUPPORTED:
            raise KitError(f"kit {name!r} is not one this flow supports ({', '.join(SUPPORTED)})")
        root = Path(root or os.environ.get("PDK_ROOT") or "/opt/pdk")
        self.name   = name
        self.root   = root
        self.folder = root / name
        if not self.folder.is_dir():
            raise KitError(f"kit {name!r} is not installed under PDK_ROOT={root}")
        self.models    = self.folder / "libs.tech" / "ngspice" / "models"
        self.spiceinit = self.folder / "libs.tech" / "ngspice" / ".spiceinit"
        for path in (self.models / "cornerMOSlv.lib", self.models / "cornerCAP.lib", self.spiceinit):
            if not path.is_file():
                raise KitError(f"kit {name!r} lacks {path}")

    def environment(self):
        return {"PDK_ROOT": str(self.root), "PDK": self.name}

    def standard_cells(self):
        """The kit's SPICE netlist of its standard cells, which benches take as drivers."""
        path = self.folder / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        if not path.is_file():
            raise KitError(f"kit {self.name!r} lacks {path}")
        return path

    def sections(self, library):
        path = self.models / library
        if not path.is_file():
            raise KitError(f"kit {self.name!r} lacks {path}")
        text = path.read_text()
        return {name.lower() for name in re.findall(r"(?im)^\.lib\s+(\w+)\s*$", text)}

    def section(self, library, name):
        if name.lower() not in self.sections(library):
            raise KitError(f"section {name!r} is not in the kit's {library}")
        return f".lib {self.models / library} {name}"

    def cap_scale(self, section):
        """Area capacitance of a cornerCAP section over that of cap_typ, from the kit's
        cap_carea of each."""
        path = self.models / "cornerCAP.lib"
        text = path.read_text()

        def area(name):
            block = re.search(rf"(?ims)^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text)
            value = block and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE+\-*]+)\s*$", block.group(1))
            if not value:
                raise KitError(f"no cap_carea in section {name!r} of the kit's cornerCAP.lib")
            factors = value.group(1).split("*")
            try:
                product = 1.0
                for factor in factors:
                    product *= float(factor)
            except ValueError:
                raise KitError(f"cap_carea of {name!r} is not a product of numbers: {value.group(1)}") from None
            return product

        return area(section) / area("cap_typ")

    def model_lines(self, corner, mismatch=False, thick=False):
        """.lib lines of a corner; thick adds the thick-oxide devices of cornerMOShv."""
        if corner.process not in PROCESSES:
            raise KitError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
        if corner.cap not in CAP_CORNERS:
            raise KitError(f"corner {corner.name}: capacitor corner {corner.cap!r} is not one of {', '.join(CAP_CORNERS)}")
        end = "_mismatch" if mismatch else ""
        lines = [self.section("cornerMOSlv.lib", f"mos_{corner.process}{end}")]
        if thick:
            lines.append(self.section("cornerMOShv.lib", f"mos_{corner.process}{end}"))
        return lines + [self.section("cornerCAP.lib", f"cap_{corner.cap}{end}")]


def read_corners(path):
    """The corners of a limits TOML, each with its capacitor section."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not readable: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("cap", "typ"), entry.get("res", "typ")))
        except KeyError as missing:
            raise KitError(f"{path}: a corner lacks {missing}") from None
    if not corners:
        raise KitError(f"{path}: no [[corner]]")
    return table.get("kit"), corners
