"""Current-density deck: the limit table against the kit's PDF and tech LEF, the flow model on a drawn NMOS with a
strap of known width and a known number of contacts, the shipped cells at their bench currents, the kit's output
pad, bad input. (The planted faults tests/cases/fault_density_*.py run in tests/test_faults.py.)"""
import csv

import klayout.db as kdb
import pytest

from asdrvck import check_density
from conftest import ROOT
from asdrvck.cli import main
from asdrvck.density import TABLE, analyse, lef_dc_density, limits, read_spec, read_table, spec_pdf
from asdrvck.markers import InputError, counts, markers
from asdrvck.tech import PAD_GDS, PAD_LEF, kit_path, layer


# ------------------------------------------------------------------------------------------------ the table

def test_table_is_the_pdf():
    """asdrvck/data/jmax.csv is what `make density-table` reads from the kit's process spec, row for row."""
    if not spec_pdf().is_file():
        pytest.skip(f"kit process spec not installed: {spec_pdf()}")
    fresh = [{k: str(v) for k, v in r.items()} for r in read_spec()]
    assert fresh == read_table()
    names = {r["name"] for r in fresh}
    # every row the issue lists is there, with a page
    for n in ("JMAXM1", "JMAXM2", "JMAXM5", "JMAXM6", "JMAXM7", "JMAXCNT", "JMAXVIA1", "JMAXVIA4",
              "JMAXTVIA1", "JMAXTVIA2", "IMRPPD", "IMRHIGH"):
        assert n in names, n
    assert all(int(r["page"]) > 0 for r in fresh)


def test_table_agrees_with_tech_lef():
    """Every DCCURRENTDENSITY of the kit's tech LEF equals the spec's JMAX row of that layer."""
    lim = limits()
    lef = lef_dc_density()
    assert len(lef) >= 13, lef              # Metal1..TopMetal2 and Via1..TopVia2
    for name, v in lef.items():
        ref = lim.j.get(name, lim.cut.get(name))
        assert ref is not None, f"LEF layer {name} has a current density but no row in {TABLE}"
        assert ref == pytest.approx(v), (name, ref, v)
    assert "Cont" not in lef and lim.cut["Cont"] > 0     # the contact limit is the spec's alone


def test_table_file_has_source():
    text = TABLE.read_text()
    assert "SG13G2_os_process_spec.pdf" in text.splitlines()[0]
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert {r["page"] for r in rows if r["kind"] == "metal"} != {""}


# ------------------------------------------------------------------------------------------------ the model

