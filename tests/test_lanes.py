"""The two lanes (cells of cells): vm_driver and hybrid_tx are built from INSTANCES of the slot cells, their
netlists are hierarchical, and hybrid_tx's matched A fan-out passes the skew deck while a planted detour fails it."""
import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from asdrvck import tech
from asdrvck.skew import DEFAULT_THRESHOLD_PS, analyse
from conftest import CELLS, ROOT, cli

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import fault_skew_detour as detour  # noqa: E402

# cell -> the subcells it must instance, with counts (the cell files' slot plans)
LANES = {
    "vm_driver": {"vm_ea_p": 2, "vm_ea": 2, "vm_slice": 2, "vm_fb": 1, "rterm_rppd": 1},
    "hybrid_tx": {"vm_ea_p": 2, "vm_ea": 2, "vm_slice": 2, "vm_fb_in": 1, "rterm_rppd": 1, "hyb_isrc": 1},
}
PAIR = "A:vm_in,A:isrc_in"


@pytest.mark.parametrize("lane", LANES)
def test_lane_instances_its_slot_cells(built_cells, lane):
    ly = kdb.Layout()
    ly.read(str(built_cells[lane]["gds"]))
    top = ly.cell(lane)
    counts = {}
    for inst in top.each_inst():
        counts[inst.cell.name] = counts.get(inst.cell.name, 0) + 1
    for sub, n in LANES[lane].items():
        assert counts.get(sub) == n, (sub, counts)
    # no flattened copy: the top cell itself holds no device layer, only routing, pins, labels and, at its two
    # outer edges, the strips that continue the kit pads' guard rings (Activ within EDGE_RING_W of the edge)
    for layer in ("GatPoly", "Cont", "PolyRes"):
        assert top.shapes(ly.layer(*tech.layer(layer))).is_empty(), f"{layer} drawn in the {lane} top cell"
    sys.path.insert(0, str(CELLS))
    import template as T
    w = top.dbbox().width()
    for sh in top.shapes(ly.layer(*tech.layer("Activ"))).each():
        b = sh.dbbox()
        assert b.right <= T.EDGE_RING_W + 1e-6 or b.left >= w - T.EDGE_RING_W - 1e-6, \
            f"Activ drawn in the {lane} top cell away from its edges: {b}"
    # the instanced cell is the slot cell as built on its own (same device count on Activ x GatPoly)
    for sub in LANES[lane]:
        if sub.startswith("vm_fb"):
            continue
        own = kdb.Layout()
        own.read(str(built_cells[sub]["gds"]))
        gates = [kdb.Region(c.begin_shapes_rec(l.layer(*tech.layer("GatPoly")))) &
                 kdb.Region(c.begin_shapes_rec(l.layer(*tech.layer("Activ"))))
                 for l, c in ((own, own.cell(sub)), (ly, ly.cell(sub)))]
        assert gates[0].count() == gates[1].count() and gates[0].area() == gates[1].area(), sub


@pytest.mark.parametrize("lane", LANES)
def test_lane_netlists_are_hierarchical(built_cells, lane):
    for ext in ("cdl", "spice"):
        text = built_cells[lane][ext].read_text()
        subckts = re.findall(r"^\.subckt (\S+)", text, re.M | re.I)
        assert subckts[-1] == lane and set(LANES[lane]) <= set(subckts), subckts
        top = text[text.lower().rindex(f".subckt {lane}"):]
        calls = re.findall(r"^X\S+ .* (\S+)$", top, re.M)
        for sub, n in LANES[lane].items():
            assert calls.count(sub) == n, (ext, sub, calls)
        assert not re.search(r"^[MR]", top, re.M), "devices in the lane's own subcircuit"


def test_lane_lef_is_n_slots(built_cells):
    sys.path.insert(0, str(CELLS))
    import template as T
    # vm_driver: 8 driver slots + the two bond-pad slots vm_pad (PADP, PADN: pad pins and kit ESD); hybrid_tx: 9
    for lane, n in (("vm_driver", 10), ("hybrid_tx", 9)):
        text = built_cells[lane]["lef"].read_text()
        assert f"SIZE {n * T.WIDTH:g} BY {T.HEIGHT:g} ;" in text


