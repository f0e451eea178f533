"""The kit's sg13g2_io netlist with the diode and substrate workarounds."""

import re
from pathlib import Path

from .. import CharacterisationError
from . import kit

DIODE_SUBCIRCUITS = ("dantenna", "dpantenna")
DIODE_MODELS = ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner")
SUFFIX = "_icpad"
REMOVED = ("nbv", "tt")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends\b[^\n]*$", re.I | re.M | re.S)


def subcircuits(text):
    """Returns {name: (ports, body lines)} with the names in lower case."""
    text = re.sub(r"\n\+", " ", text)
    found = {match[1].lower(): (match[2].split(), [line for line in match[3].splitlines() if line.strip()])
             for match in SUBCKT.finditer(text)}
    return found


def read_kit_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"the kit netlist {path} is missing")
    text = path.read_text(errors="replace")
    parts = subcircuits(text)
    missing = [cell for cell in kit.IO_CELLS if cell.lower() not in parts]
    if missing:
        raise CharacterisationError(f"the kit netlist {path} is garbled or incomplete: no .subckt for {', '.join(missing)}")
    if len(re.findall(r"^\.subckt\b", text, re.I | re.M)) != len(re.findall(r"^\.ends\b", text, re.I | re.M)):
        raise CharacterisationError(f"the kit netlist {path} is garbled: .subckt and .ends lines do not pair")
    return text


def diode_workaround(diode_text):
    """Copy the antenna diodes without nbv and tt, because ngspice 45 stops with "timestep too small" when
    a card with both is forward biased by a few millivolts, as every clamp gate is on the falling edge.

    Copies without tt alone stall again, in a playback run of Out4mA at ff, and fail signoff's operating
    points at tt_1p5 and ss_1p35 while the pads' DC diodes keep nbv, so nbv goes too. That removes the diodes'
    soft breakdown tail, and with it most of a pad's DC leakage (tests/test_netlist.py).
    """
    lines = []
    for model in DIODE_MODELS:
        card = re.search(rf"^\.model\s+{model}\s+d\s*\((.*?)\)\s*$", diode_text, re.I | re.M | re.S)
        if not card:
            raise CharacterisationError(f"the kit diode library has no model card {model}")
        body = card[1].replace("\n+", " ")
        for name in REMOVED:
            body = re.sub(rf"\b{name}\s*=\s*\S+", "", body, flags=re.I)
        lines.append(f".model {model}{SUFFIX} D ({' '.join(body.split())})")
    for name in DIODE_SUBCIRCUITS:
        block = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\s+{name}\b", diode_text, re.I | re.M | re.S)
        if not block:
            raise CharacterisationError(f"the kit diode library has no subcircuit {name}")
        text = re.sub(rf"\b({name})\b", rf"\1{SUFFIX}", block[0])
        text = re.sub(rf"\b({'|'.join(DIODE_MODELS)})\b", rf"\1{SUFFIX}", text)
        lines.append(text)
    return "\n".join(lines) + "\n"


def rename_diodes(text):
    return re.sub(rf"(?<![\w.])({'|'.join(DIODE_SUBCIRCUITS)})(?![\w.])", rf"\1{SUFFIX}", text)


SUBSTRATE = "sub!"


def tie_substrate(text):
    """Tie the rppd body node sub! to node 0, because the kit has no .global line for it and each body
    then floats, which can stop the operating point with "singular matrix".

    The substrate lies at iovss and vss, which every deck holds at 0 V.
    """
    return re.sub(rf"(?<=\s){re.escape(SUBSTRATE)}(?=\s)", "0", text)


def plain_netlist(kit_name=kit.KIT):
    source = kit.io_netlist(kit_name)
    text = read_kit_netlist(source)
    header = (f"* sg13g2_io pads for icpadlimits, written by icpadlimits.spice.netlist from the kit netlist\n"
              f"* {source.name}, with dantenna and dpantenna replaced by copies without nbv and tt, and the\n"
              f"* substrate node {SUBSTRATE} of the rppd resistors tied to ground (see netlist.py).\n")
    return header + diode_workaround(kit.diode_library(kit_name).read_text()) + tie_substrate(rename_diodes(text))


def write_plain(build, kit_name=kit.KIT):
    path = plain_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(plain_netlist(kit_name))
    return path


def plain_path(build):
    return Path(build) / "netlists" / "sg13g2_io_pads.sp"


def read_with_includes(path, depth=4):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"the netlist {path} is missing")
    if depth == 0:
        raise CharacterisationError(f"{path}: .include nests too deep")

    def inline(match):
        target = Path(match[1].strip("\"'"))
        return read_with_includes(target if target.is_absolute() else path.parent / target, depth - 1)

    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", inline, path.read_text(errors="replace"))
