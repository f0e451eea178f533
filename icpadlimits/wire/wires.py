"""Metal and cut layers, wire resistance and current limits."""

import math
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from importlib import resources
from pathlib import Path

from .. import CharacterisationError

LIMIT_TEMPERATURE_C = 105.0
LAYER_NAMES = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUT_NAMES = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
SILICON = "Activ"
RESISTANCE_COLUMNS = {"bcs": "min", "typ": "target", "wcs": "max"}

PROCESS_KEYS = {"reference_temperature_c", "shallow_trench_nm", "oxide_conductivity_w_per_m_k",
                "joule_temperature_rise_k"}
LAYER_KEYS = {"sheet_resistance_mohm": {"min", "target", "max"},
              "line_width_delta_nm": {"min", "target", "max"},
              "tc1_ppm_per_k": {"value"},
              "thickness_nm": {"value"},
              "isolator_below_nm": {"value", "lower_level"},
              "current_limit": {"per_width_ma_per_um", "temperature_c"},
              "area_capacitance_af_per_um2": {"min", "target", "max"}}
FIXED_LIMIT_KEYS = {"fixed_ma", "fixed_width_um"}
CUT_KEYS = {"resistance_ohm": {"min", "target", "max"},
            "current_limit": {"per_cut_ma", "temperature_c"}}


@dataclass(frozen=True)
class Layer:
    name: str
    sheet_resistance_min: float
    sheet_resistance_target: float
    sheet_resistance_max: float
    tc1_per_k: float
    reference_temperature_c: float
    width_delta_um: float
    width_delta_min_um: float
    width_delta_max_um: float
    thickness_um: float
    isolator_um: float
    lower_level: str
    column_um: float
    trench_um: float
    current_per_width_ma_per_um: float
    current_fixed_ma: float | None
    fixed_width_um: tuple[float, float] | None
    rating_temperature_c: float
    oxide_conductivity_w_per_m_k: float
    temperature_rise_k: float
    area_capacitance_min: float = 0.0
    area_capacitance_target: float = 0.0
    area_capacitance_max: float = 0.0
    sources: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Cut:
    """Resistance is in ohm per cut. current_fixed_ma is the limit per cut, named as the metal layers'
    fixed limit because the document gives a cut one current whatever its size."""
    name: str
    resistance_min: float
    resistance_target: float
    resistance_max: float
    current_fixed_ma: float
    rating_temperature_c: float
    sources: dict = field(default_factory=dict)


def default_path():
    return resources.files("icpadlimits").joinpath("data/layers.toml")


def load(path=None):
    path = default_path() if path is None else Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"cannot read the layer file {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"the layer file {path} is not valid TOML: {error}") from error
    try:
        return _layers(table)
    except CharacterisationError as error:
        raise CharacterisationError(f"the layer file {path}: {error}") from error


@lru_cache(maxsize=1)
def _default_layers():
    return load()


def layers(path=None):
    return dict(_default_layers()) if path is None else load(path)


def _entry(table, where, keys, optional=frozenset()):
    if not isinstance(table, dict):
        raise CharacterisationError(f"{where} must be a table")
    missing = (keys | {"source"}) - table.keys()
    unknown = table.keys() - keys - optional - {"source"}
    if missing or unknown:
        raise CharacterisationError(f"{where} lacks {sorted(missing)} or has unknown {sorted(unknown)}")
    source = table["source"]
    if not isinstance(source, str) or "section" not in source:
        raise CharacterisationError(f"{where} needs a source string with a section")
    for key in keys | (optional & table.keys()):
        if key == "lower_level":
            if not isinstance(table[key], str):
                raise CharacterisationError(f"{where}.{key} must name a layer")
            continue
        values = table[key] if isinstance(table[key], list) else [table[key]]
        if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                 and math.isfinite(value) for value in values):
            raise CharacterisationError(f"{where}.{key} must be a finite number")
    return table


def _ordered(table, where):
    if not table["min"] <= table["target"] <= table["max"]:
        raise CharacterisationError(f"{where} needs min <= target <= max")
    return table