def test_hybrid_skew_matched_paths(built_cells):
    gds = built_cells["hybrid_tx"]["gds"]
    _, results = analyse(str(gds), "hybrid_tx", [PAIR])
    (a, b, mism), = results
    assert a is not None and b is not None
    # drawn to be matched: same Metal1 and Metal2 length, same via count on both branches
    assert a.lengths() == pytest.approx(b.lengths(), abs=0.01)
    assert a.total("vias") == b.total("vias")
    assert mism <= DEFAULT_THRESHOLD_PS
    r = cli("skew", gds, "--pair", PAIR)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "A:vm_in" in r.stdout and "A:isrc_in" in r.stdout


def test_hybrid_skew_catches_a_detour(built_cells, tmp_path):
    bad = detour.derive(built_cells["hybrid_tx"], tmp_path)
    out = tmp_path / "detour.lyrdb"
    r = cli("skew", bad, "--pair", PAIR, "-o", out)
    assert r.returncode == 1, r.stdout + r.stderr
    import klayout.rdb as rdb
    from asdrvck.markers import markers
    db = rdb.ReportDatabase("")
    db.load(str(out))
    hits = [(cat, text, geoms) for cat, text, geoms in markers(db) if cat == "delay_mismatch"]
    assert hits, list(markers(db))
    p = kdb.DPoint(*detour.EXPECT["at"])
    boxes = [g.box() if g.is_box() else g.polygon().bbox() for _, _, geoms in hits for g in geoms
             if g.is_box() or g.is_polygon()]
    assert any(b.contains(p) for b in boxes), "the mismatch marker does not cover the detour"
    assert all(w in hits[0][1] for w in detour.EXPECT["words"]), hits[0][1]


@pytest.mark.parametrize("body,needle", [
    ("def define(c):\n    c.place('rterm_rppd', 0, nets={'XX': 'a'})\n", "rterm_rppd has no port(s) XX"),
    ("def define(c):\n    c.place('no_such_cell', 0)\n", "no_such_cell.py not found"),
    ("def define(c):\n    c.slots(2)\n    c.place('rterm_rppd', 0, name='R')\n    c.place('rterm_rppd', 80, name='R')\n",
     "two instances named R"),
])
def test_place_bad_input_is_one_line(tmp_path, body, needle):
    for f in ("template.py", "rterm_rppd.py", "_rterm.py"):
        (tmp_path / f).write_text((CELLS / f).read_text())
    cell = tmp_path / "lane_bad.py"
    cell.write_text(body)
    r = cli("build", cell, "-o", tmp_path / "out")
    assert r.returncode == 2, r.stdout + r.stderr
    assert needle in r.stderr and len(r.stderr.strip().splitlines()) == 1, r.stderr
    assert not (tmp_path / "out" / "lane_bad.gds").exists()


def _fb_slot(tmp_path):
    """vm_fb (the lane's feedback/V_C slot, drawn by cells/vm_driver.py) built on its own."""
    sys.path.insert(0, str(CELLS))
    import template
    import vm_driver
    from asdrvck.build import _make_cell
    c = _make_cell("vm_fb", template, vm_driver.define_fb, CELLS)
    gds = tmp_path / "vm_fb.gds"
    c.layout.write(str(gds))
    return gds


def test_fb_slot_matches_its_schematic_and_a_wrong_r_fails(tmp_path):
    """xschem/vm_fb.sch is the slot's LVS reference (for the lanes' hierarchical schematics); R_A drawn 3.7 um
    (500 ohm) instead of 7.45 um in the schematic must fail."""
    from asdrvck import schematic
    from asdrvck.signoff import run_lvs
    xs = ROOT / "xschem"
    gds = _fb_slot(tmp_path)
    v = schematic.views("vm_fb", xs, tmp_path / "views")
    assert run_lvs(gds, v["cdl"], "vm_fb", tmp_path / "lvs")["result"] == "match"
    bad, n = re.subn(r"(\{name=RA w=2u l=)7\.45u", r"\g<1>3.7u", (xs / "vm_fb.sch").read_text())
    assert n == 1
    (tmp_path / "xs").mkdir()
    (tmp_path / "xs" / "vm_fb.sch").write_text(bad)
    v = schematic.views("vm_fb", tmp_path / "xs", tmp_path / "views_bad")
    assert run_lvs(gds, v["cdl"], "vm_fb", tmp_path / "lvs_bad")["result"] == "mismatch"
