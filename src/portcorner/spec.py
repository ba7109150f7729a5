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
#: The ring bench ("Homogeneous Ring Oscillator with Staggered Layout for Delay Variability
#: Characterization", sections 2.1-2.3): period against N straight to R^2 >= RING_R2;
#: OpenSTA's rise plus fall of one stage within RING_STA_REL of the ring's slope; dT/dVth spread per
#: polarity over the stages <= HOMOGENEOUS_SPREAD (the paper's figure 7) for the
#: homogeneous ring and >= NAND_SPREAD (figure 3 shows 37 %) for the NAND-gated one; the
#: virtual rail's mean while oscillating within RAIL_MARGIN of VDD (the header's sizing).
RING_R2 = 0.999
RING_STA_REL = 0.10
HOMOGENEOUS_SPREAD = 0.02
NAND_SPREAD = 0.30
RAIL_MARGIN = 0.01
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


def within_ring_sta(sta_ns: float, slope_ns: float) -> bool:
    """OpenSTA's rise plus fall of one stage within 10 % of the ring's slope."""
    return abs(sta_ns - slope_ns) <= RING_STA_REL * abs(slope_ns)


def ring_linear(r2: float) -> bool:
    return r2 >= RING_R2


def homogeneous_enough(spread: float) -> bool:
    return spread <= HOMOGENEOUS_SPREAD


def nand_inhomogeneous(spread: float) -> bool:
    return spread >= NAND_SPREAD


def within_rail(mean_v: float, vdd: float) -> bool:
    """The virtual rail's mean within 1 % below VDD."""
    return mean_v >= (1.0 - RAIL_MARGIN) * vdd
