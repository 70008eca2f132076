"""Views agree (issue 7 section 4), asdrvck/views_check.py: committed LEF = rebuilt LEF, LEF pins on their metal in
the GDS and every GDS pin in the LEF, the same pin names in LEF, Verilog, schematic and Liberty, and every GDS shape
on a routing or cut layer under a LEF OBS or a PIN of its own net (issue 8, reports/rowblock.md), per cell."""
from __future__ import annotations

import re

import klayout.db as kdb
import pytest

from asdrvck import tech, views_check as vc
from asdrvck.build import METAL_STACK, METALS, _cut_rules, _cut_spacings
from conftest import ROOT, SIGNOFF_CELLS
from test_schematics import SCHEMATICS_PENDING


@pytest.fixture(scope="module")
def lefgds(built_cells):
    return {c: vc.lef_vs_gds(b["gds"], b["lef"], c) for c, b in built_cells.items()}


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_committed_lef_is_the_rebuilt_lef(built_cells, name):
    """Byte for byte: the build writes no date or version into the LEF, so nothing is normalised."""
    assert vc.lef_regen(ROOT / "lef" / f"{name}.lef", built_cells[name]["lef"]) == []


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_built_lef_pins_lie_on_their_gds_nets(lefgds, name):
    assert lefgds[name] == []


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_committed_lef_pins_lie_on_their_gds_nets(built_cells, name):
    lef = ROOT / "lef" / f"{name}.lef"
    if not lef.exists():
        pytest.fail(f"lef/{name}.lef missing")
    assert vc.lef_vs_gds(built_cells[name]["gds"], lef, name) == []


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_pins_agree_across_views(name):
    """Liberty pins = Verilog ports = LEF pins = schematic ports, for every view the cell has; a missing LEF,
    Verilog module or schematic (unless in SCHEMATICS_PENDING) fails."""
    cv = vc.check_ports(name, ROOT, excuse_schematic=name in SCHEMATICS_PENDING)
    assert cv.findings == [], cv.views


CUTS = tuple(l for l in METAL_STACK if l not in METALS)


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_lef_covers_every_gds_metal(built_cells, name):
    """A router sees every Metal1..TopMetal2 shape of the cell: under an OBS, or a PIN of the shape's own net."""
    b = built_cells[name]
    assert vc.lef_covers_gds(b["gds"], b["lef"], name, layers=METALS) == []


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_lef_covers_every_gds_cut(built_cells, name):
    """A router sees every Via1..TopVia2 cut of the cell (an OBS on the cut layer, or a PIN of its net)."""
    b = built_cells[name]
    assert vc.lef_covers_gds(b["gds"], b["lef"], name, layers=CUTS) == []


def _lef_obs(text: str, layer: str) -> kdb.Region:
    r = kdb.Region()
    for block in re.findall(rf"^    LAYER {layer} ;\n((?:      RECT .*\n)+)", text.split("\n  OBS\n", 1)[1], re.M):
        for x1, y1, x2, y2 in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", block):
            r.insert(kdb.DBox(float(x1), float(y1), float(x2), float(y2)).to_itype(0.001))
    return r.merged()


