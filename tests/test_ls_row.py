"""Core-row level shifters (issue 8.2): ls_up / ls_dn switch at tt with output levels within 10 % of their rails,
and each is kit-DRC clean in a block of kit sg13g2_stdcell cells: kit cells left and right of ours in both rows of
its double height, and full rows of kit cells above (R0, sharing our top VSS rail) and below (MX, sharing our
bottom VSS rail), as a placer flips rows; its Metal1 rails continuous with the kit cells' rails. The rows above and
below are what a routed block showed faults with (reports/rowblock.md: CntB from tap contacts off the kit's
site-centre phase, NW.f from ls_up's VDDIO well 0.12 um higher): both planted on copies of the built GDS are found."""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from asdrvck import tech
from asdrvck.build import build
from asdrvck.signoff import run_drc
from conftest import CELLS, pdk

sys.path.insert(0, str(CELLS))
import _template_core as TC  # noqa: E402

CELLS_LS = ("ls_up", "ls_dn")
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
# kit cells left and right of ours: (lower row R0, upper row MX)
LEFT = ("sg13g2_inv_1", "sg13g2_buf_1")
RIGHT = ("sg13g2_nand2_1", "sg13g2_inv_1")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("lsrow")
    return out, {c: build(CELLS / f"{c}.py", out) for c in CELLS_LS}


# full kit rows above and below ours: these cells in turn, then sg13g2_fill_1 up to the row's width (every kit cell
# puts tap contacts on the site centres and a tie from 0.15 below its rail, so every x of ours meets one)
ABOVE = ("sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_fill_2", "sg13g2_xor2_1", "sg13g2_decap_4", "sg13g2_tiehi")
BELOW = ("sg13g2_buf_1", "sg13g2_a21oi_1", "sg13g2_dlygate4sd3_1", "sg13g2_nor2_1", "sg13g2_fill_2",
         "sg13g2_dfrbp_1")


def _kit_row(ly, top, names, y, mirror, width, x_end):
    """Kit cells from x = 0 to x_end in one row at rail y (R0 above y, MX below it)."""
    x, k = 0.0, 0
    while x < x_end - 1e-6:
        name = names[k % len(names)]
        if x + width(name) > x_end + 1e-6:
            name = "sg13g2_fill_1"
        t = kdb.DTrans(kdb.DTrans.M0, x, y) if mirror else kdb.DTrans(x, y)
        top.insert(kdb.DCellInstArray(ly.cell(name).cell_index(), t))
        x, k = round(x + width(name), 4), k + 1


def row_gds(cell: str, gds, out_dir, tag="", above_below=True):
    """A block of kit stdcells (read in place from the kit GDS) around `cell`: left and right of it in both of its
    rows, the lower row as placed (R0), the upper row mirrored about its rail (MX); with `above_below` a full kit
    row above (R0 on our top VSS rail) and below (MX on our bottom VSS rail). Returns (path, top, span, ly, top)."""
    ly = kdb.Layout()
    ly.read(str(tech.kit_path(STDCELL_GDS)))
    ly.read(str(gds))
    dbu = ly.dbu
    rh = TC.ROW_HEIGHT
    ours = ly.cell(cell)
    bnd = kdb.Region(ours.begin_shapes_rec(ly.layer(*tech.layer("prBoundary.boundary")))).bbox().to_dtype(dbu)
    width = lambda n: kdb.Region(ly.cell(n).begin_shapes_rec(
        ly.layer(*tech.layer("prBoundary.boundary")))).bbox().to_dtype(dbu).width()
    top = ly.create_cell(f"row_{cell}{tag}")
    x0 = max(width(n) for n in LEFT)
    top.insert(kdb.DCellInstArray(ours.cell_index(), kdb.DTrans(x0, 0)))
    for k, (ln, rn) in enumerate(zip(LEFT, RIGHT)):
        mirror = k == 1
        for name, x in ((ln, x0 - width(ln)), (rn, x0 + bnd.width())):
            t = kdb.DTrans(kdb.DTrans.M0, x, 2 * rh) if mirror else kdb.DTrans(x, 0)
            top.insert(kdb.DCellInstArray(ly.cell(name).cell_index(), t))
    if above_below:
        x_end = x0 + bnd.width() + max(width(n) for n in RIGHT)
        _kit_row(ly, top, ABOVE, 2 * rh, False, width, x_end)
        _kit_row(ly, top, BELOW, 0.0, True, width, x_end)
    path = out_dir / f"row_{cell}{tag}.gds"
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(path), opt)
    # the x span over which every rail must be one Metal1 band: from inside the left kit cells to inside the right
    span = (x0 - min(width(n) for n in LEFT) + 0.1, x0 + bnd.width() + min(width(n) for n in RIGHT) - 0.1)
    return path, top.name, span, ly, top


@pytest.fixture(scope="module")
def rows(built):
    out, res = built

    def one(cell):
        path, top, span, ly, topcell = row_gds(cell, res[cell]["gds"], out)
        return cell, (run_drc(path, top, out / f"drc_{top}"), span, ly, topcell)

    with ThreadPoolExecutor(2) as ex:
        return dict(ex.map(one, CELLS_LS))


@pytest.mark.parametrize("cell", CELLS_LS)
def test_kit_drc_clean_in_a_row_of_kit_stdcells(rows, cell):
    drc = rows[cell][0]
    assert drc["markers"] == 0, drc["rules"]


