import json
import os
import signal
import stat
import tempfile
import threading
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


class deferred_interrupts:
    """Hold SIGINT and SIGTERM back until the block ends, then raise KeyboardInterrupt once.

    Outside the main thread no handler can be set, and the block runs as it is.
    """

    def __enter__(self):
        self.caught = []
        self.previous = {}
        if threading.current_thread() is threading.main_thread():
            for number in (signal.SIGINT, signal.SIGTERM):
                self.previous[number] = signal.signal(number, lambda caught, frame: self.caught.append(caught))
        return self

    def __exit__(self, kind, value, traceback):
        for number, handler in self.previous.items():
            signal.signal(number, handler)
        if self.caught and kind is None:
            raise KeyboardInterrupt


def replace_files(contents):
    """Write {path: bytes} so that every file is either its old self or wholly new.

    Each file is written in full beside its target first, then all are renamed into place
    with interrupts held back, so an interrupt leaves either none or all of them replaced.
    A linked file stays a link, and an existing file keeps its mode.
    """
    staged = []
    try:
        for path, data in contents.items():
            target = Path(os.path.realpath(path))
            target.parent.mkdir(parents=True, exist_ok=True)
            handle = temporary_beside(target)
            staged.append((Path(handle.name), target))
            with handle:
                handle.write(data)
                handle.flush()
                os.fsync(handle.fileno())
            if target.exists():
                os.chmod(handle.name, stat.S_IMODE(target.stat().st_mode))
        with deferred_interrupts():
            for temporary, target in staged:
                os.replace(temporary, target)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)


def write_atomically(path, data):
    """Write bytes to path through a temporary file beside it, so a failure leaves the old file whole."""
    replace_files({path: data})