def _layers(table):
    # Process constants
    process = table.get("process")
    found = table.get("layers")
    if not isinstance(process, dict) or not isinstance(found, dict):
        raise CharacterisationError("the file needs the tables process and layers")
    if process.keys() != PROCESS_KEYS:
        raise CharacterisationError(f"process must hold exactly {sorted(PROCESS_KEYS)}")
    constants = {key: _entry(process[key], f"process.{key}", {"value"}) for key in PROCESS_KEYS}

    # Metal layer entries
    if found.keys() != set(LAYER_NAMES):
        raise CharacterisationError(f"layers must hold exactly {', '.join(LAYER_NAMES)}")
    entries = {}
    for name in LAYER_NAMES:
        layer = found[name]
        if not isinstance(layer, dict) or layer.keys() != LAYER_KEYS.keys():
            raise CharacterisationError(f"layers.{name} must hold exactly {sorted(LAYER_KEYS)}")
        entries[name] = {key: _entry(layer[key], f"layers.{name}.{key}", keys,
                                     FIXED_LIMIT_KEYS if key == "current_limit" else frozenset())
                         for key, keys in LAYER_KEYS.items()}
        _ordered(entries[name]["sheet_resistance_mohm"], f"layers.{name}.sheet_resistance_mohm")
        _ordered(entries[name]["line_width_delta_nm"], f"layers.{name}.line_width_delta_nm")
        _ordered(entries[name]["area_capacitance_af_per_um2"], f"layers.{name}.area_capacitance_af_per_um2")
    for key in ("shallow_trench_nm", "oxide_conductivity_w_per_m_k", "joule_temperature_rise_k"):
        if constants[key]["value"] <= 0:
            raise CharacterisationError(f"process.{key} must be positive")

    # Layers and cuts
    metals = {name: _layer_from(name, entries, constants) for name in LAYER_NAMES}
    return metals | _cuts(table.get("cuts"))


def _cuts(found):
    if not isinstance(found, dict) or found.keys() != set(CUT_NAMES):
        raise CharacterisationError(f"cuts must hold exactly {', '.join(CUT_NAMES)}")
    cuts = {}
    for name in CUT_NAMES:
        cut, where = found[name], f"cuts.{name}"
        if not isinstance(cut, dict) or cut.keys() != CUT_KEYS.keys():
            raise CharacterisationError(f"{where} must hold exactly {sorted(CUT_KEYS)}")
        entry = {key: _entry(cut[key], f"{where}.{key}", keys) for key, keys in CUT_KEYS.items()}
        resistance, limit = entry["resistance_ohm"], entry["current_limit"]
        _ordered(resistance, f"{where}.resistance_ohm")
        if resistance["min"] <= 0 or limit["per_cut_ma"] <= 0:
            raise CharacterisationError(f"{where} needs positive resistance and current limit")
        if limit["temperature_c"] != LIMIT_TEMPERATURE_C:
            raise CharacterisationError(f"{where}.current_limit is rated at {limit['temperature_c']} C, "
                                        f"and the flow takes wires at {LIMIT_TEMPERATURE_C} C")
        cuts[name] = Cut(
            name=name,
            resistance_min=float(resistance["min"]),
            resistance_target=float(resistance["target"]),
            resistance_max=float(resistance["max"]),
            current_fixed_ma=float(limit["per_cut_ma"]),
            rating_temperature_c=float(limit["temperature_c"]),
            sources={"resistance_min": resistance["source"], "resistance_target": resistance["source"],
                     "resistance_max": resistance["source"], "current_fixed_ma": limit["source"],
                     "rating_temperature_c": limit["source"]},
        )
    return cuts


def _column_nm(name, entries):
    total, level, visited = 0.0, name, {name}
    while True:
        isolator = entries[level]["isolator_below_nm"]
        total += isolator["value"]
        lower = isolator["lower_level"]
        if lower == SILICON:
            return total
        if lower not in entries or lower in visited:
            raise CharacterisationError(f"layers.{level}.isolator_below_nm.lower_level {lower!r} does not lead "
                                        f"down to {SILICON}")
        visited.add(lower)
        total += entries[lower]["thickness_nm"]["value"]
        level = lower


