"""Layout extraction: Magic on one kit cell, ports in kit order, parasitic C kept."""

import re

import pytest

from portcorner.layout.extract import (
    LayoutError,
    canonical_parasitics,
    cell_netlist,
    extract_cell,
    plain_netlist,
    reorder_ports,
    subckt_ports,
)

HD = "sky130_fd_sc_hd"
INV8 = "sky130_fd_sc_hd__inv_8"


@pytest.fixture(scope="module")
def inv8(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("layout")
    return workdir, extract_cell(HD, INV8, workdir)


def test_plain_netlist_ports():
    assert subckt_ports(plain_netlist(HD, INV8)) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_inv8_ports_in_plain_order(inv8):
    _, path = inv8
    text = path.read_text()
    assert f".subckt {INV8} A VGND VNB VPB VPWR Y\n" in text
    assert subckt_ports(text) == subckt_ports(plain_netlist(HD, INV8))


def test_inv8_devices_keep_diffusion_geometry(inv8):
    _, path = inv8
    devices = [l for l in path.read_text().splitlines() if l.startswith("X")]
    assert len(devices) == 16
    for line in devices:
        assert re.search(r" sky130_fd_pr__(nfet_01v8|pfet_01v8_hvt) ", line), line
        for param in ("ad", "as", "pd", "ps", "w", "l"):
            assert re.search(rf" {param}=[0-9.e+-]+", line), (param, line)


def test_inv8_has_parasitic_caps(inv8):
    _, path = inv8
    caps = [l.split() for l in path.read_text().splitlines() if l.startswith("C")]
    assert caps
    assert any("Y" in c[1:3] and float(c[3].rstrip("f")) > 0 for c in caps)


def test_extraction_is_cached(inv8):
    workdir, path = inv8
    mtime = path.stat().st_mtime_ns
    assert extract_cell(HD, INV8, workdir) == path
    assert path.stat().st_mtime_ns == mtime
    assert cell_netlist(HD, INV8, "extracted", workdir) == path


def test_plain_cell_netlist(tmp_path):
    path = cell_netlist(HD, INV8, "plain", tmp_path)
    assert path.read_text() == plain_netlist(HD, INV8)


def test_missing_cell_is_a_clear_error(tmp_path):
    with pytest.raises(LayoutError, match=r"sky130_fd_sc_hd__nosuch_1 not found in .*sky130_fd_sc_hd\.spice"):
        extract_cell(HD, "sky130_fd_sc_hd__nosuch_1", tmp_path)


def test_unknown_library_and_kind(tmp_path):
    with pytest.raises(LayoutError, match="nokit: unknown library .nokit."):
        plain_netlist("nokit", "nokit__inv_1")
    with pytest.raises(LayoutError, match="netlist kind 'rc'"):
        cell_netlist(HD, INV8, "rc", tmp_path)


def test_missing_pin_names_cell_and_file(tmp_path):
    text = ".subckt c1 A VGND\nX0 VGND A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    with pytest.raises(LayoutError, match=r"x\.spice:1: extracted c1 lacks pin\(s\) Y"):
        reorder_ports(text, "c1", ["A", "VGND", "Y"], tmp_path / "x.spice")


def test_failed_magic_run_names_cell_and_log(tmp_path, monkeypatch):
    # Point hd at the hdll GDS: Magic runs, finds no such cell, exits non-zero.
    from portcorner.layout import extract

    hdll_gds = extract.library_gds("sky130_fd_sc_hdll")
    monkeypatch.setattr(extract, "library_gds", lambda library: hdll_gds)
    with pytest.raises(LayoutError, match=r"sky130_fd_sc_hd/sky130_fd_sc_hd__inv_8 failed \(exit 3\); see .*inv_8\.magic\.log"):
        extract_cell(HD, INV8, tmp_path)
    log = tmp_path / HD / f"{INV8}.magic.log"
    assert f"cell {INV8} not found" in log.read_text()
    assert not (tmp_path / HD / f"{INV8}.spice").exists()


def test_parasitics_are_written_in_one_order_whatever_order_magic_chose():
    """Two extractions that list the same capacitors in different orders and numbers give
    one text: capacitors sorted by their nodes and value, numbered in that order; devices
    and every other line untouched; each subckt of a hierarchical file on its own."""
    head = ".subckt c1 A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    one = head + "C0 Y VGND 0.2f\nC1 A Y 0.1f\nC2 A VGND 0\n.ends\n"
    two = head + "C0 A VGND 0\nC1 Y VGND 0.2f\nC2 A Y 0.1f\n.ends\n"
    want = head + "C0 A VGND 0\nC1 A Y 0.1f\nC2 Y VGND 0.2f\n.ends\n"
    assert canonical_parasitics(one) == canonical_parasitics(two) == want
    child = ".subckt k B Z\nC0 Z B 1f\nC1 B Z 2f\n.ends\n"
    assert canonical_parasitics(child + two) == \
        ".subckt k B Z\nC0 B Z 2f\nC1 Z B 1f\n.ends\n" + want
