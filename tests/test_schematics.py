"""Schematic views (issue 7.1): every shipped cell has a hand-drawn xschem schematic, the layout is LVS clean against
it (kit KLayout LVS deep, and Magic + netgen), and a disagreement between cell file and schematic fails LVS."""
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from asdrvck import schematic
from asdrvck.build import build
from asdrvck.signoff import run_lvs, run_netgen
from conftest import CELLS, ROOT, SIGNOFF_CELLS

XSCHEM = ROOT / "xschem"

# Cells whose schematic is still being drawn. Engineers SHRINK this list when their schematic lands; a cell listed
# here that has a schematic fails test_every_cell_has_a_schematic, so the list cannot go stale.
SCHEMATICS_PENDING = {
}

DRAWN = tuple(c for c in SIGNOFF_CELLS if (XSCHEM / f"{c}.sch").exists())


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_every_cell_has_a_schematic(name):
    has = (XSCHEM / f"{name}.sch").exists() and (XSCHEM / f"{name}.sym").exists()
    if name in SCHEMATICS_PENDING:
        assert not has, f"{name} has xschem/{name}.sch and .sym: remove it from SCHEMATICS_PENDING"
    else:
        assert has, f"xschem/{name}.sch and xschem/{name}.sym missing"


@pytest.fixture(scope="module")
def sch_lvs(built_cells, tmp_path_factory):
    """Netlist every drawn schematic with xschem, then kit LVS and netgen of the built layout against it."""
    d = tmp_path_factory.mktemp("sch")

    def one(name):
        v = schematic.views(name, XSCHEM, d / "views")
        gds = built_cells[name]["gds"]
        return name, (v, run_lvs(gds, v["cdl"], name, d / name / "lvs"),
                      run_netgen(gds, v["spice"], name, d / name / "netgen"))

    with ThreadPoolExecutor(4) as ex:
        return dict(ex.map(one, DRAWN))


def _pins(cdl: Path, name: str):
    # the cell's own .SUBCKT: a lane's hierarchical CDL lists its slot cells first
    m = re.search(rf"^\.SUBCKT {re.escape(name)} (.*)$", cdl.read_text(), re.M | re.I)
    return set(m.group(1).split())


@pytest.mark.parametrize("name", DRAWN)
def test_schematic_ports_are_the_cell_pins(sch_lvs, built_cells, name):
    assert set(sch_lvs[name][0]["ports"]) == _pins(built_cells[name]["cdl"], name)


@pytest.mark.parametrize("name", DRAWN)
def test_kit_lvs_clean_against_schematic(sch_lvs, name):
    assert sch_lvs[name][1]["result"] == "match"


@pytest.mark.parametrize("name", DRAWN)
def test_netgen_clean_against_schematic(sch_lvs, name):
    assert sch_lvs[name][2]["result"] == "match"


def test_resized_schematic_device_fails_lvs(built_cells, tmp_path):
    """lshift's latch pull-down MN1 drawn 8 um instead of 16 um in the schematic: both LVS flows must fail."""
    text = (XSCHEM / "lshift.sch").read_text()
    bad, n = re.subn(r"(\{name=MN1 w=)16u", r"\g<1>8u", text)
    assert n == 1
    (tmp_path / "xs").mkdir()
    (tmp_path / "xs" / "lshift.sch").write_text(bad)
    v = schematic.views("lshift", tmp_path / "xs", tmp_path / "views")
    assert [d.W for d in v["devices"] if d.name == "MN1"] == [pytest.approx(8e-6)]
    gds = built_cells["lshift"]["gds"]
    assert run_lvs(gds, v["cdl"], "lshift", tmp_path / "lvs")["result"] == "mismatch"
    assert run_netgen(gds, v["spice"], "lshift", tmp_path / "netgen")["result"] == "mismatch"


def _derived_cell(tmp_path, name, pattern, repl) -> Path:
    """A copy of cells/ with one edit in cells/<name>.py; returns the derived cell file."""
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells, ignore=shutil.ignore_patterns("__pycache__"))
    f = cells / f"{name}.py"
    text, n = re.subn(pattern, repl, f.read_text(), flags=re.M)
    assert n == 1, f"pattern {pattern!r} not found once in {name}.py"
    f.write_text(text)
    return f