def _layer_from(name, entries, constants):
    # Checks
    entry = entries[name]
    resistance = entry["sheet_resistance_mohm"]
    delta = entry["line_width_delta_nm"]
    limit = entry["current_limit"]
    area = entry["area_capacitance_af_per_um2"]
    where = f"layers.{name}"
    for key in ("thickness_nm", "isolator_below_nm", "tc1_ppm_per_k"):
        if entry[key]["value"] <= 0:
            raise CharacterisationError(f"{where}.{key} must be positive")
    if area["min"] <= 0:
        raise CharacterisationError(f"{where}.area_capacitance_af_per_um2 must be positive")
    if resistance["min"] <= 0 or limit["per_width_ma_per_um"] <= 0:
        raise CharacterisationError(f"{where} needs positive sheet resistance and current limit")
    if limit["temperature_c"] != LIMIT_TEMPERATURE_C:
        raise CharacterisationError(f"{where}.current_limit is rated at {limit['temperature_c']} C, "
                                    f"and the flow takes wires at {LIMIT_TEMPERATURE_C} C")
    fixed = FIXED_LIMIT_KEYS & limit.keys()
    if fixed and fixed != FIXED_LIMIT_KEYS:
        raise CharacterisationError(f"{where}.current_limit needs both fixed_ma and fixed_width_um, or neither")
    fixed_width = None
    if fixed:
        fixed_width = tuple(float(value) for value in limit["fixed_width_um"])
        if len(fixed_width) != 2 or not 0 < fixed_width[0] < fixed_width[1]:
            raise CharacterisationError(f"{where}.current_limit.fixed_width_um must be two rising widths")
        if limit["fixed_ma"] <= 0:
            raise CharacterisationError(f"{where}.current_limit.fixed_ma must be positive")

    # Sources
    sources = {
        "sheet_resistance_min": resistance["source"],
        "sheet_resistance_target": resistance["source"],
        "sheet_resistance_max": resistance["source"],
        "tc1_per_k": entry["tc1_ppm_per_k"]["source"],
        "reference_temperature_c": constants["reference_temperature_c"]["source"],
        "width_delta_um": delta["source"],
        "width_delta_min_um": delta["source"],
        "width_delta_max_um": delta["source"],
        "thickness_um": entry["thickness_nm"]["source"],
        "isolator_um": entry["isolator_below_nm"]["source"],
        "lower_level": entry["isolator_below_nm"]["source"],
        "column_um": entry["isolator_below_nm"]["source"],
        "trench_um": constants["shallow_trench_nm"]["source"],
        "current_per_width_ma_per_um": limit["source"],
        "current_fixed_ma": limit["source"],
        "fixed_width_um": limit["source"],
        "rating_temperature_c": limit["source"],
        "oxide_conductivity_w_per_m_k": constants["oxide_conductivity_w_per_m_k"]["source"],
        "temperature_rise_k": constants["joule_temperature_rise_k"]["source"],
        "area_capacitance_min": entry["area_capacitance_af_per_um2"]["source"],
        "area_capacitance_target": entry["area_capacitance_af_per_um2"]["source"],
        "area_capacitance_max": entry["area_capacitance_af_per_um2"]["source"],
    }

    # Layer in base units
    return Layer(
        name=name,
        sheet_resistance_min=resistance["min"] * 1e-3,
        sheet_resistance_target=resistance["target"] * 1e-3,
        sheet_resistance_max=resistance["max"] * 1e-3,
        tc1_per_k=entry["tc1_ppm_per_k"]["value"] * 1e-6,
        reference_temperature_c=float(constants["reference_temperature_c"]["value"]),
        width_delta_um=delta["target"] * 1e-3,
        width_delta_min_um=delta["min"] * 1e-3,
        width_delta_max_um=delta["max"] * 1e-3,
        thickness_um=entry["thickness_nm"]["value"] * 1e-3,
        isolator_um=entry["isolator_below_nm"]["value"] * 1e-3,
        lower_level=entry["isolator_below_nm"]["lower_level"],
        column_um=_column_nm(name, entries) * 1e-3,
        trench_um=constants["shallow_trench_nm"]["value"] * 1e-3,
        current_per_width_ma_per_um=float(limit["per_width_ma_per_um"]),
        current_fixed_ma=float(limit["fixed_ma"]) if fixed else None,
        fixed_width_um=fixed_width,
        rating_temperature_c=float(limit["temperature_c"]),
        oxide_conductivity_w_per_m_k=float(constants["oxide_conductivity_w_per_m_k"]["value"]),
        temperature_rise_k=float(constants["joule_temperature_rise_k"]["value"]),
        area_capacitance_min=entry["area_capacitance_af_per_um2"]["min"] * 1e-18,
        area_capacitance_target=entry["area_capacitance_af_per_um2"]["target"] * 1e-18,
        area_capacitance_max=entry["area_capacitance_af_per_um2"]["max"] * 1e-18,
        sources=sources,
    )


