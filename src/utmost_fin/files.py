"""Records and output folders: read whole or refused, written whole or not at all."""

import csv
import io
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


def _umask():
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_bytes(path, data):
    """Write a file whole, making its folder. The data go to a temporary file of a name that no
    other file has, in the target's folder, which is then renamed over the target, so a failed
    write leaves any earlier file and no temporary one."""
    path = Path(path)
    if path.is_dir():
        raise RecordError(f"{path}: is a folder; cannot write a file there")
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.chmod(temporary, 0o666 & ~_umask())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write_text(path, text):
    """write_bytes of a text in UTF-8."""
    return write_bytes(path, text.encode("utf-8"))


def filed(out, what, corner, flavour):
    """The folder of one kind of output under --out (cells, netlists, lib, leakcheck, spot, equiv,
    tables). Everything is filed by corner and flavour, so that runs of two flavours or corners
    can share one --out."""
    return Path(out) / what / corner / flavour


def write_figure(figure, path, **options):
    """A matplotlib figure as a file, through write_bytes."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format=Path(path).suffix.lstrip(".") or "png", **options)
    return write_bytes(path, buffer.getvalue())


def csv_text(header, rows):
    """Rows as CSV text, for write_text."""
    buffer = io.StringIO(newline="")
    writer = csv.writer(buffer)
    writer.writerow(header)
    writer.writerows(rows)
    return buffer.getvalue()