def test_halved_pulldowns_in_cell_file_fail_lvs(tmp_path):
    """lshift built with its latch pull-downs halved (issue 7's example) against the unchanged schematic."""
    f = _derived_cell(tmp_path, "lshift", r'^(PD_N = dict\(model="sg13_hv_nmos", w=)8\.0', r"\g<1>4.0")
    b = build(f, tmp_path / "build")
    v = schematic.views("lshift", XSCHEM, tmp_path / "views")
    assert run_lvs(b["gds"], v["cdl"], "lshift", tmp_path / "lvs")["result"] == "mismatch"


@pytest.mark.skipif(not (XSCHEM / "rterm_rppd.sch").exists(), reason="xschem/rterm_rppd.sch not drawn yet")
def test_shortened_resistor_in_cell_file_fails_lvs(tmp_path):
    """rterm_rppd built for 30 ohm instead of its ~47 ohm (shorter resistor) against the unchanged schematic."""
    f = _derived_cell(tmp_path, "rterm_rppd", r"^R_OHM = .*$", "R_OHM = 30.0")
    b = build(f, tmp_path / "build")
    v = schematic.views("rterm_rppd", XSCHEM, tmp_path / "views")
    assert run_lvs(b["gds"], v["cdl"], "rterm_rppd", tmp_path / "lvs")["result"] == "mismatch"


def test_converter_taps_merge_and_units():
    """The converter's rules on a small netlist: a tap is a connection, W is w*m, units in um, unknown models fail."""
    c = schematic.parse(""".subckt t A B VSS
XM1 A B n1 n1 sg13_hv_nmos w=5u l=0.45u ng=2 m=2
XR1 n1 VSS ptap1 R=262.8 w=0.78e-6 l=0.78e-6
XR2 A B VSS rppd w=18e-6 l=3e-6 m=1 b=0
.ends
""")
    cdl = schematic.write(c, "cdl")
    assert "M1 A B VSS VSS sg13_hv_nmos W=10u L=0.45u ng=2 m=1" in cdl
    assert "R2 A B VSS rppd w=18u l=3u m=1" in cdl
    assert "ptap1" not in cdl
    with pytest.raises(schematic.SchematicError):
        schematic.parse(".subckt t A\nXV1 A 0 vsource dc=1\n.ends\n")


def test_converter_hierarchy(tmp_path):
    """A cell of cells (tests/cases/xschem/lshift_pair.sch: two xschem/lshift.sym instances): the called cell is
    written once with its devices, the top as X calls; a call without a definition is an error."""
    v = schematic.views("lshift_pair", ROOT / "tests" / "cases" / "xschem", tmp_path)
    cdl = v["cdl"].read_text()
    assert cdl.count(".SUBCKT lshift ") == 1
    body = cdl.split(".SUBCKT lshift ")[1].split(".ENDS")[0]
    assert len(re.findall(r"^M\S+ .* sg13_(?:hv|lv)_[np]mos W=", body, re.M)) == 14
    top = cdl.split(".SUBCKT lshift_pair ")[1].split(".ENDS")[0]
    assert len(re.findall(r"^X\S+ VDDIO VSSIO VDD VSS \S+ \S+ \S+ lshift$", top, re.M)) == 2
    assert cdl.index(".SUBCKT lshift ") < cdl.index(".SUBCKT lshift_pair ")
    with pytest.raises(schematic.SchematicError, match="no schematic definition"):
        schematic.parse(".subckt t A B\nx1 A B other\n.ends\n")


def test_converter_mim_capacitor():
    """cap_cmim (vm_slice's Miller capacitors) is written as the build and the kit LVS read it; m != 1 is refused."""
    c = schematic.parse(""".subckt t A B
XC1 A B cap_cmim w=30e-6 l=24e-6 m=1
.ends
""")
    assert "C1 A B cap_cmim w=30u l=24u m=1" in schematic.write(c, "cdl")
    assert "XC1 A B cap_cmim w=30u l=24u m=1" in schematic.write(c, "spice")
    with pytest.raises(schematic.SchematicError):
        schematic.parse(".subckt t A B\nXC1 A B cap_cmim w=30e-6 l=24e-6 m=2\n.ends\n")
