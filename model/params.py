"""parameter files: one JSON object per corner, written by the model bench"""

import dataclasses
import json
from pathlib import Path

from model.read import Parameters


class ParameterError(ValueError):
    pass


def save(params, path):
    Path(path).write_text(json.dumps(dataclasses.asdict(params), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path}: not an object")
    names = {field.name for field in dataclasses.fields(Parameters)}
    missing, unknown = names - values.keys(), values.keys() - names
    if missing or unknown:
        raise ParameterError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    for name in ("noise_frequency", "noise_density"):
        if not isinstance(values[name], list):
            raise ParameterError(f"{path}: {name} is not a list")
        values[name] = tuple(values[name])
    try:
        return Parameters(**values)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
