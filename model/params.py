import json
import math
import numbers
from pathlib import Path

BANDS = 8
CODES = 64
PHASES = 32
SCALARS = ("pd_offset_ps", "pd_trim_step_ps", "pd_window_ps", "duty")


class ParameterError(ValueError):
    """A model parameter is missing, of the wrong shape or out of range."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ParameterError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return float(value)


def _numbers(values, count, name):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        size = len(values) if isinstance(values, (list, tuple)) else type(values).__name__
        raise ParameterError(f"{name} must hold {count} numbers, not {size}")
    return [_number(value, f"{name}[{i}]") for i, value in enumerate(values)]


def check(params):
    """Return a clean copy of a parameter set, or raise ParameterError naming the fault."""
    if not isinstance(params, dict):
        raise ParameterError(f"parameters must be a dict, not {type(params).__name__}")
    required = ("run", "span_ps", "bias_step", "phase_error_ps", *SCALARS)
    missing = [key for key in required if key not in params]
    if missing:
        raise ParameterError(f"missing parameter {', '.join(missing)}")

    clean = {key: value for key, value in params.items() if key not in required}
    if not isinstance(params["run"], str) or not params["run"].strip():
        raise ParameterError("run must name the run that made the set")
    clean["run"] = params["run"]

    spans = params["span_ps"]
    if not isinstance(spans, (list, tuple)) or len(spans) != BANDS:
        raise ParameterError(f"span_ps must hold {BANDS} bands")
    clean["span_ps"] = []
    for band, row in enumerate(spans):
        row = _numbers(row, CODES, f"span_ps[{band}]")
        if min(row) <= 0:
            raise ParameterError(f"span_ps[{band}] holds a span that is not positive")
        if any(b < a for a, b in zip(row, row[1:])):
            raise ParameterError(f"span_ps[{band}] falls with code")
        clean["span_ps"].append(row)

    step = params["bias_step"]
    if not isinstance(step, (list, tuple)) or len(step) < 2:
        raise ParameterError("bias_step must hold at least two [t_ns, fraction] points")
    points = []
    for i, point in enumerate(step):
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise ParameterError(f"bias_step[{i}] is not a [t_ns, fraction] pair")
        points.append((_number(point[0], f"bias_step[{i}] time"),
                       _number(point[1], f"bias_step[{i}] fraction")))
    if points[0][0] != 0.0:
        raise ParameterError("bias_step must start at t = 0")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ParameterError("bias_step times must rise")
    if abs(points[0][1]) > 0.05 or abs(points[-1][1] - 1.0) > 0.05:
        raise ParameterError("bias_step must run from fraction 0 to 1")
    clean["bias_step"] = [list(point) for point in points]

    clean["phase_error_ps"] = _numbers(params["phase_error_ps"], PHASES, "phase_error_ps")
    for key in SCALARS:
        clean[key] = _number(params[key], key)
    if clean["pd_window_ps"] < 0:
        raise ParameterError("pd_window_ps must not be negative")
    if clean["pd_trim_step_ps"] == 0:
        raise ParameterError("pd_trim_step_ps must not be zero")
    if not 0.0 < clean["duty"] < 1.0:
        raise ParameterError(f"duty must lie between 0 and 1, not {clean['duty']}")
    return clean


def load(path):
    """Read and check a parameter set from a JSON file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return check(params)
