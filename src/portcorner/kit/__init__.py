"""The kit: where it lies, what its Liberty header says, how corners are named."""
from .corner import Corner, CornerError
from .header import Header, HeaderError, read_header, unit_scale
from .pdk import Kit, KitError, find_kit, pdk_root
from .thresholds import Thresholds

__all__ = ["Corner", "CornerError", "Header", "HeaderError", "read_header", "unit_scale", "Kit",
           "KitError", "find_kit", "pdk_root", "Thresholds"]
