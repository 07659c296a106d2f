import json
import os
import tempfile
from pathlib import Path


def temporary_beside(path):
    """An open temporary file in the folder of path, with the mode a new file there would get.

    Written in full and then renamed onto path, it never leaves a half-written file under the final name.
    """
    path = Path(path)
    handle = tempfile.NamedTemporaryFile(dir=path.parent, prefix=f".{path.stem}.", suffix=".part", delete=False)
    umask = os.umask(0)
    os.umask(umask)
    os.chmod(handle.name, 0o666 & ~umask)
    return handle


def read_record(path, number, what, hint, error):
    """A JSON object of one format, or error (an exception class) naming the file."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no {what}; {hint}") from None
    except (OSError, ValueError) as problem:
        raise error(f"{path}: not a readable {what} ({problem})") from None
    if not isinstance(record, dict) or record.get("format") != number:
        raise error(f"{path}: not a {what} of format {number}")
    return record


def write_atomically(path, data):
    """Write bytes to path through a temporary file beside it, so a failure leaves the old file whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle = temporary_beside(path)
    try:
        with handle:
            handle.write(data)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise
