"""Every standard-cell Liberty file the kits ship on this machine, read in place
(.gz decompressed on the fly, nothing copied), round-trips tree-equal; and
OpenSTA times a small mapped design with a flip-flop identically before and
after a round trip, on hd tt and on the two ccsnoise twins."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import pytest

from portcorner.liberty import differences, parse_file, parse_text, write_file, write_text
from portcorner.signoff.yosys_map import map_design

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CASES = Path(__file__).parent / "cases"
HD = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_GLOBS = [
    (HD, "*.lib"),  # 18, the two ccsnoise files among them
    (PDK_ROOT / "sky130_fd_sc_hdll/nldm", "*.lib.gz"),  # 3, gzipped
    (PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", "*.lib"),  # 6
]


def kit_files() -> list[Path]:
    return sorted(p for folder, pattern in KIT_GLOBS for p in folder.glob(pattern))


def test_all_27_kit_files_are_found():
    files = kit_files()
    assert len(files) == 27, [str(p) for p in files]
    assert sum(p.suffix == ".gz" for p in files) == 3
    assert sum("ccsnoise" in p.name for p in files) == 2


@pytest.mark.parametrize("path", kit_files(), ids=lambda p: p.name)
def test_kit_file_round_trips(path):
    lib = parse_file(path)
    text = write_text(lib)
    again = parse_text(text, f"{path} (written)")
    first = next(differences(lib, again), None)
    assert first is None, first
    assert again.comments == lib.comments
    if lib.comments:  # the leading comment block (sg13g2's licence) is written first
        assert text.startswith(lib.comments)
    assert len(lib.cells()) > 0


def test_sg13g2_licence_header_is_kept():
    path = next(p for p in kit_files() if p.name == "sg13g2_stdcell_typ_1p20V_25C.lib")
    lib = parse_file(path)
    assert lib.comments is not None and lib.comments.count("\n") + 1 >= 17
    assert "Licensed under the Apache License" in lib.comments


# ------------------------------------------------------------ OpenSTA

#: Shipped hd files OpenSTA times a design on, before and after our round trip.
STA_LIBRARIES = ["sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib",
                 "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"]
#: The seven twins' output pins in tests/cases/liberty_twins.v: a path through each.
TWIN_PINS = ["u_a21oi/Y", "u_o2bb2ai/Y", "u_mux2i/Y", "u_xnor2/Y", "u_sdfrtp/Q", "u_inv/Y",
             "u_ebufn/Z"]

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {top}
create_clock -name clk -period 5 [get_ports clk]
set_input_delay 0.2 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.3 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
report_checks -path_delay min_max -digits 6
{through}
"""


MAP_CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
             "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__buf_1"]


@pytest.fixture(scope="module")
def designs(tmp_path_factory) -> dict[str, tuple[Path, str]]:
    """The seven twins with a scan flip-flop, gate level as written (tests/cases/
    liberty_twins.v), and tests/cases/liberty_flop_chain.v mapped by Yosys onto a few hd
    tt cells (a subset written by us: the whole library has multi-output cells ABC warns
    about)."""
    folder = tmp_path_factory.mktemp("mapped")
    cells = write_file(parse_file(HD / STA_LIBRARIES[0]).subset(MAP_CELLS), folder / "cells.lib")
    chain = map_design(CASES / "liberty_flop_chain.v", "liberty_flop_chain", cells,
                       folder / "liberty_flop_chain.v")
    through = "\n".join(f"report_checks -path_delay min_max -digits 6 -through [get_pins {p}]"
                         for p in TWIN_PINS)
    return {"liberty_twins": (CASES / "liberty_twins.v", through),
            "liberty_flop_chain": (chain, "")}


def _report(liberty: Path, netlist: Path, top: str, through: str, folder: Path) -> str:
    script = folder / f"{liberty.name}.{top}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=netlist, top=top, through=through))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout


@pytest.mark.parametrize("top", ["liberty_twins", "liberty_flop_chain"])
@pytest.mark.parametrize("name", STA_LIBRARIES)
def test_opensta_identical_after_round_trip(name, top, designs, tmp_path):
    netlist, through = designs[top]
    shipped = HD / name
    written = write_file(parse_file(shipped), tmp_path / name)
    before = _report(shipped, netlist, top, through, tmp_path)
    after = _report(written, netlist, top, through, tmp_path)
    flop = "sdfrtp" if top == "liberty_twins" else "dfxtp"
    assert "Startpoint" in before and flop in before and "slack" in before, before
    assert "Warning" not in before + after and "Error" not in before + after, before + after
    if top == "liberty_twins":
        for pin in TWIN_PINS:  # every twin is on a reported path
            assert pin.split("/")[0] in before, pin
    assert after == before
