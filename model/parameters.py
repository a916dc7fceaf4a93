import json
import math
from pathlib import Path


class ModelError(Exception):
    pass


SECTIONS = ("corner", "core", "shaper", "baseline", "holder", "noise")


def save(path, parameters):
    Path(path).write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")


def load(path):
    """Fitted parameters of one corner from a model bench run, checked for every section."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a table of parameters")
    missing = [name for name in SECTIONS if name not in parameters]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    check_numbers(parameters, path.name)
    return parameters


def check_numbers(value, where):
    if isinstance(value, dict):
        for key, item in value.items():
            check_numbers(item, f"{where}.{key}")
    elif isinstance(value, list):
        for item in value:
            check_numbers(item, where)
    elif isinstance(value, bool) or value is None:
        raise ModelError(f"{where}: {value!r} is not a number")
    elif isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise ModelError(f"{where}: {value} is not finite")
    elif not isinstance(value, str):
        raise ModelError(f"{where}: {value!r} is not a number")
