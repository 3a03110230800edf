import math

RON_VIN = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
RON_NAMES = tuple(f"ron_s1_{round(v * 1000)}mv" for v in RON_VIN)
NAMES = (
    "vcm", "vrefp", "vrefn", "period_s", "t_p1_s", "temp_c",
    "a1", "k2_1", "k3_1", "leak1", "inj1_v", "vos1_v", "g_off1_s", "cs1_f",
    "a2", "b2", "leak2", "inj2_v",
    "vos_cmp_v", "hyst_cmp_v",
    "vn_flicker_v", "vn_white_v",
) + RON_NAMES

# RANGE CHECKS
# These catch a garbled file or a slipped unit prefix, not a poor circuit.
RULES = (
    ("period_s", lambda p: p["period_s"] > 0, "must be above 0"),
    ("t_p1_s", lambda p: 0 < p["t_p1_s"] < p["period_s"], "must lie between 0 and period_s"),
    ("temp_c", lambda p: p["temp_c"] >= -273.15, "must be at least -273.15"),
    ("vcm", lambda p: p["vrefn"] < p["vcm"] < p["vrefp"], "must lie between vrefn and vrefp"),
    ("a1", lambda p: p["a1"] > 0, "must be above 0"),
    ("a2", lambda p: p["a2"] > 0, "must be above 0"),
    ("b2", lambda p: p["b2"] > 0, "must be above 0"),
    ("leak1", lambda p: 0 <= p["leak1"] < 1, "must lie in [0, 1)"),
    ("leak2", lambda p: 0 <= p["leak2"] < 1, "must lie in [0, 1)"),
    ("g_off1_s", lambda p: p["g_off1_s"] >= 0, "must not be negative"),
    ("cs1_f", lambda p: p["cs1_f"] > 0, "must be above 0"),
    ("vn_flicker_v", lambda p: p["vn_flicker_v"] >= 0, "must not be negative"),
    ("vn_white_v", lambda p: p["vn_white_v"] >= 0, "must not be negative"),
) + tuple((name, lambda p, name=name: p[name] >= 0, "must not be negative") for name in RON_NAMES)


class ParamError(ValueError):
    pass


def parse(text, source="parameters"):
    values = {}
    lines = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line[0] in "*#":
            continue
        where = f"{source}, line {number}"
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name:
            raise ParamError(f"{where}: expected 'name = value', read {line!r}")
        if name not in NAMES:
            raise ParamError(f"{where}: unknown entry {name!r}")
        if name in values:
            raise ParamError(f"{where}: entry {name!r} repeated (first on line {lines[name]})")
        try:
            number_value = float(value)
        except ValueError:
            raise ParamError(f"{where}: entry {name!r} has the value {value!r}, not a number") from None
        if not math.isfinite(number_value):
            raise ParamError(f"{where}: entry {name!r} has the value {value!r}, not a finite number")
        values[name] = number_value
        lines[name] = number

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParamError(f"{source}: missing {'entry' if len(missing) == 1 else 'entries'} {', '.join(missing)}")

    for name, holds, rule in RULES:
        if not holds(values):
            raise ParamError(f"{source}, line {lines[name]}: entry {name!r} = {values[name]:g} {rule}")
    return values


def load(path):
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except OSError as error:
        raise ParamError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ParamError(f"{path}: not a text file") from None
    return parse(text, str(path))
