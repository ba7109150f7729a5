"""Find a standard-cell kit where it lies under $PDK_ROOT (nothing is copied)."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(LookupError):
    """No such kit on this machine; the message always says `nokit`."""


@dataclass(frozen=True)
class Kit:
    library: str  # e.g. sky130_fd_sc_hd
    root: Path  # the kit's folder
    liberty_dir: Path
    gds: Path
    spice: Path | None  # the plain (schematic) netlist, if the kit ships one for ngspice
    cdl: Path  # the schematic netlist for LVS (the only one hdll ships)
    model_lib: Path  # ngspice model library with process sections (tt, ff, ss, ...)
    lef: Path  # cell abstracts: SIZE gives each cell's area

    def liberty(self, corner: str) -> Path:
        """The shipped Liberty of a corner (plain or gzipped)."""
        for name in (f"{self.library}__{corner}.lib", f"{self.library}__{corner}.lib.gz"):
            path = self.liberty_dir / name
            if path.exists():
                return path
        raise KitError(f"nokit: {self.library} ships no Liberty for corner {corner} in {self.liberty_dir}")

    def corners(self, section: str | None = None):
        """The shipped corners as Corner values (of one model section, if given)."""
        from .corner import Corner

        out = [Corner.parse(name) for name in self.shipped_corners()]
        return [c for c in out if section is None or c.section == section]

    def shipped_corners(self) -> list[str]:
        out = []
        for p in sorted(self.liberty_dir.glob(f"{self.library}__*.lib*")):
            name = p.name.split("__", 1)[1].removesuffix(".gz").removesuffix(".lib")
            if not name.endswith("ccsnoise"):
                out.append(name)
        return out


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("nokit: $PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"nokit: $PDK_ROOT={root} is not a folder")
    return path


def _sky130_models(root: Path) -> Path:
    """The combined model library, which loads several times faster than libs.tech/ngspice."""
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def find_kit(library: str) -> Kit:
    """The kit of a sky130 standard-cell library; anything else is `nokit`."""
    root = pdk_root()
    if library == "sky130_fd_sc_hd":
        base = root / "sky130A" / "libs.ref" / library
        kit = Kit(library, base, base / "lib", base / "gds" / f"{library}.gds",
                  base / "spice" / f"{library}.spice", base / "cdl" / f"{library}.cdl",
                  _sky130_models(root),
                  base / "lef" / f"{library}.lef")
    elif library == "sky130_fd_sc_hdll":
        base = root / library
        kit = Kit(library, base, base / "nldm", base / "gds" / f"{library}.gds", None,
                  base / "cdl" / f"{library}.cdl", _sky130_models(root), base / "lef" / f"{library}_merged.lef")
    else:
        raise KitError(f"nokit: unknown library {library!r}: no kit for it on this machine (under {root})")
    for path in (kit.liberty_dir, kit.gds, kit.model_lib, kit.lef):
        if not path.exists():
            raise KitError(f"nokit: {library} is incomplete under {root}: {path} is missing")
    return kit
