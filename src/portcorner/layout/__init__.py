"""Layout extraction stage: kit GDS -> Magic -> SPICE subckt with parasitic C."""

from .extract import LayoutError, cell_netlist, extract_cell, plain_netlist

__all__ = ["LayoutError", "cell_netlist", "extract_cell", "plain_netlist"]