def _hidden_via_positions(gds, lef_text: str, name: str) -> list[str]:
    """Places inside a cut layer's LEF OBS where a router's cut (the kit's cut size) would keep the tech LEF's
    smallest SPACING to every drawn cut: positions the OBS hides from the router for no reason."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    found = []
    for cut in CUTS:
        drawn = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.layer(cut)))).merged()
        w = _cut_rules(cut)[0]                                               # cut size, kit DRC rules
        free = _lef_obs(lef_text, cut) - drawn.sized(round(min(_cut_spacings(cut)) / 0.001))   # tech LEF
        fits = free.sized(-(round(w / 0.001) // 2 - 1))
        if not fits.is_empty():
            found.append(f"{cut} {fits.bbox().to_dtype(0.001)}")
    return found


@pytest.mark.parametrize("name", SIGNOFF_CELLS)
def test_cut_obs_hides_no_legal_via(built_cells, name):
    """The cut OBS closes the gaps inside a cut array into one rect, and nothing wider."""
    b = built_cells[name]
    assert _hidden_via_positions(b["gds"], b["lef"].read_text(), name) == []


def test_every_liberty_cell_is_a_shipped_cell():
    assert vc.liberty_extra_cells(SIGNOFF_CELLS) == []


# ---- the checks can fail

def _moved_pin_lef(lef_text: str, pin: str, dx: float) -> tuple[str, tuple]:
    """The LEF text with the first RECT of PIN moved dx um in x; returns (text, new rect)."""
    m = re.search(rf"^  PIN {pin}\n.*?^(\s+RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", lef_text, re.M | re.S)
    x1, y1, x2, y2 = (float(m.group(i)) for i in range(2, 6))
    new = (x1 + dx, y1, x2 + dx, y2)
    line = f"{m.group(1)}{new[0]:.3f} {y1:.3f} {new[2]:.3f} {y2:.3f} ;"
    return lef_text[:m.start(1)] + line + lef_text[m.end():], new


def test_lef_pin_moved_4p8um_fails(built_cells, tmp_path):
    """Issue 7's example: lvds_tx's DP pin moved 4.8 um (ten Metal2 tracks) off its metal."""
    b = built_cells["lvds_tx"]
    text, new = _moved_pin_lef(b["lef"].read_text(), "DP", 4.8)
    bad = tmp_path / "lvds_tx.lef"
    bad.write_text(text)
    f = vc.lef_vs_gds(b["gds"], bad, "lvds_tx")
    assert any(s.startswith(f"LEF pin DP Metal2 ({new[0]:.3f},") for s in f), f
    assert any(s.startswith("GDS pin DP Metal2.pin") for s in f), f
    assert vc.lef_regen(ROOT / "lef" / "lvds_tx.lef", bad) != []


def test_gds_pin_missing_from_lef_fails(built_cells, tmp_path):
    b = built_cells["lshift"]
    text = re.sub(r"^  PIN OUTB\n.*?^  END OUTB\n", "", b["lef"].read_text(), flags=re.M | re.S)
    bad = tmp_path / "lshift.lef"
    bad.write_text(text)
    f = vc.lef_vs_gds(b["gds"], bad, "lshift")
    assert [s for s in f if s.startswith("GDS pin OUTB Metal2.pin")], f


def test_port_mismatch_is_found(tmp_path):
    """A copy of the views where the Verilog model of lshift lost OUTB and its schematic symbol renamed IN."""
    for d in ("lef", "verilog", "xschem", "lib"):
        (tmp_path / d).mkdir()
    (tmp_path / "lef" / "lshift.lef").write_text((ROOT / "lef" / "lshift.lef").read_text())
    v = (ROOT / "verilog" / "asdrvck.v").read_text()
    v2, n = re.subn(r"(module lshift \(.*?)IN, OUT, OUTB\);", r"\1IN, OUT);", v, count=1, flags=re.S)
    assert n == 1
    (tmp_path / "verilog" / "asdrvck.v").write_text(v2)
    s = (ROOT / "xschem" / "lshift.sym").read_text()
    s2, n = re.subn(r"\{name=IN ", "{name=IN1 ", s)
    assert n == 1
    (tmp_path / "xschem" / "lshift.sym").write_text(s2)
    (tmp_path / "xschem" / "lshift.sch").write_text((ROOT / "xschem" / "lshift.sch").read_text())
    cv = vc.check_ports("lshift", tmp_path)
    text = "\n".join(t for _, t in cv.findings)
    assert "verilog pins differ from LEF" in text and "'OUTB'" in text
    assert "schematic.sym pins differ from LEF" in text and "'IN1'" in text
    assert "schematic.sch" not in text


def test_liberty_reader_and_area(tmp_path):
    """A Liberty cell with a pin the LEF lacks and the wrong area is reported (a Liberty written here)."""
    for d in ("lef", "verilog", "xschem", "lib"):
        (tmp_path / d).mkdir()
    (tmp_path / "lef" / "lshift.lef").write_text((ROOT / "lef" / "lshift.lef").read_text())
    pins = " ".join(f"pin ({p}) {{ direction : input ; }}" for p in ("IN", "OUT", "OUTB", "EXTRA"))
    pg = " ".join(f"pg_pin ({p}) {{ pg_type : primary_power ; }}" for p in ("VDDIO", "VSSIO", "VDD", "VSS"))
    (tmp_path / "lib" / "x.lib").write_text(f"library (x) {{\n cell (lshift) {{\n  area : 1000;\n {pg} {pins} }}\n}}\n")
    cv = vc.check_ports("lshift", tmp_path, excuse_schematic=True)
    text = "\n".join(t for _, t in cv.findings)
    assert "liberty:x.lib pins differ from LEF: only in liberty:x.lib ['EXTRA']" in text
    assert "area 1000.0 is not the LEF SIZE area 14400" in text


@pytest.mark.parametrize("layer", ["Metal2", "Via1"])
def test_lef_obs_rect_removed_is_found(built_cells, tmp_path, layer):
    """A copy of ls_up's LEF with its first OBS rect on `layer` removed: that shape is reported, nothing else."""
    layers = METALS if layer.startswith("Metal") else CUTS
    b = built_cells["ls_up"]
    text = b["lef"].read_text()
    m = re.search(rf"^  OBS\n.*?^    LAYER {layer} ;\n(\s+RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;\n)", text,
                  re.M | re.S)
    assert m, f"ls_up's LEF has no {layer} OBS"
    bad = tmp_path / "ls_up.lef"
    bad.write_text(text[:m.start(1)] + text[m.end(1):])
    x1, y1, x2, y2 = (float(m.group(i)) for i in range(2, 6))
    f = vc.lef_covers_gds(b["gds"], bad, "ls_up", layers=layers)
    assert f == [f"GDS {layer} ({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f}) is under no LEF rect on {layer} "
                 "(neither a PIN nor an OBS)"], f
    assert vc.lef_covers_gds(b["gds"], b["lef"], "ls_up", layers=layers) == []


