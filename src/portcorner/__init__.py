"""portcorner: Liberty for sky130 standard cells at corners the kits do not ship."""
__version__ = "0.1.0"
