import tomllib
from pathlib import Path


class SpecError(Exception):
    pass


KEYS = {
    "beta_bias": {"cell": str, "iref_ua": float, "k_ratio": int, "vdd_v": float, "low_supply_v": float,
                  "low_supply_corners": (list, str), "startup_held_min_ua": float},
    "devtest": {"cell": str},
    "rr_opamp": {"cell": str, "vdd_v": float, "low_supply_v": float, "low_supply_corners": (list, str),
                 "vcm_v": (list, float), "load_pf": float, "gbw_min_mhz": float, "gbw_ratio_max": float,
                 "phase_margin_min_deg": float, "dc_gain_min_db": float, "supply_current_max_ua": float,
                 "gbw_aim_mhz": float, "gbw_ratio_aim": float, "phase_margin_aim_deg": float, "dc_gain_aim_db": float,
                 "p2_gbw_min": float, "cascode_pole_gbw_min": float, "pair_p_density_ua": float,
                 "output_density_ua": float, "control_density_ua": float, "summing_density_ua": float,
                 "summing_length_um": float, "bias_length_um": float},
}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    try:
        spec = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None

    cell = spec.get("cell")
    if cell not in KEYS:
        raise SpecError(f"{path}: unknown cell {cell!r}; known: {', '.join(KEYS)}")
    keys = KEYS[cell]
    for name in spec:
        if name not in keys:
            raise SpecError(f"{path}: unknown key {name!r}")
    for name, kind in keys.items():
        if name not in spec:
            raise SpecError(f"{path}: missing key {name!r}")
        if isinstance(kind, tuple):
            value = spec[name]
            if not isinstance(value, list) or not value:
                raise SpecError(f"{path}: key {name!r} must be a list of {kind[1].__name__}, not {value!r}")
            spec[name] = [_typed(path, f"{name}[{k}]", item, kind[1]) for k, item in enumerate(value)]
        else:
            spec[name] = _typed(path, name, spec[name], kind)
    return spec


def _typed(path, name, value, kind):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise SpecError(f"{path}: key {name!r} must be {kind.__name__}, not {value!r}")
    return value
