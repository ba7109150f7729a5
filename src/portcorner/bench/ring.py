"""The rings of "Homogeneous Ring Oscillator with Staggered Layout for Delay Variability
Characterization" (sections 2.2-2.3): which cell sits where, what each stage drives, how the
ring is gated.

- Homogeneous (figure 4): N stages of one cell on a virtual rail behind a pMOS header;
  the enable switches the header, no other gate is in the ring.  Every stage drives the
  next stage and one more copy of the cell (figure 6: fanout 2); the observed stage's
  second load is the observing buffer, the same cell, so no stage differs.
- NAND-gated (figure 1): stage 1 is a NAND2 whose other input is the enable, on the real
  supply; the other stages and the loads as above.

Node names: stage i drives `n<i+1>` (stage N drives `n1`); its second load drives `l<i>`.
"""
from __future__ import annotations

from dataclasses import dataclass

from .netlist import NetlistError, shift_source

HOMOGENEOUS, NAND_GATED = "homogeneous", "nand_gated"
#: The header: sky130_fd_pr__pfet_01v8, FINGERS fingers of W x L (um).  Sized so the
#: rail's mean while oscillating stays within RAIL_MARGIN of VDD (measured per ring).
HEADER_MODEL = "sky130_fd_pr__pfet_01v8"
HEADER_W, HEADER_L, HEADER_FINGERS = 5.0, 0.15, 80
#: The gate of the NAND-gated ring, and the pin the enable drives.
NAND_CELL, NAND_ENABLE_PIN, NAND_RING_PIN = "nand2_1", "B", "A"
#: The kit's pin names: the stage cells' output and the rails (every subckt lists them).
OUTPUT = "Y"
RAILS = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Ring:
    library: str
    cell: str  # the stage cell, e.g. inv_8 (short name)
    stages: int
    gating: str = HOMOGENEOUS

    def __post_init__(self):
        if self.stages < 3 or self.stages % 2 == 0:
            raise ValueError(f"a ring of {self.stages} stages does not oscillate (odd, >= 3)")
        if self.gating not in (HOMOGENEOUS, NAND_GATED):
            raise ValueError(f"unknown ring gating {self.gating!r}")

    @property
    def name(self) -> str:
        short = self.library.removeprefix("sky130_fd_sc_")
        return f"{short}.{self.cell}.{self.gating}.{self.stages}"

    @property
    def observed(self) -> int:
        """The stage whose second load is the observing buffer (7 stages: the 4th, as in
        figure 7)."""
        return self.stages // 2 + 1

    @property
    def observed_node(self) -> str:
        return f"n{self.observed % self.stages + 1}"

    @property
    def rail(self) -> str:
        return "vvdd" if self.gating == HOMOGENEOUS else "vdd"

    def stage_cell(self, i: int) -> str:
        return NAND_CELL if (self.gating == NAND_GATED and i == 1) else self.cell

    def transistors(self, groups: dict[str, list[tuple[str, str]]]) -> list[tuple[int, str, str]]:
        """(stage, pin, polarity) of every ring transistor, given each cell's (pin, polarity)
        groups (from `netlist.gate_shifted`)."""
        return [(i, pin, pol) for i in range(1, self.stages + 1)
                for pin, pol in groups[self.stage_cell(i)]]

    def ring_pin(self, i: int, pins: list[str]) -> str:
        """The input of stage i that the ring drives."""
        return NAND_RING_PIN if self.stage_cell(i) == NAND_CELL else pins[0]


def shift_name(stage: int, pin: str, polarity: str) -> str:
    """The flattened name of a ring transistor's threshold source, for `alter`."""
    return f"v.xs{stage}.{shift_source(pin, polarity)}"


def instances(ring: Ring, ports: dict[str, list[str]], names: dict[str, str],
              shifted: dict[str, str] | None = None) -> str:
    """The ring's instance lines.  `ports`: each cell's subckt ports (kit order); `names`:
    each cell's subckt name; `shifted`: the gate-shifted subckt name used for the ring's
    stages (None: the plain one)."""
    lines = []
    n = ring.stages
    for cell in {ring.cell, ring.stage_cell(1)}:
        if OUTPUT not in ports[cell] or len(ports[cell]) < 6:
            raise NetlistError(f"{cell}: ports {' '.join(ports[cell])} lack {OUTPUT} or an input")
    for i in range(1, n + 1):
        cell = ring.stage_cell(i)
        inputs = [p for p in ports[cell] if p not in RAILS + (OUTPUT,)]
        net = {"VGND": "vgnd", "VNB": "vgnd", "VPB": ring.rail, "VPWR": ring.rail,
               OUTPUT: f"n{i % n + 1}"}
        for p in inputs:
            net[p] = f"n{i}" if p == ring.ring_pin(i, inputs) else "en"
        subckt = (shifted or names)[cell]
        role = "the observing buffer" if i == ring.observed else "a load"
        lines.append(f"* stage {i}: {cell}, driving stage {i % n + 1} and {role}")
        lines.append(f"Xs{i} {' '.join(net[p] for p in ports[cell])} {subckt}")
        load = {"VGND": "vgnd", "VNB": "vgnd", "VPB": ring.rail, "VPWR": ring.rail,
                OUTPUT: f"l{i}", ports[ring.cell][0]: f"n{i % n + 1}"}
        lines.append(f"Xl{i} {' '.join(load[p] for p in ports[ring.cell])} {names[ring.cell]}")
    return "\n".join(lines)
