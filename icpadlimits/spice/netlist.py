"""The kit's sg13g2_io netlist with the diode and substrate workarounds."""

import math
import re
from pathlib import Path

from .. import CharacterisationError
from . import kit, runs

DIODE_SUBCIRCUITS = ("dantenna", "dpantenna")
DIODE_MODELS = ("darea", "dperim", "dcorner", "dparea", "dpperim", "dpcorner")
SUFFIX = "_icpad"
REMOVED = ("tt",)
TAIL = ("bv", "ibv", "nbv", "tcv")
BOLTZMANN_OVER_CHARGE = 8.6173303e-5
FORWARD_SHARE = 0.1
ABSTOL = 1e-12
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


def card_parameters(body):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body)}


def zero_bias_tail(parameters):
    """ibv exp(-bv / (nbv vt)) at tnom in amperes, the size of ngspice's step where its knee lies below zero."""
    tnom = float(parameters.get("tnom", "27"))
    return float(parameters["ibv"]) * math.exp(-float(parameters["bv"]) / (float(parameters["nbv"]) * BOLTZMANN_OVER_CHARGE
                                                                            * (tnom + 273.15)))


def tail_source(name, anode, cathode, tail):
    """The sub-breakdown current of a diode card as a behavioural source, in amperes from cathode to anode.

    In reverse bias it is ngspice's breakdown branch, ibv exp((vr - bv(T)) / (nbv vt)), times 1 - exp(-vr / vt),
    so that it starts from zero. In forward bias it saturates at a tenth of its zero-bias value, with the
    same slope at zero, so that the current rises with the voltage everywhere.
    """
    thermal = f"({BOLTZMANN_OVER_CHARGE}*(temper+273.15))"
    emission = f"({tail['nbv']}*{thermal})"
    reverse = f"v({cathode},{anode})"
    knee = f"({tail['bv']}-{tail.get('tcv', '0')}*(temper-{tail.get('tnom', '27')}))"
    onset = (f"({reverse}>0 ? exp({reverse}/{emission})-exp({reverse}/{emission}-{reverse}/{thermal}) "
             f": -{FORWARD_SHARE}*(1-exp({reverse}/({FORWARD_SHARE}*{thermal}))))")
    return f"B{name}tail {cathode} {anode} I={tail['ibv']}*exp(-{knee}/{emission})*{onset}"


def diode_workaround(diode_text):
    """Copy the antenna diodes without tt, and move each card's soft breakdown into a behavioural source.

    ngspice 45 computes the breakdown knee of darea and dperim below zero, so their breakdown branch starts at
    3 vt of reverse bias with a step, some 35 pA for darea, and with tt a step of charge. With both, a clamp gate
    forward biased by a few millivolts stops the transient with "timestep too small". Without tt alone, the
    current step still stalls a toggle run of Out4mA at ff and fails operating points at tt_1p5 and ss_1p35.
    The source keeps the kit's reverse current within 0.2% from 0.5 V to 3.6 V at -40, 27 and 125 C without
    the step (tests/test_netlist.py). A card whose step stays below ngspice's default abstol keeps its
    breakdown, because each source costs run time: dperim's step is about 1e-18 A.
    """
    lines, tails = [], {}
    for model in DIODE_MODELS:
        card = re.search(rf"^\.model\s+{model}\s+d\s*\((.*?)\)\s*$", diode_text, re.I | re.M | re.S)
        if not card:
            raise CharacterisationError(f"the kit diode library has no model card {model}")
        body = card[1].replace("\n+", " ")
        parameters = card_parameters(body)
        if "nbv" in parameters and not {"bv", "ibv"} <= set(parameters):
            raise CharacterisationError(f"the kit diode card {model} gives nbv without bv and ibv")
        sourced = TAIL and "nbv" in parameters and zero_bias_tail(parameters) >= ABSTOL
        removed = REMOVED + (TAIL if sourced else ())
        if sourced:
            tails[model] = parameters
        for name in removed:
            body = re.sub(rf"\b{name}\s*=\s*\S+", "", body, flags=re.I)
        lines.append(f".model {model}{SUFFIX} D ({' '.join(body.split())})")
    for name in DIODE_SUBCIRCUITS:
        block = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\s+{name}\b", diode_text, re.I | re.M | re.S)
        if not block:
            raise CharacterisationError(f"the kit diode library has no subcircuit {name}")
        copied = []
        for line in block[0].splitlines():
            copied.append(line)
            device = re.match(r"^(D\w*)\s+(\S+)\s+(\S+)\s+(\w+)(.*)$", line.strip(), re.I)
            if not device or device[4].lower() not in tails:
                continue
            if not re.fullmatch(r"\s*area\s*=\s*\S+\s*", device[5], re.I):
                raise CharacterisationError(f"the kit diode {device[1]} in {name} has parameters other than area: "
                                            f"{device[5].strip()}")
            copied.append(tail_source(device[1], device[2], device[3], tails[device[4].lower()]))
        text = re.sub(rf"\b({name})\b", rf"\1{SUFFIX}", "\n".join(copied))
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
              f"* {source.name}, with dantenna and dpantenna replaced by copies without tt, darea's soft breakdown\n"
              f"* carried by a behavioural source, and the substrate node {SUBSTRATE} of the rppd resistors tied to\n"
              f"* ground (see netlist.py).\n")
    return header + diode_workaround(kit.diode_library(kit_name).read_text()) + tie_substrate(rename_diodes(text))


def write_plain(build, kit_name=kit.KIT):
    path = plain_path(build)
    runs.write(path, plain_netlist(kit_name))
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