@pytest.mark.parametrize("cell", CELLS_LS)
def test_rails_continue_through_the_row(rows, cell):
    """VSS at y = 0 and y = 7.56, VDD at y = 3.78 (and the kit rows' VDD at -3.78 and 11.34): each one Metal1 band
    from the left kit cell through ours to the right kit cell (at least the lower-row span)."""
    _, span, ly, top = rows[cell]
    m1 = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer("Metal1")))).merged()
    for y in (-TC.ROW_HEIGHT, 0.0, TC.ROW_HEIGHT, TC.HEIGHT, TC.HEIGHT + TC.ROW_HEIGHT):
        probe = kdb.Region(kdb.DBox(span[0], y - 0.15, span[1], y + 0.15).to_itype(ly.dbu))
        assert (probe - m1).is_empty(), f"Metal1 rail at y = {y} is broken between x = {span[0]:g} and {span[1]:g}"


# ---------------------------------------------------------------------------------------------- planted faults

def _rail_contacts(ly, top):
    """Cont shapes of the top cell (ours, not the devices') on a rail: centre within 0.2 um of y = k * row height."""
    rh, out = TC.ROW_HEIGHT, []
    for sh in top.shapes(ly.layer(*tech.layer("Cont"))).each():
        c = sh.dbbox().center()
        if abs(c.y / rh - round(c.y / rh)) * rh < 0.2:
            out.append(sh)
    return out


def plant(gds, cell, fault, out_dir):
    """A copy of the built GDS with a fault the rows above and below showed in a routed block (reports/rowblock.md):
    'taps': every rail tap contact 0.07 um off the kit's site-centre phase (the old _rowcell.row_tap, each moved the
    way its tap Activ still encloses it by Cnt.c); 'well': the VDDIO NWell island 0.12 um higher (a copy of it moved
    up 0.12 um added, as ls_up before 2733d5d). Returns the path."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    dbu = ly.dbu
    if fault == "taps":
        act = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer("Activ")))).merged()
        enc = round(tech.rule("Cnt_c") / dbu)
        moved = 0
        for sh in _rail_contacts(ly, top):
            for dx in (70, -70):
                b = sh.box.moved(dx, 0)
                if (kdb.Region(b.enlarged(enc, enc)) - act).is_empty():
                    sh.box = b
                    moved += 1
                    break
        assert moved >= 4, f"{cell}: only {moved} rail contacts could be moved"
    elif fault == "well":
        nw = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer("NWell")))).merged()
        # the island: the NWell that ends highest below the top rail (ls_up's VDDIO island, top at 7.17)
        cand = [p for p in nw.each() if p.bbox().top < round(TC.HEIGHT / dbu) - 200]
        isl = max(cand, key=lambda p: p.bbox().top)
        top.shapes(ly.layer(*tech.layer("NWell"))).insert(isl.moved(0, round(0.12 / dbu)))
    path = out_dir / f"{cell}_{fault}.gds"
    ly.write(str(path))
    return path


PLANTED = [("ls_up", "taps", ("CntB.a1", "CntB.b")), ("ls_up", "well", ("NW.f",)), ("ls_dn", "taps", ("CntB.a1", "CntB.b"))]


@pytest.fixture(scope="module")
def planted_rows(built):
    out, res = built
    d = out / "planted"
    d.mkdir(exist_ok=True)

    def one(pf):
        cell, fault, _ = pf
        path, top, *_ = row_gds(cell, plant(res[cell]["gds"], cell, fault, d), d, tag=f"_{fault}")
        return (cell, fault), run_drc(path, top, d / f"drc_{top}")

    with ThreadPoolExecutor(2) as ex:
        return dict(ex.map(one, PLANTED))


@pytest.mark.parametrize("cell,fault,rules", PLANTED, ids=[f"{c}-{f}" for c, f, _ in PLANTED])
def test_planted_row_fault_is_found(planted_rows, cell, fault, rules):
    """The kit DRC of the block around a faulty copy has markers of the rule the routed block showed."""
    found = planted_rows[(cell, fault)]["rules"]
    assert any(r in found for r in rules), found


# ---------------------------------------------------------------------------------------------- switching

DECK = """* {cell} functional transient, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include {spice}
VD VDD 0 1.2
VIO VDDIO 0 3.3
VIN A 0 PULSE(0 {vin} 1n 50p 50p 5n 10n)
X1 {ports} {cell}
CL X 0 10f
.tran 10p 11n
.meas tran xlo0 FIND v(X) AT=0.9n
.meas tran xhi FIND v(X) AT=5.5n
.meas tran xlo FIND v(X) AT=10.5n
.control
run
.endc
.end
"""


@pytest.mark.parametrize("cell,vin,vout", [("ls_up", 1.2, 3.3), ("ls_dn", 3.3, 1.2)])
def test_switches_with_full_output_levels(built, tmp_path, cell, vin, vout):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice not on PATH")
    _, res = built
    spice = res[cell]["spice"]
    ports = re.search(rf"^\.subckt {cell} (.*)$", spice.read_text(), re.M | re.I).group(1).split()
    shutil.copy(pdk() / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "t.sp").write_text(DECK.format(cell=cell, spice=spice, vin=vin,
                                               ports=" ".join({"VSS": "0"}.get(p, p) for p in ports)))
    env = dict(os.environ, PDK_ROOT=str(pdk().parent), PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, env=env, timeout=600)
    meas = {k: float(v) for k, v in re.findall(r"^(x\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    assert set(meas) == {"xlo0", "xhi", "xlo"}, r.stdout[-2000:] + r.stderr[-2000:]
    for k in ("xhi",):
        assert meas[k] >= 0.9 * vout, (k, meas)
    for k in ("xlo0", "xlo"):
        assert meas[k] <= 0.1 * vout, (k, meas)
