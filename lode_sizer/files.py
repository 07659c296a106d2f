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
