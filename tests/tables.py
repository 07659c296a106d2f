from pathlib import Path

import pytest

from lode_sizer.gmid import Table, TableError

BUILT = Path(__file__).resolve().parents[1] / "build" / "gmid"


def built_table(corner="tt_27", folder=BUILT):
    """A table that `make` builds; a missing or unreadable one fails the test."""
    path = Path(folder) / f"{corner}.npz"
    if not path.is_file():
        pytest.fail(f"no gm/ID table at {path}; run `make` to build the tables", pytrace=False)
    try:
        return Table.load(path)
    except TableError as error:
        pytest.fail(f"{path} cannot be read ({error}); run `make` to rebuild the tables", pytrace=False)
