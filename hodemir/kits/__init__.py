# Process kits

import importlib

KNOWN = ("sky130",)


class UnknownKit(ValueError):
    pass


def load(name):
    """Return the kit module of the given name."""
    if name not in KNOWN:
        raise UnknownKit(f"unknown kit '{name}'; known kits: {', '.join(KNOWN)}")
    return importlib.import_module(f"hodemir.kits.{name}")
