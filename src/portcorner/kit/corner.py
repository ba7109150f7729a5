"""Corner names as the kits spell them: `tt_025C_1v80`, `ss_n40C_1v44`."""
from __future__ import annotations

import re
from dataclasses import dataclass

_NAME = re.compile(r"^(?P<process>tt|ff|ss|sf|fs)_(?P<neg>n?)(?P<temp>\d+)C_(?P<v>\d+)v(?P<mv>\d+)$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str  # also the ngspice model section
    temperature: float  # C
    voltage: float  # V

    @classmethod
    def parse(cls, name: str) -> "Corner":
        m = _NAME.match(name)
        if not m:
            raise CornerError(f"corner {name!r} is not of the form tt_025C_1v50 or ss_n40C_1v44")
        temp = float(m["temp"]) * (-1 if m["neg"] else 1)
        return cls(m["process"], temp, float(f"{m['v']}.{m['mv']}"))

    @property
    def name(self) -> str:
        t = int(round(self.temperature))
        temp = f"n{abs(t):02d}" if t < 0 else f"{t:03d}"
        volts = f"{self.voltage:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"

    @property
    def section(self) -> str:
        return self.process

    def at_voltage(self, voltage: float) -> "Corner":
        return Corner(self.process, self.temperature, voltage)


#: Spans of the fitted (supply, temperature) box; they weigh supply against temperature
#: when the nearest shipped corner is chosen (a step of the whole box in either counts
#: the same).
SUPPLY_SPAN = 0.75  # V: 1.20 .. 1.95
TEMPERATURE_SPAN = 165.0  # C: -40 .. 125


def distance(a: Corner, b: Corner) -> float:
    """How far apart two corners of one section are, in box spans."""
    return float(((a.voltage - b.voltage) / SUPPLY_SPAN) ** 2
                 + ((a.temperature - b.temperature) / TEMPERATURE_SPAN) ** 2) ** 0.5


def nearest(target: Corner, shipped: list[Corner]) -> Corner:
    """The shipped corner of the target's section nearest in (V, T); ties go to the
    first in name order, so the choice never depends on the order given."""
    same = sorted((c for c in shipped if c.section == target.section), key=lambda c: c.name)
    if not same:
        raise CornerError(f"no shipped corner of section {target.section} to take grids from")
    return min(same, key=lambda c: distance(target, c))