def make_nmos(path, strap_w=1.0, cont_rows=((34.8, 35.2),), cols=(7.42, 7.78)):
    """An lv NMOS (W 20, L 0.13) whose drain (Activ right of the gate) is contacted by Cont cuts at x in `cols`,
    y in `cont_rows`, under a Metal1 pad (x 7.2-8.0, y 30-40) from which a Metal1 strap `strap_w` wide (centred
    on y = 35) runs right to x = 30, where label D is. All of D's current must cross the strap and the cuts."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("nm")
    L = {n: ly.layer(*layer(n)) for n in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.text")}

    def box(n, *b):
        top.shapes(L[n]).insert(kdb.DBox(*b))
    box("Activ", 6.0, 20.0, 8.0, 40.0)
    box("GatPoly", 6.935, 19.5, 7.065, 40.5)
    box("Metal1", 7.2, 30.0, 8.0, 40.0)
    box("Metal1", 7.2, 35.0 - strap_w / 2, 30.0, 35.0 + strap_w / 2)
    for ys in cont_rows:
        for y in ys:
            for x in cols:
                box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    top.shapes(L["Metal1.text"]).insert(kdb.DText("D", kdb.DTrans(29.5, 35.0)))
    ly.write(str(path))
    return path


def _bb(v):
    return v.box() if v.is_box() else v.polygon().bbox()


def test_strap_width_sets_the_limit(tmp_path):
    p2 = make_nmos(tmp_path / "n2.gds", strap_w=1.0, cont_rows=((33.0, 33.4, 33.8, 34.2, 34.6, 35.0, 35.4, 35.8,
                                                                  36.2, 36.6, 37.0),))
    # 22 contacts (6.6 mA) and a 1 um Metal1 strap (JMAXM1 1 mA/um): the strap limits, at 1.00 mA
    db, res = analyse(p2, currents={"D": 0.9})
    assert counts(db).get("over_limit", 0) == 0 and res[0].flow == pytest.approx(0.9)
    db, res = analyse(p2, currents={"D": 1.2})
    (r,) = res
    assert r.group == "nmos" and r.width == pytest.approx(20.0)
    assert r.flow == pytest.approx(1.0, rel=1e-6)
    ms = [m for m in markers(db) if m[0] == "over_limit"]
    assert ms and all("Metal1 section 1.00 um wide" in t and "1.20 mA must cross" in t for _, t, _ in ms)
    # the marker sits on the strap (y 34.5-35.5), where it leaves the pad (x = 8, marked +-0.25 um)
    for _, _, g in ms:
        for v in g:
            b = _bb(v)
            assert 34.5 - 1e-6 <= b.bottom and b.top <= 35.5 + 1e-6 and b.left >= 7.7
    # 4 contacts (1.2 mA) on a 5 um strap (5 mA): the contacts limit
    p3 = make_nmos(tmp_path / "n3.gds", strap_w=5.0)
    db, res = analyse(p3, currents={"D": 1.3})
    assert res[0].flow == pytest.approx(1.2, rel=1e-6)
    ms = [m for m in markers(db) if m[0] == "over_limit"]
    assert len(ms) == 1 and "Cont section 4 cut(s)" in ms[0][1]
    boxes = [_bb(v) for v in ms[0][2]]
    assert len(boxes) == 4 and all(b.left > 7.3 and b.right < 7.9 for b in boxes)
    assert counts(analyse(p3, currents={"D": 1.1})[0]).get("over_limit", 0) == 0


def test_cli_exit_codes(tmp_path, capsys):
    p = make_nmos(tmp_path / "n.gds", strap_w=5.0)
    assert main(["density", str(p), "--current", "D=1.0", "-o", str(tmp_path / "a.lyrdb")]) == 0
    assert main(["density", str(p), "--current", "D=2.0", "-o", str(tmp_path / "b.lyrdb")]) == 1
    assert "over_limit" in (tmp_path / "b.lyrdb").read_text()
    txt = tmp_path / "x.gds"
    txt.write_text("no layout\n")
    for argv in ([str(p)], [str(p), "--current", "D"], [str(p), "--current", "D=-1"],
                 [str(p), "--current", "D=abc"], [str(p), "--current", "nosuch=1"],
                 [str(p), "--current", "D=1@"], [str(p), "--current", "D=1@nosuch"],
                 [str(p), "--current", "D=1", "--current", "D=2"],
                 ["/nonexistent.gds", "--current", "D=1"], [str(txt), "--current", "D=1"],
                 [str(p), "--current", "D=1", "--lef", "/nonexistent.lef"]):
        capsys.readouterr()
        rc = main(["density", *argv, "-o", str(tmp_path / "c.lyrdb")])
        err = capsys.readouterr().err
        assert rc == 2, argv
        assert "Traceback" not in err and len(err.strip().splitlines()) == 1, (argv, err)


# ------------------------------------------------------------------------------------------------ the cells

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """vm_slice, hyb_isrc, rterm_rppd built from source (only these: a broken cell elsewhere does not stop these)."""
    from pathlib import Path

    from asdrvck.build import build
    cells = Path(__file__).resolve().parent.parent / "cells"
    out = tmp_path_factory.mktemp("density_build")
    return {n: build(cells / f"{n}.py", out) for n in ("vm_slice", "hyb_isrc", "rterm_rppd")}


def test_clean_cells_at_bench_currents(built):
    """vm_slice's supplies at the driver's 16.5 mA, hyb_isrc's X, Y and VSSIO at the nominal I_A = 25 mA (cell
    docstrings; at the extracted bench's 25.25 mA X is over: test_currents_from_extracted_operating_point)."""
    for cell, cur in (("vm_slice", {"VSSIO": 16.5, "VDDIO": 16.5}), ("hyb_isrc", {"X": 25, "Y": 25, "VSSIO": 25})):
        db, res = analyse(built[cell]["gds"], currents=cur)
        assert counts(db).get("over_limit", 0) == 0, (cell, [t for _, t, _ in markers(db)][:3])
        assert res and all(r.flow == pytest.approx(r.current) for r in res)
        assert {r.net for r in res} == set(cur)


def test_vm_slice_out_trunk(built):
    """vm_slice's OUT trunk: Metal2 8.5 um (cells/vm_slice.py; was 8 um = 16.0 mA, this deck's finding) and nothing
    runs beside it between the drain straps and the pin, so it carries 17.0 mA at the spec's 2 mA/um: the driver's
    16.5 mA passes, 17.5 mA is marked on the trunk and nowhere else."""
    gds = built["vm_slice"]["gds"]
    assert counts(check_density(gds, currents={"OUT": 16.5})).get("over_limit", 0) == 0
    db, res = analyse(gds, currents={"OUT": 17.5})
    by = {r.group: r for r in res}
    assert set(by) == {"nmos", "pmos"}
    # the PMOS is reached over the trunk alone (wherever the pin is); a group that fails carries the trunk's 17 mA
    assert by["pmos"].flow == pytest.approx(17.0)
    assert all(r.flow == pytest.approx(17.0) for r in res if r.cuts)
    ms = [m for m in markers(db) if m[0] == "over_limit"]
    assert ms
    for _, t, g in ms:
        assert "Metal2 section 8.50 um wide, limit 17.00 mA" in t
        for v in g:
            b = _bb(v)
            assert b.left >= 55.75 - 1e-6 and b.right <= 64.25 + 1e-6


