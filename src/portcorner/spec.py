"""Every bound the user gave, in one place (the README states the same values)."""
from __future__ import annotations

#: Held out against direct ngspice: a value passes within max(REL, ABS) of the truth.
HELD_OUT_REL = 0.05
HELD_OUT_ABS_NS = 0.002
#: Pin capacitance held out against direct ngspice.
CAPACITANCE_REL = 0.05
#: Median relative error against the kit's shipped tables, per netlist kind.
KIT_MEDIAN = {"extracted": 0.10, "plain": 0.25}
#: Whole path in OpenSTA against transistor-level ngspice.
WHOLE_PATH_REL = 0.10
#: A saved model played back as an ngspice subcircuit against the Python model.
PLAYBACK_REL = 0.01
#: Largest per-cell per-corner Liberty file, and largest committed sample file.
MAX_CELL_FILE_BYTES = 50 * 1024
#: The (supply, temperature) box a fit must serve.
SUPPLY_BOX = (1.20, 1.95)  # V
TEMPERATURE_BOX = (-40.0, 125.0)  # C
#: CI's budget on a 2-core machine.
CI_MINUTES = 60


def within_held_out(model: float, truth: float) -> bool:
    """max(5 %, 2 ps) on a delay or transition in ns."""
    return abs(model - truth) <= max(HELD_OUT_REL * abs(truth), HELD_OUT_ABS_NS)


def within_whole_path(sta_ns: float, spice_ns: float) -> bool:
    """OpenSTA's path delay within 10 % of ngspice's on the same mapped netlist."""
    return abs(sta_ns - spice_ns) <= WHOLE_PATH_REL * abs(spice_ns)


def within_playback(played: float, python: float) -> bool:
    """The played-back model within 1 % of the Python model it carries."""
    return abs(played - python) <= PLAYBACK_REL * abs(python)


def within_capacitance(model: float, truth: float) -> bool:
    """5 % on a pin capacitance (any one unit for both)."""
    return abs(model - truth) <= CAPACITANCE_REL * abs(truth)
