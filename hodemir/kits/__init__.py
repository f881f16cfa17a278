# Process kits

import importlib
import os
import pathlib
import re

KNOWN = ("sky130", "sg13g2")


class UnknownKit(ValueError):
    pass


class ModelError(RuntimeError):
    pass


def load(name):
    """Return the kit module of the given name."""
    if name not in KNOWN:
        raise UnknownKit(f"unknown kit '{name}'; known kits: {', '.join(KNOWN)}")
    return importlib.import_module(f"hodemir.kits.{name}")


def expand(path):
    """A kit path with $PDK_ROOT filled in."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the model library cannot be found")
    return pathlib.Path(path.replace("$PDK_ROOT", root))


def library_section(path, name):
    """The body of one section of a model library."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError:
        raise ModelError(f"{path}: the kit's model library cannot be read") from None
    match = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M | re.I)
    if not match:
        raise ModelError(f"{path}: no section {name}")
    return match[1]
