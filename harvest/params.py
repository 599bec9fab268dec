"""The model's parameter include, gotjoule_params.svh, from the measured tables."""

import math
from pathlib import Path

FILE_NAME = "gotjoule_params.svh"

# axes of each table, by the sizes that give their lengths
AXES = {
    "core_power_dbm": ("CORE_POWERS",),
    "core_vrect": ("CORE_POINTS",),
    "core_current": ("CORE_POWERS", "CORE_POINTS"),
    "idle_vrect": ("IDLE_POINTS",),
    "idle_current": ("IDLE_POINTS",),
    "pump_vrect": ("PUMP_RECT_POINTS",),
    "pump_vstore": ("PUMP_STORE_POINTS",),
    "pump_input": ("PUMP_RECT_POINTS", "PUMP_STORE_POINTS"),
    "pump_output": ("PUMP_RECT_POINTS", "PUMP_STORE_POINTS"),
    "stopped_current": ("PUMP_RECT_POINTS",),
    "rest_vrect": ("REST_RECT_POINTS",),
    "rest_vstore": ("REST_STORE_POINTS",),
    "rest_current": ("REST_RECT_POINTS", "REST_STORE_POINTS"),
}

# sizes, each from the axis that defines it
SIZES = {
    "CORE_POWERS": "core_power_dbm",
    "CORE_POINTS": "core_vrect",
    "IDLE_POINTS": "idle_vrect",
    "PUMP_RECT_POINTS": "pump_vrect",
    "PUMP_STORE_POINTS": "pump_vstore",
    "REST_RECT_POINTS": "rest_vrect",
    "REST_STORE_POINTS": "rest_vstore",
}

SCALARS = [
    "reservoir_capacitance",
    "ldu1_v_on", "ldu1_v_off", "ldu1_v_ready", "ldu1_ready_time", "ldu1_on_delay", "ldu1_off_delay",
    "vco_start_time",
    "ldu2_v_close", "ldu2_v_open", "ldu2_v_stop", "ldu2_v_restart",
    "ldu2_close_delay", "ldu2_open_delay", "ldu2_stop_delay",
    "ldu2_current_open", "ldu2_current_closed", "switch_resistance",
]

GROUPS = [
    ("core: mean output current into VRECT against VRECT, at each available power (dBm), clamp included",
     ["CORE_POWERS", "CORE_POINTS", "core_power_dbm", "core_vrect", "core_current"]),
    ("reservoir capacitance", ["reservoir_capacitance"]),
    ("first half with the pump off, LDU1 settled with EN low: current from VRECT, the resting pump's excluded",
     ["IDLE_POINTS", "idle_vrect", "idle_current"]),
    ("pump running with the VCO: current from VRECT into the whole first half and mean current into "
     "VSTORE, against VRECT (rows) and VSTORE (columns)",
     ["PUMP_RECT_POINTS", "PUMP_STORE_POINTS", "pump_vrect", "pump_vstore", "pump_input", "pump_output"]),
    ("first half with EN and STOP high: current from VRECT, the resting pump's excluded, on pump_vrect",
     ["stopped_current"]),
    ("pump with its clock at rest, from DC operating points: current into VSTORE against VRECT (rows) and "
     "VSTORE (columns), negative where the storage feeds the chain back into VRECT",
     ["REST_RECT_POINTS", "REST_STORE_POINTS", "rest_vrect", "rest_vstore", "rest_current"]),
    ("LDU1 and the VCO",
     ["ldu1_v_on", "ldu1_v_off", "ldu1_v_ready", "ldu1_ready_time", "ldu1_on_delay", "ldu1_off_delay",
      "vco_start_time"]),
    ("LDU2 and the output switch",
     ["ldu2_v_close", "ldu2_v_open", "ldu2_v_stop", "ldu2_v_restart", "ldu2_close_delay",
      "ldu2_open_delay", "ldu2_stop_delay", "ldu2_current_open", "ldu2_current_closed",
      "switch_resistance"]),
]

AXIS_TABLES = {"core_power_dbm", "core_vrect", "idle_vrect", "pump_vrect", "pump_vstore", "rest_vrect",
               "rest_vstore"}


class ParamsError(ValueError):
    """A table that is missing, not a number, or of the wrong shape."""


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ParamsError(f"{name}: {value!r} is not finite")
    return float(value)


def _shape(name, value, depth):
    if depth == 0:
        return ()
    if not isinstance(value, (list, tuple)):
        raise ParamsError(f"{name}: expected a table, got {value!r}")
    inner = {_shape(name, item, depth - 1) for item in value}
    if len(inner) > 1:
        raise ParamsError(f"{name}: rows of unequal length")
    return (len(value), *(inner.pop() if inner else ()))


def _flatten(name, value):
    if isinstance(value, (list, tuple)):
        return [x for item in value for x in _flatten(name, item)]
    return [_number(name, value)]


def check(tables):
    """Checks every table and scalar, and returns the sizes."""
    missing = [name for name in [*AXES, *SCALARS] if name not in tables]
    if missing:
        raise ParamsError(f"missing: {', '.join(missing)}")
    unknown = sorted(set(tables) - set(AXES) - set(SCALARS))
    if unknown:
        raise ParamsError(f"unknown: {', '.join(unknown)}")

    for name in SCALARS:
        _number(name, tables[name])
    for name in AXES:
        _flatten(name, tables[name])

    sizes = {}
    for size, axis in SIZES.items():
        length = _shape(axis, tables[axis], 1)[0]
        if length < 2:
            raise ParamsError(f"{axis}: {length} points, at least two needed")
        values = tables[axis]
        if axis in AXIS_TABLES and any(b <= a for a, b in zip(values, values[1:])):
            raise ParamsError(f"{axis}: not ascending: {list(values)}")
        sizes[size] = length
    for name, axes in AXES.items():
        expected = tuple(sizes[axis] for axis in axes)
        shape = _shape(name, tables[name], len(axes))
        if shape != expected:
            raise ParamsError(f"{name}: shape {shape}, expected {expected} from {', '.join(axes)}")
    return sizes


def _literal(value):
    if isinstance(value, (list, tuple)):
        return "'{" + ", ".join(_literal(item) for item in value) + "}"
    return f"{value:.6e}"


def render(tables, command, corner):
    sizes = check(tables)
    lines = [f"// Generated by {command} at corner {corner}; do not edit, it is written again on every run."]
    for title, names in GROUPS:
        lines.append("")
        lines.append(f"// {title}")
        for name in names:
            if name in sizes:
                lines.append(f"localparam int {name} = {sizes[name]};")
            elif name in AXES:
                dimensions = "".join(f" [0:{axis}-1]" for axis in AXES[name])
                lines.append(f"real {name}{dimensions} = {_literal(tables[name])};")
            else:
                lines.append(f"real {name} = {_literal(float(tables[name]))};")
    return "\n".join(lines) + "\n"


def write(folder, tables, command, corner):
    """Writes the include into folder and returns its path. Nothing is written when a table is wrong."""
    text = render(tables, command, corner)
    path = Path(folder) / FILE_NAME
    path.write_text(text)
    return path