def test_lef_pin_over_another_net_is_found(built_cells, tmp_path):
    """A copy of ls_up's LEF with the names of pins A and X swapped: each pin lies over the other net's Metal2."""
    b = built_cells["ls_up"]
    text = b["lef"].read_text()
    swapped = re.sub(r"^(  (?:PIN|END) )(A|X)$", lambda m: m.group(1) + {"A": "X", "X": "A"}[m.group(2)], text,
                     flags=re.M)
    assert swapped != text
    bad = tmp_path / "ls_up.lef"
    bad.write_text(swapped)
    f = vc.lef_covers_gds(b["gds"], bad, "ls_up", layers=METALS)
    assert any(s.startswith("LEF pin A Metal2") and "of net X at" in s for s in f), f
    assert any(s.startswith("LEF pin X Metal2") and "of net A at" in s for s in f), f


def test_cut_obs_over_free_room_is_found(built_cells):
    """A LEF whose Via1 OBS is one rect over the whole of ls_up (a lazy bounding box) hides legal via positions."""
    b = built_cells["ls_up"]
    text = b["lef"].read_text()
    w, h = (float(v) for v in re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    lazy = re.sub(r"^(    LAYER Via1 ;\n)(?:      RECT .*\n)+", rf"\g<1>      RECT 0 0 {w} {h} ;\n", text, flags=re.M)
    assert lazy != text
    assert [s for s in _hidden_via_positions(b["gds"], lazy, "ls_up") if s.startswith("Via1 ")], "not found"
    assert _hidden_via_positions(b["gds"], text, "ls_up") == []
