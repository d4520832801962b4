"""Block spec files: operating conditions and design figures of a block."""

import math
import tomllib
from pathlib import Path

from kiebit.params.resarray import CONNECTIONS


class BlockError(ValueError):
    """A block spec file with a missing, unknown or garbled field."""


SECTIONS = {
    "conditions": {"vdd_min": float, "vdd_max": float, "temp_min": float, "temp_max": float,
                   "load_pf": float, "input_cm": float, "ibias_ua": float},
    "stage1": {"device": str, "pair_w": float, "pair_l": float, "pair_fingers": int, "branch_ma": float,
               "bleed_share": float, "bleed_l_min": float, "gain": float, "gamma_tt": float,
               "gamma_hot": float, "gm_id_hot": float, "noise_nv": float},
    "coupling": {"cc_pf": float, "rb_mohm": float, "cin_max_pf": float},
    "stage2": {"unit_w": float, "unit_l": float, "units_2r1": int, "units_r2": int, "connection": str,
               "loop_gain": float, "loop_phase_deg": float},
    "opamp": {"gbw_mhz_min": float, "pm_follower_deg_min": float, "pm_differential_deg_min": float,
              "loop_gain_1m_min": float, "cin_pf_max": float, "output_ua_min": float, "noise_nv_max": float,
              "gate_pf_max": float, "supply_ma_max": float, "headroom_mv_min": float},
}

# fields that may be zero or negative
SIGNED = {"temp_min", "temp_max", "loop_phase_deg"}


def _value(where, kind, value):
    if kind is str:
        if not isinstance(value, str) or not value:
            raise BlockError(f"{where}: {value!r} is not a name")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlockError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise BlockError(f"{where}: {value!r} is not finite")
    if kind is int and not float(value).is_integer():
        raise BlockError(f"{where}: {value!r} is not a whole number")
    if where.split(".")[-1] not in SIGNED and value <= 0:
        raise BlockError(f"{where}: {value!r} must be above zero")
    return kind(value)


def check(data, name="block"):
    """The checked sections of a parsed block spec, as a dict of dicts."""
    if not isinstance(data, dict):
        raise BlockError(f"{name}: not a table")
    unknown = set(data) - set(SECTIONS) - {"block"}
    if unknown:
        raise BlockError(f"{name}: {', '.join(sorted(unknown))} is not a section of a block spec")
    if not isinstance(data.get("block"), str) or not data["block"].isidentifier():
        raise BlockError(f"{name}: block: {data.get('block')!r} is not a block name")

    spec = {"block": data["block"]}
    for section, kinds in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise BlockError(f"{name}: section [{section}] is missing")
        extra = set(table) - set(kinds)
        if extra:
            raise BlockError(f"{name}: {section}.{sorted(extra)[0]} is not a field of [{section}]")
        spec[section] = {}
        for field, kind in kinds.items():
            if field not in table:
                raise BlockError(f"{name}: {section}.{field} is missing")
            spec[section][field] = _value(f"{name}: {section}.{field}", kind, table[field])

    conditions, stage1, stage2 = spec["conditions"], spec["stage1"], spec["stage2"]
    for low, high in (("vdd_min", "vdd_max"), ("temp_min", "temp_max")):
        if conditions[low] >= conditions[high]:
            raise BlockError(f"{name}: conditions.{low} {conditions[low]} is not below {high} {conditions[high]}")
    if not conditions["input_cm"] < conditions["vdd_min"]:
        raise BlockError(f"{name}: conditions.input_cm {conditions['input_cm']} V is not below vdd_min")
    if not stage1["bleed_share"] < 1:
        raise BlockError(f"{name}: stage1.bleed_share {stage1['bleed_share']} leaves the loads no current")
    if stage2["connection"] not in CONNECTIONS:
        raise BlockError(f"{name}: stage2.connection {stage2['connection']!r} is not one of {', '.join(CONNECTIONS)}")
    return spec


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BlockError(f"{path.stem}: cannot read {path}: {error}") from error
    spec = check(data, path.stem)
    if spec["block"] != path.stem:
        raise BlockError(f"{path.stem}: block {spec['block']!r} does not match the file name")
    return spec


def stage2_gain(spec):
    """1 + R2/R1 of the in-amp stage from its unit counts."""
    stage2 = spec["stage2"]
    if stage2["connection"] == "series":
        return 1 + 2 * stage2["units_r2"] / stage2["units_2r1"]
    return 1 + 2 * stage2["units_2r1"] / stage2["units_r2"]
