"""Records and output folders: read whole or refused, written whole or not at all."""

import json
import os
import tempfile
from pathlib import Path


class RecordError(ValueError):
    pass


def read_json(path, what="record", keys=()):
    """A JSON object from a file. A missing, unreadable, truncated or too deeply nested file, a
    value that is not an object, or one without the given keys is an error naming the file."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise RecordError(f"{path}: no such {what}") from None
    except IsADirectoryError:
        raise RecordError(f"{path}: is a folder, not a {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read the {what} ({error})") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: the {what} is not whole JSON ({error.msg} at line {error.lineno})") from None
    except RecursionError:
        raise RecordError(f"{path}: the {what} is nested too deeply to read") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path}: the {what} must be a JSON object, not {type(data).__name__}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise RecordError(f"{path}: the {what} has no field {', '.join(missing)}")
    return data


def writable_folder(path, option="--out"):
    """Create the folder where it is missing and write a probe file into it; a path that is a
    file, or lies under one, or a folder that takes no file, is an error naming the option."""
    path = Path(path)
    for parent in [path, *path.parents]:
        if parent.exists() and not parent.is_dir():
            raise RecordError(f"{option} {path}: {parent} is a file, not a folder")
    try:
        path.mkdir(parents=True, exist_ok=True)
        handle, probe = tempfile.mkstemp(dir=path, prefix=".probe-")
        os.close(handle)
        os.unlink(probe)
    except OSError as error:
        raise RecordError(f"{option} {path}: cannot write there ({error.strerror or error})") from None
    return path


def write_text(path, text):
    """Write a file whole, making its folder: a temporary file beside it, then a rename over
    it, so that a failed write leaves any earlier file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.tmp")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path
