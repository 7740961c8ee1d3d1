# -----------------------------------------------------------------------------
# fitted.py    Fitted parameters of each corner, written and read
# -----------------------------------------------------------------------------

import fcntl
import json
import math
import os
import tempfile
from dataclasses import fields
from pathlib import Path

import numpy as np

from alloq.model.params import LoopParams
from alloq.model.response import ModelError

DEFAULT_PATH = Path(__file__).resolve().parents[2] / "model" / "parameters.json"
GENERATOR = ("python3 -m alloq.model.bench, run by signoff sim signoff/alloq.toml model "
             "--corner CORNER, each run writing its own corner")

# Noise densities are kept at 10 points a decade, every tenth point of the
# bench's grid, and the command interpolates them back in log-log (0.01% of
# jitter at tt).
NOISE_GRID = np.logspace(3, 9, 61)
SOURCES = ("oscillator", "pump", "filter", "reference", "dtc")

# Significant digits of array entries. Scalars keep every digit.
ARRAY_DIGITS = 6


class ParametersError(ModelError):
    """A parameters file or section that cannot be used."""


# -----------------------------------------------------------------------------
# Loop parameters
# -----------------------------------------------------------------------------

def _plain(value, digits=None):
    if isinstance(value, np.ndarray):
        return [_plain(item, ARRAY_DIGITS) for item in value.tolist()]
    if isinstance(value, (list, tuple)):
        return [_plain(item, digits) for item in value]
    if isinstance(value, dict):
        return {str(key): _plain(item, digits) for key, item in value.items()}
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)):
        return int(value)
    if isinstance(value, (float, np.floating)):
        value = float(value)
        if not math.isfinite(value):
            raise ParametersError(f"a value to be written is not finite: {value!r}")
        return float(f"{value:.{digits}g}") if digits else value
    if value is None or isinstance(value, str):
        return value
    raise ParametersError(f"cannot write a value of type {type(value).__name__}")


