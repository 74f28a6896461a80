import os
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "coctile.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    cwire: float

    def at(self, temp=None, cwire=None):
        return replace(self, temp=self.temp if temp is None else temp, cwire=self.cwire if cwire is None else cwire)


def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in table["corner"]:
        params = entry["params"]
        found[entry["name"]] = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                                      params["rscale"], params["cscale"], params["cwire"])
    return found


def corner(name=None, temp=None):
    """The named corner; under signoff, the one it runs, with its temperature."""
    table = corners()
    name = name or os.environ.get("SIGNOFF_CORNER", "tt")
    if name not in table:
        raise ValueError(f"no corner {name!r}; there are {', '.join(table)}")
    chosen = table[name]
    if temp is None and os.environ.get("SIGNOFF_TEMP") and os.environ.get("SIGNOFF_CORNER") == name:
        temp = float(os.environ["SIGNOFF_TEMP"])
    return chosen.at(temp=temp)
