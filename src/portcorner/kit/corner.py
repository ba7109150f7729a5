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