def test_kit_pad_4ma():
    """The kit's 4 mA output pad at its rated current: the drivers hang on a 0.61 um Metal2 line (x 39.7-40.3)."""
    db, res = analyse(kit_path(PAD_GDS), "sg13g2_IOPadOut4mA", currents={"pad": 4.0}, lef=kit_path(PAD_LEF))
    by = {r.group: r for r in res}
    assert set(by) == {"nmos", "pmos"}
    assert by["nmos"].width == pytest.approx(8.8) and by["pmos"].width == pytest.approx(26.64)
    assert by["pmos"].flow == pytest.approx(1.22, abs=0.01)
    for _, t, g in markers(db):
        assert "Metal2" in t
        assert all(39.69 <= _bb(v).left and _bb(v).right <= 40.31 for v in g)


def test_resistor_body(built):
    """rterm_rppd: the rppd body (W from the extraction = the cell file's WIDTH_UM; IMRPPD 1.2 mA/um, spec p.11)
    takes 1.2 * W mA: just above fires, just below does not."""
    import re
    w = float(re.search(r"^WIDTH_UM = ([0-9.]+)", (ROOT / "cells" / "rterm_rppd.py").read_text(), re.M).group(1))
    limit = 1.2 * w
    gds = built["rterm_rppd"]["gds"]
    db, res = analyse(gds, currents={"PADP": limit + 0.4})
    (r,) = res
    assert r.group == "res" and r.width == pytest.approx(w, abs=0.01)
    (m,) = [m for m in markers(db) if m[0] == "resistor_body"]
    assert "rppd" in m[1] and f"{limit + 0.4:.3f} mA > limit {limit:.3f} mA" in m[1]
    b = _bb(m[2][0])
    assert b.width() > 1 and b.height() > 1
    db, _ = analyse(gds, currents={"PADP": limit - 0.1})
    assert counts(db).get("resistor_body", 0) == 0


def test_no_terminals(built):
    with pytest.raises(InputError, match="no MOS"):
        analyse(built["vm_slice"]["gds"], currents={"VDD": 1.0})


# ------------------------------------------------------------------------------------------------ bench currents

def _run_op(workdir, netlist, ascii=False):
    """tests/cases/density_hyb_op.spice on `netlist` in `workdir` -> op.raw."""
    import os
    import shutil
    import subprocess
    from pathlib import Path

    cases = Path(__file__).parent / "cases"
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_path("libs.tech/ngspice/.spiceinit"), workdir / ".spiceinit")
    shutil.copy(netlist, workdir / "hyb_isrc.net.spice")
    deck = (cases / "density_hyb_op.spice").read_text()
    if ascii:
        deck = deck.replace("write op.raw", "set filetype=ascii\nwrite op.raw")
    (workdir / "bench.spice").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=workdir, env=env, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0 and (workdir / "op.raw").is_file(), r.stdout[-2000:] + r.stderr[-2000:]
    return workdir / "op.raw"


def test_currents_from_extracted_operating_point(built, tmp_path):
    """hyb_isrc's I_A out of X at the bench's operating point (ngspice `op` on the Magic R+C extracted netlist),
    read from the raw file by the deck: the deck fires on X exactly when that current exceeds what X's drawn wiring
    carries (its 12.6 um Metal2 trunk, 25.20 mA), and VSSIO (the same current) passes."""
    from asdrvck.density import read_op
    from asdrvck.pex import extract
    gds = built["hyb_isrc"]["gds"]
    net = extract("hyb_isrc", tool="magic", build_dir=gds.parent, out_dir=tmp_path / "pex")
    raw = _run_op(tmp_path / "op", net)
    op = read_op(raw)
    ascii_op = read_op(_run_op(tmp_path / "op_ascii", net, ascii=True))
    assert ascii_op["i(vmx)"] == pytest.approx(op["i(vmx)"], rel=1e-9)
    ix, iy, iss = (abs(op[k]) * 1e3 for k in ("i(vmx)", "i(vmy)", "i(vms)"))
    assert ix > 20.0 and iy < 1e-3 and iss == pytest.approx(ix, rel=1e-3)     # A low: I_A out of X, into VSSIO
    db, res = analyse(gds, currents=["X=i(VMX)", "VSSIO=i(vms)"], op=raw)
    by = {r.net: r for r in res}
    assert by["X"].current == pytest.approx(ix) and by["VSSIO"].current == pytest.approx(iss)
    assert not by["VSSIO"].cuts
    cap = 25.2
    if ix > cap * (1 + 1e-6):
        assert by["X"].flow == pytest.approx(cap)
        ms = [t for c, t, _ in markers(db) if c == "over_limit"]
        assert ms and all(t.startswith("X -> nmos") and "Metal2 section 12.60 um wide" in t for t in ms)
    else:
        assert not by["X"].cuts
    with pytest.raises(InputError, match="needs --op"):
        analyse(gds, currents=["X=i(vmx)"])
    with pytest.raises(InputError, match="no i\\(nosuch\\)"):
        analyse(gds, currents=["X=i(nosuch)"], op=raw)