def _layer(layer):
    if isinstance(layer, (Layer, Cut)):
        return layer
    table = _default_layers()
    if layer not in table:
        raise CharacterisationError(f"no metal layer or cut layer {layer!r}; the layers are {', '.join(table)}")
    return table[layer]


def _metal(layer, what):
    layer = _layer(layer)
    if isinstance(layer, Cut):
        raise CharacterisationError(f"{layer.name} is a cut layer, which has no {what}")
    return layer


def is_cut(layer):
    return isinstance(_layer(layer), Cut)


BOLTZMANN_EV_PER_K = 8.617333262e-5
DERATING_KEYS = {"activation_energy_ev", "current_exponent", "source"}


def derating(path=None):
    """Returns (activation energy in eV, current exponent, source), or None where the file gives none."""
    path = default_path() if path is None else Path(path)
    try:
        table = tomllib.loads(path.read_text()).get("derating")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read the layer file {path}: {error}") from error
    if table is None:
        return None
    if not isinstance(table, dict) or table.keys() != DERATING_KEYS:
        raise CharacterisationError(f"the layer file {path}: derating must hold exactly {sorted(DERATING_KEYS)}")
    values = table["activation_energy_ev"], table["current_exponent"]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
               for value in values):
        raise CharacterisationError(f"the layer file {path}: the derating parameters must be positive numbers")
    if not isinstance(table["source"], str) or not table["source"].strip():
        raise CharacterisationError(f"the layer file {path}: derating needs its published source")
    return float(values[0]), float(values[1]), table["source"]


@lru_cache(maxsize=1)
def _file_derating():
    return derating()


def black_factor(temp_c, rating_c, activation_energy_ev, current_exponent):
    """Black's equation MTTF = A J^-n exp(Ea / kT) at equal lifetime gives
    J = J_rated exp(Ea / (n k) (1 / T - 1 / T_rated))."""
    hot, rated = float(temp_c) + 273.15, float(rating_c) + 273.15
    return math.exp(activation_energy_ev / (current_exponent * BOLTZMANN_EV_PER_K) * (1 / hot - 1 / rated))


def em_derating(corner_temp_c, parameters="file"):
    """Returns None above the rating temperature where no parameters are given, since the limit rated at
    105 C does not hold there."""
    if float(corner_temp_c) <= LIMIT_TEMPERATURE_C:
        return 1.0
    parameters = _file_derating() if parameters == "file" else parameters
    if parameters is None:
        return None
    activation_energy_ev, current_exponent = parameters[:2]
    return black_factor(corner_temp_c, LIMIT_TEMPERATURE_C, activation_energy_ev, current_exponent)


def wire_temperature(corner_temp_c):
    """Evaluate a cold corner with a 105 C wire, because the current limits are rated at 105 C."""
    return max(LIMIT_TEMPERATURE_C, float(corner_temp_c))


def sheet_resistance(layer, res, temp_c):
    """Returns ohm per square. res "bcs" takes the minimum, "typ" the target and "wcs" the maximum."""
    layer = _metal(layer, "sheet resistance")
    at_reference = getattr(layer, f"sheet_resistance_{_column(res)}")
    return at_reference * (1 + layer.tc1_per_k * (temp_c - layer.reference_temperature_c))


def effective_width_um(layer, width_um):
    """The delta adds to the drawn width, as in R = Rs L / (W + dW) of SG13G2 Process Specification,
    Rev. 1.2, section 4, A.i."""
    layer = _metal(layer, "line width")
    effective = width_um + layer.width_delta_um
    if width_um <= 0 or effective <= 0:
        raise CharacterisationError(f"{layer.name} width {width_um} um leaves no effective width")
    return effective


def _column(res):
    if res not in RESISTANCE_COLUMNS:
        raise CharacterisationError(f"no resistance corner {res!r}; use {', '.join(RESISTANCE_COLUMNS)}")
    return RESISTANCE_COLUMNS[res]


def resistance(layer, width_um, length_um, res, temp_c):
    """Returns ohm. A cut takes the document's value per cut whatever its size and temperature, because
    the document gives no temperature coefficient for cuts."""
    if length_um < 0:
        raise CharacterisationError(f"wire length {length_um} um is negative")
    if is_cut(layer):
        return getattr(_layer(layer), f"resistance_{_column(res)}")
    return sheet_resistance(layer, res, temp_c) * length_um / effective_width_um(layer, width_um)


