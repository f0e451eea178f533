"""Kit file paths, corners and model lines."""

import os
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from .. import CharacterisationError, config

KIT = "ihp-sg13g2"
IO_CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA",
            "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA",
            "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_path(*parts, kit=KIT):
    path = pdk_root().joinpath(kit, *parts)
    if not path.exists():
        raise CharacterisationError(f"the kit file {path} is missing (kit {kit})")
    return path


def io_netlist(kit=KIT):
    return kit_path("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi", kit=kit)


def io_cdl(kit=KIT):
    return kit_path("libs.ref", "sg13g2_io", "cdl", "sg13g2_io.cdl", kit=kit)


def io_gds(kit=KIT):
    return kit_path("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds", kit=kit)


def io_liberty(table, kit=KIT):
    return kit_path("libs.ref", "sg13g2_io", "lib", f"sg13g2_io_{table}.lib", kit=kit)


def stdcell_liberty(table, kit=KIT):
    return kit_path("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{table}.lib", kit=kit)


def stdcell_spice(kit=KIT):
    return kit_path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice", kit=kit)


def models_folder(kit=KIT):
    return kit_path("libs.tech", "ngspice", "models", kit=kit)


def diode_library(kit=KIT):
    return models_folder(kit) / "diodes.lib"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    iovdd: float
    temp: float
    res: str
    cap: str
    kit_table: str | None = None
    stdcell_table: str | None = None


def corners_path():
    return Path(str(resources.files("icpadlimits").joinpath("data/corners.toml")))


def corners(path=None):
    path = Path(path) if path is not None else corners_path()
    return {name: Corner(name=name, **values) for name, values in config.check_corners(config.read_toml(path), path).items()}


def corner(name):
    table = corners()
    if name not in table:
        raise CharacterisationError(f"no corner {name!r}; the corners are {', '.join(table)}")
    return table[name]


def nearest_stdcell_table(corner):
    if corner.stdcell_table:
        return corner.stdcell_table
    for other in corners().values():
        if other.stdcell_table and other.process == "tt" and (other.vdd, other.temp) == (corner.vdd, corner.temp):
            return other.stdcell_table
    raise CharacterisationError(f"the kit ships no stdcell Liberty at {corner.name} nor at a typical corner of its supply and temperature")


def model_lines(corner, kit=KIT):
    """Keep the sections that signoff loads for this kit, so that both simulate the same models."""
    folder = models_folder(kit)
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def spiceinit_lines(kit=KIT):
    osdi = sorted(kit_path("libs.tech", "ngspice", "osdi", kit=kit).glob("*.osdi"))
    return ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]


P2C_LOAD = 20e-15


def ports(cell):
    """Keep the order of the kit netlist's .subckt line, since decks connect the cell by position."""
    if cell.startswith("sg13g2_IOPadInOut"):
        return ("vss", "vdd", "iovss", "iovdd", "p2c", "c2p", "c2p_en", "pad")
    if cell.startswith("sg13g2_IOPadTriOut"):
        return ("vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad")
    if cell.startswith("sg13g2_IOPadOut"):
        return ("vss", "vdd", "iovss", "iovdd", "c2p", "pad")
    raise CharacterisationError(f"{cell} is not an output, three-state or bidirectional pad of sg13g2_io")


def fixture(cell, corner, enable=True):
    """P2C_LOAD stands for the core input that p2c drives."""
    lines = []
    if "c2p_en" in ports(cell):
        lines.append(f"Vc2p_en c2p_en 0 {corner.vdd if enable else 0}")
    if "p2c" in ports(cell):
        lines.append(f"Cp2c p2c 0 {P2C_LOAD:g}")
    return "\n".join(lines)


def left_out(path=None):
    return config.left_out(IO_CELLS, corners(), path)
