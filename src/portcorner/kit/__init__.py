"""The kit: where it lies, what its Liberty header says, how corners are named."""
from .corner import Corner, CornerError
from .header import (Header, HeaderError, capacitance_unit_of, read_header, thresholds_of,
                     unit_scale)
from .pdk import Kit, KitError, find_kit, pdk_root
from .thresholds import Thresholds

__all__ = ["Corner", "CornerError", "Header", "HeaderError", "read_header", "thresholds_of",
           "capacitance_unit_of", "unit_scale", "Kit",
           "KitError", "find_kit", "pdk_root", "Thresholds"]