def oxide_column_um(layer, over_field=True):
    layer = _metal(layer, "dielectric column")
    return layer.column_um + (layer.trench_um if over_field else 0.0)


def em_limit_ma(layer, width_um):
    """Returns mA, from SG13G2 Process Specification, Rev. 1.2, section 2.15.

    A wire narrower than the narrowest width of the fixed limit raises, since the document gives it no
    limit. A cut layer gives its current per cut whatever width is passed.
    """
    layer = _layer(layer)
    if isinstance(layer, Cut):
        return layer.current_fixed_ma
    effective = effective_width_um(layer, width_um)
    if layer.fixed_width_um is None:
        return layer.current_per_width_ma_per_um * effective
    narrowest, widest = layer.fixed_width_um
    if width_um < narrowest:
        raise CharacterisationError(f"{layer.name} width {width_um} um is below the narrowest width "
                                    f"{narrowest} um of the document's current limit")
    if effective <= widest:
        return layer.current_fixed_ma
    return layer.current_per_width_ma_per_um * effective


def joule_limit_ma(layer, width_um, corner_temp_c, over_field=True):
    """Returns RMS current in mA, from the oxide heating model of the lecture Wires and Wire Models.

    R_sq takes the specification's maximum at the wire temperature, because metal resistance does not
    follow transistor speed. A cut layer raises, because cuts here carry current one way only.
    """
    layer = _metal(layer, "Joule bound")
    width_m = effective_width_um(layer, width_um) * 1e-6
    column_m = oxide_column_um(layer, over_field) * 1e-6
    r_sq = sheet_resistance(layer, "wcs", wire_temperature(corner_temp_c))
    current = width_m * math.sqrt(layer.temperature_rise_k * layer.oxide_conductivity_w_per_m_k / (r_sq * column_m))
    return current * 1e3


def wire_rc(r_sq, c_per_um, width_um, length_um):
    """c_per_um is in farad per micrometre."""
    if width_um <= 0 or length_um < 0:
        raise CharacterisationError(f"wire of width {width_um} um and length {length_um} um")
    return r_sq * length_um / width_um, c_per_um * length_um


def half_rc(r_sq, c_per_um, width_um, length_um):
    wire_resistance, wire_capacitance = wire_rc(r_sq, c_per_um, width_um, length_um)
    return wire_resistance * wire_capacitance / 2


def plate_gap_um(layer):
    """A wire on the lowest level adds the shallow trench, since the document measures its area
    capacitance over field."""
    layer = _metal(layer, "plate gap")
    return layer.isolator_um + (layer.trench_um if layer.lower_level == SILICON else 0.0)


def fringe_capacitance(layer, length_um, cap):
    """Returns farad for both edges, each by the Yuan and Trick model
    eps (pi / ln(1 + 2H/T + sqrt(2H/T (2H/T + 2))) - T/4H), with H the plate gap and T the thickness.

    We take the permittivity that the document's area capacitance implies over the gap, so that fringe
    and area capacitance move together between corners.
    """
    layer = _metal(layer, "fringe capacitance")
    if cap not in RESISTANCE_COLUMNS:
        raise CharacterisationError(f"cap corner {cap!r} is not one of {', '.join(RESISTANCE_COLUMNS)}")
    if length_um < 0:
        raise CharacterisationError(f"wire length {length_um} um is negative")
    gap, thickness = plate_gap_um(layer), layer.thickness_um
    permittivity = getattr(layer, f"area_capacitance_{RESISTANCE_COLUMNS[cap]}") * gap
    ratio = 2 * gap / thickness
    edge = permittivity * (math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - thickness / (4 * gap))
    return 2 * edge * length_um


def capacitance(layer, width_um, length_um, cap):
    """Returns the area capacitance in farad, without fringe capacitance. A cut has none of its own,
    since the metal above and below it holds the area."""
    layer = _layer(layer)
    if cap not in RESISTANCE_COLUMNS:
        raise CharacterisationError(f"cap corner {cap!r} is not one of {', '.join(RESISTANCE_COLUMNS)}")
    if isinstance(layer, Cut):
        return 0.0
    per_area = getattr(layer, f"area_capacitance_{RESISTANCE_COLUMNS[cap]}")
    return per_area * effective_width_um(layer, width_um) * length_um
