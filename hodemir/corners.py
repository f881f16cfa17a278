# Corners of a limits file

import dataclasses
import pathlib
import tomllib


class CornerError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()

    def param(self, name):
        for key, value in self.params:
            if key == name:
                return value
        raise CornerError(f"corner {self.name} has no parameter '{name}'")


def load(path):
    """Return the sign-off corners of a limits file, in file order."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not a readable TOML file ({error})") from None

    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] tables")
    corners = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str):
            raise CornerError(f"{path}: a corner has no name")
        process, temp, vdd = entry.get("process"), entry.get("temp"), entry.get("vdd")
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise CornerError(f"{path}: corner {name} has no known process")
        for key, value in (("temp", temp), ("vdd", vdd)):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise CornerError(f"{path}: corner {name} has no number '{key}'")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise CornerError(f"{path}: corner {name} has params that are not a table")
        corners.append(Corner(name, process, float(temp), float(vdd), entry.get("res", "typ"), entry.get("cap", "typ"),
                              tuple(sorted(params.items()))))
    if len({corner.name for corner in corners}) != len(corners):
        raise CornerError(f"{path}: two corners share a name")
    return corners


def slow_cold(corners):
    """The crossing of the slowest process, the lowest temperature and the lowest supply of the corners.

    Passives are typical, and the parameters are those of the slow corner.
    """
    slow = [corner for corner in corners if corner.process == "ss"]
    if not slow:
        raise CornerError("no ss corner to cross with the cold one")
    coldest = min(corner.temp for corner in corners)
    lowest = min(corner.vdd for corner in corners)
    return Corner("slow_cold", "ss", coldest, lowest, "typ", "typ", slow[0].params)


def with_crossing(corners):
    """The sign-off corners followed by the slow and cold crossing."""
    return list(corners) + [slow_cold(corners)]