def encode_params(params):
    """Every field of LoopParams by name, arrays as lists."""
    return {item.name: _plain(getattr(params, item.name)) for item in fields(LoopParams)}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParametersError(f"loop parameter {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParametersError(f"loop parameter {name} is not finite")
    return value


def decode_params(data):
    """LoopParams from encode_params output. Each value takes the type of
    the field's default, and a field missing from the file or a key that
    LoopParams does not know fails, because the file was then written by
    another release of the model."""
    if not isinstance(data, dict):
        raise ParametersError("the loop parameters are not a table")
    names = [item.name for item in fields(LoopParams)]
    missing = [name for name in names if name not in data]
    unknown = [name for name in data if name not in names]
    if missing or unknown:
        raise ParametersError("the loop parameters do not match this release of the model "
                              f"(missing {', '.join(missing) or 'none'}, unknown "
                              f"{', '.join(unknown) or 'none'}); rerun the model bench")
    template = LoopParams()
    values = {}
    for name in names:
        default, value = getattr(template, name), data[name]
        if isinstance(default, np.ndarray):
            if not isinstance(value, list):
                raise ParametersError(f"loop parameter {name} is not a list")
            try:
                array = np.asarray(value, dtype=default.dtype)
            except (TypeError, ValueError) as error:
                raise ParametersError(f"loop parameter {name}: {error}") from error
            if array.ndim != default.ndim or not np.all(np.isfinite(array)):
                raise ParametersError(f"loop parameter {name} has the wrong shape or a "
                                      "value that is not finite")
            values[name] = array
        elif isinstance(default, bool):
            if not isinstance(value, bool):
                raise ParametersError(f"loop parameter {name} is not true or false")
            values[name] = value
        elif isinstance(default, int):
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParametersError(f"loop parameter {name} is not an integer: {value!r}")
            values[name] = value
        elif isinstance(default, float):
            values[name] = float(_number(name, value))
        elif isinstance(default, tuple):
            if not isinstance(value, list):
                raise ParametersError(f"loop parameter {name} is not a list")
            values[name] = tuple(value)
        else:
            values[name] = value
    return LoopParams(**values)


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def _format(value, indent=0):
    """JSON with tables indented and lists on one line."""
    if isinstance(value, dict) and value:
        inner = " " * (indent + 2)
        items = [f"{inner}{json.dumps(key)}: {_format(item, indent + 2)}"
                 for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * indent + "}"
    return json.dumps(value, allow_nan=False)


def corner_section(corner, process, vdd, temperature, loop, channels, frequencies,
                   sources, oscillator, dtc, figures):
    """The table of one corner. sources holds each noise source's density
    on the grid frequencies, which is thinned to NOISE_GRID."""
    frequencies = np.asarray(frequencies, dtype=float)
    keep = [int(np.argmin(np.abs(np.log(frequencies / value)))) for value in NOISE_GRID]
    if not np.allclose(frequencies[keep], NOISE_GRID, rtol=1e-9):
        raise ParametersError("the bench's frequency grid does not hold the noise grid")
    if set(sources) != set(SOURCES):
        raise ParametersError(f"noise sources {sorted(sources)} are not {list(SOURCES)}")
    return _plain({
        "corner": corner,
        "process": process,
        "supply_v": vdd,
        "temperature_c": temperature,
        "source": "model bench fitted to block runs on the schematic netlists",
        "loop": encode_params(loop),
        "channels": channels,
        "noise": {
            "channel_p": 14.0,
            "frequency_hz": NOISE_GRID,
            **{name: np.asarray(sources[name])[keep] for name in SOURCES},
        },
        "oscillator": oscillator,
        "dtc": dtc,
        "figures": figures,
    })


def write_corner(path, section):
    """Put one corner's table into the file. The other corners' tables are
    read only to be kept. The corners of a sign-off run finish in parallel,
    so the folder is locked around the read and the file replaced whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    folder = os.open(path.parent, os.O_RDONLY)
    try:
        fcntl.flock(folder, fcntl.LOCK_EX)
        corners = {}
        if path.exists():
            try:
                corners = dict(json.loads(path.read_text())["corners"])
            except (OSError, ValueError, KeyError, TypeError):
                corners = {}
        corners[section["corner"]] = section
        text = _format({"generator": GENERATOR, "corners": dict(sorted(corners.items()))})
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".parameters")
        with os.fdopen(handle, "w") as output:
            output.write(text + "\n")
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        os.close(folder)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def _table(data, key, where):
    value = data.get(key) if isinstance(data, dict) else None
    if not isinstance(value, dict):
        raise ParametersError(f"{where} has no table {key!r}")
    return value


def _vector(data, key, where, size=None):
    value = data.get(key)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParametersError(f"{where}: {key} is not a list of numbers") from error
    if array.ndim != 1 or array.size < 2 or (size is not None and array.size != size):
        raise ParametersError(f"{where}: {key} has the wrong length")
    if not np.all(np.isfinite(array)):
        raise ParametersError(f"{where}: {key} holds a value that is not finite")
    return array


def load_corner(path, corner):
    """The corner's loop parameters, bench channels and noise sources, read
    and checked. Raises ParametersError with the reason."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ParametersError(f"cannot read the parameters file {path}: "
                              f"{error.strerror}") from error
    except ValueError as error:
        raise ParametersError(f"the parameters file {path} is not JSON: {error}") from error
    if not isinstance(data, dict) or not str(data.get("generator", "")).startswith(
            "python3 -m alloq.model.bench"):
        raise ParametersError(f"{path} is not a parameters file of the model bench")
    corners = _table(data, "corners", str(path))
    if corner not in corners:
        raise ParametersError(f"unknown corner {corner!r}: {path} holds "
                              f"{', '.join(sorted(corners)) or 'no corner'}")
    section = corners[corner]
    where = f"{path}, corner {corner}"
    if not isinstance(section, dict):
        raise ParametersError(f"{where} is not a table")
    try:
        loop = decode_params(_table(section, "loop", where))
    except ParametersError as error:
        raise ParametersError(f"{where}: {error}") from error

    channels = section.get("channels")
    if not isinstance(channels, list) or not channels:
        raise ParametersError(f"{where} has no bench channels")
    for entry in channels:
        for key in ("p", "band", "vtune_v", "kvco_hz_per_v", "icp_a"):
            value = entry.get(key) if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ParametersError(f"{where}: a bench channel has no number {key}")
        if entry["kvco_hz_per_v"] <= 0 or entry["icp_a"] <= 0:
            raise ParametersError(f"{where}: a bench channel has a gain that is not positive")

    table = _table(section, "noise", where)
    grid = _vector(table, "frequency_hz", where)
    if np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise ParametersError(f"{where}: the noise frequencies are not positive and rising")
    sources = {}
    for name in SOURCES:
        density = _vector(table, name, where, grid.size)
        if np.any(density < 0):
            raise ParametersError(f"{where}: the {name} density is negative")
        sources[name] = density
    return {"corner": corner, "section": section, "loop": loop, "channels": channels,
            "noise_frequency": grid, "sources": sources}
