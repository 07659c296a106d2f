import os
from pathlib import Path

DEFAULT_KIT = "sky130A"
MODELS = Path("libs.tech") / "combined" / "sky130.lib.spice"


class KitError(RuntimeError):
    pass


def add_arguments(parser):
    parser.add_argument("--pdk", default=os.environ.get("PDK") or DEFAULT_KIT,
                        help=f"kit name under the PDK root (default $PDK, else {DEFAULT_KIT})")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"),
                        help="folder holding the kit (default $PDK_ROOT)")


def model_file(pdk_root, pdk):
    """The combined model library of a kit, which must exist."""
    if not pdk_root:
        raise KitError("PDK_ROOT is not set and no --pdk-root was given")
    root = Path(pdk_root)
    if not (root / pdk).is_dir():
        kits = sorted(path.name for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
        raise KitError(f"kit {pdk!r} not found under {root} (kits there: {', '.join(kits) or 'none'})")
    path = root / pdk / MODELS
    if not path.is_file():
        raise KitError(f"kit {pdk!r} has no combined model library at {path}")
    return path


def kit_of(recorded):
    """The kit folder of a recorded model library path, or None if it is not laid out as a kit's."""
    path = Path(str(recorded))
    if len(path.parts) <= len(MODELS.parts) or Path(*path.parts[-len(MODELS.parts):]) != MODELS:
        return None
    return path.parts[-len(MODELS.parts) - 1]


def check_models(recorded, models, pdk, what):
    """Refuse a file whose recorded model library is not that of the kit asked for.

    The paths are compared after resolving links, so a kit reached through a linked
    PDK root is the same kit.
    """
    made_with = kit_of(recorded)
    if made_with != pdk:
        raise KitError(f"{what} was made with kit {made_with or 'unknown'} ({recorded}), not {pdk}")
    if os.path.realpath(str(recorded)) != os.path.realpath(models):
        raise KitError(f"{what} was made with the model library {recorded}, not {models}")
