"""Skew deck: a fan-out with equal branches (clean), the same with a Metal1/Metal2 detour (fault), the kit's
output pad, bad input."""
import klayout.db as kdb
import pytest

from asdrvck import check_skew
from asdrvck.cli import main
from asdrvck.markers import counts, markers
from asdrvck.skew import DEFAULT_THRESHOLD_PS, analyse
from asdrvck.tech import PAD_GDS, kit_path, layer

PAIR = "A:vm_in,A:isrc_in"
DETOUR = 500.0      # um out on Metal1 and back on Metal2


def bb(v) -> kdb.DBox:
    if v.is_box():
        return v.box()
    if v.is_polygon():
        return v.polygon().bbox()
    raise AssertionError(f"unexpected marker value {v}")


def make_fanout(path, detour=0.0):
    """Net A (Metal2 pad + Via1) -> Metal1 trunk -> two equal Metal1 branches (up to vm_in, down to isrc_in),
    each ending on the poly contact of a W=20/L=0.13 NMOS gate. `detour` re-routes the isrc_in branch
    out along Metal1 and back along Metal2 (two extra Via1)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("fanout")
    L = {n: ly.layer(*layer(n)) for n in ("Metal1", "Metal2", "Via1", "Cont", "Activ", "GatPoly",
                                           "Metal1.text", "Metal2.text")}

    def box(n, x1, y1, x2, y2):
        top.shapes(L[n]).insert(kdb.DBox(x1, y1, x2, y2))

    def via(n, x, y, h=0.1):
        box(n, x - h, y - h, x + h, y + h)

    box("Metal2", 0, -0.5, 1, 0.5)
    via("Via1", 0.8, 0)
    top.shapes(L["Metal2.text"]).insert(kdb.DText("A", kdb.DTrans(0.3, 0)))
    box("Metal1", 0.6, -0.2, 5.2, 0.2)                      # trunk
    for sgn, name in ((1, "vm_in"), (-1, "isrc_in")):
        # branch: vertical Metal1 to y = +-19, then over to the gate contact at x = 7
        if sgn < 0 and detour:
            X = 5.0 + detour
            box("Metal1", 4.8, -4.8, 5.2, 0.2)
            box("Metal1", 4.8, -5.1, X + 0.1, -4.8)         # out on Metal1 (0.3 wide)
            via("Via1", X, -4.95)
            box("Metal2", X - 0.15, -8.7, X + 0.15, -4.8)
            box("Metal2", 4.85, -8.7, X + 0.15, -8.4)      # back on Metal2 (0.3 wide)
            via("Via1", 5.0, -8.55)
            box("Metal1", 4.8, -19.2, 5.2, -8.4)
        else:
            y1, y2 = sorted((0.0, sgn * 19.2))
            box("Metal1", 4.8, y1, 5.2, y2)
        y = sgn * 19.0
        box("Metal1", 4.8, y - 0.2, 7.2, y + 0.2)
        via("Cont", 7.0, y, 0.08)
        box("GatPoly", 6.8, y - 0.2, 7.2, y + 0.2)           # poly landing pad
        ya, yb = sorted((sgn * 19.0, sgn * 40.5))
        box("GatPoly", 6.935, ya, 7.065, yb)                 # gate finger, L = 0.13
        ya, yb = sorted((sgn * 20.0, sgn * 40.0))
        box("Activ", 6.0, ya, 8.0, yb)                       # W = 20
        top.shapes(L["Metal1.text"]).insert(kdb.DText(name, kdb.DTrans(7.0, y)))
    # an unconnected labelled wire
    box("Metal1", 20, 0, 22, 0.4)
    top.shapes(L["Metal1.text"]).insert(kdb.DText("lonely", kdb.DTrans(21, 0.2)))
    ly.write(str(path))
    return path


def test_clean_fanout(tmp_path):
    p = make_fanout(tmp_path / "clean.gds")
    db, res = analyse(p, pairs=[PAIR])
    a, b, mism = res[0]
    assert counts(db).get("delay_mismatch", 0) == 0
    assert mism < 0.5
    # both branches end on a 20/0.13 NMOS gate: a real load, a real wire, one via from the pad
    for r in (a, b):
        assert r.n_stages == 0
        assert r.delay > 0 and r.total("r_path") > 0
        assert r.total("vias") == 1
        assert r.lengths()["Metal1"] > 20
        assert r.total("c_gate") > 0


def test_detour_fires(tmp_path):
    p = make_fanout(tmp_path / "detour.gds", detour=DETOUR)
    db, res = analyse(p, pairs=[PAIR])
    a, b, mism = res[0]
    assert counts(db).get("delay_mismatch", 0) == 1
    assert mism > DEFAULT_THRESHOLD_PS
    assert b.delay > a.delay                                    # isrc_in is the slow one
    assert b.lengths()["Metal2"] > DETOUR and b.lengths()["Metal1"] > DETOUR
    assert b.total("vias") == a.total("vias") + 2
    (cat, text, g), = [m for m in markers(db) if m[0] == "delay_mismatch"]
    assert "isrc_in" in text.split(" vs ")[0]
    boxes = [bb(v) for v in g]
    # markers sit on the slow path: its far end at x = 5 + DETOUR, none on the vm_in branch (y > 0.2)
    assert max(x.right for x in boxes) == pytest.approx(5.0 + DETOUR + 0.15, abs=0.01)
    assert all(x.bottom < 0.21 for x in boxes)
    # ... and end at the isrc_in label
    assert any(x.contains(kdb.DPoint(7.0, -19.0)) for x in boxes)
    assert min(x.bottom for x in boxes) == pytest.approx(-19.2, abs=0.01)


def test_no_path(tmp_path, capsys):
    p = make_fanout(tmp_path / "clean.gds")
    db, res = analyse(p, pairs=["A:vm_in,A:lonely"])
    assert res[0][1] is None and res[0][2] is None
    (cat, text, g), = [m for m in markers(db) if m[0] == "no_path"]
    assert "lonely" in text
    assert bb(g[0]).contains(kdb.DPoint(0.3, 0))       # marked at the source label
    assert main(["skew", str(p), "--pair", "A:vm_in,A:lonely"]) == 1
    assert "no path" in capsys.readouterr().out


def test_threshold_respected(tmp_path):
    p = make_fanout(tmp_path / "detour.gds", detour=DETOUR)
    _, res = analyse(p, pairs=[PAIR])
    mism = res[0][2]
    assert counts(check_skew(p, pairs=[PAIR], threshold_ps=mism * 1.01)).get("delay_mismatch", 0) == 0
    assert counts(check_skew(p, pairs=[PAIR], threshold_ps=mism * 0.99)).get("delay_mismatch", 0) == 1


def test_kit_output_pad(capsys):
    """c2p through the two LevelUpInv shifters to the NMOS and PMOS clamp gates of the 30 mA output pad."""
    gds = kit_path(PAD_GDS)
    db, res = analyse(gds, "sg13g2_IOPadOut30mA", pairs=["c2p:gate@ngate,c2p:gate@pgate"])
    a, b, mism = res[0]
    for r, clamp in ((a, "hv_nmos"), (b, "hv_pmos")):
        assert r.n_stages == 3          # LevelUpInv: input stage, pull-down/latch, output inverter
        last = r.stages[-1]
        assert {d.type for d in last.loads} == {clamp}
        assert {d.type for d in last.drivers} == {"hv_nmos", "hv_pmos"}
        assert r.delay > 0 and r.total("vias") > 0
    # the PMOS clamp is wider (more gate capacitance) than the NMOS clamp
    assert b.total("c_gate") > a.total("c_gate")
    assert mism == pytest.approx(abs(a.delay - b.delay))
    # the same sinks named by their cell and label
    _, res2 = analyse(gds, "sg13g2_IOPadOut30mA",
                      pairs=["c2p:gate@sg13g2_Clamp_N15N15D/gate,c2p:gate@sg13g2_Clamp_P15N15D/gate"])
    assert res2[0][0].delay == pytest.approx(a.delay) and res2[0][1].delay == pytest.approx(b.delay)
    rc = main(["skew", str(gds), "--cell", "sg13g2_IOPadOut30mA", "--pair", "c2p:gate@ngate,c2p:gate@pgate"])
    out = capsys.readouterr().out
    assert rc in (0, 1) and "Elmore ps" in out and "mismatch" in out


def _cli(capsys, *argv):
    rc = main(["skew", *map(str, argv)])
    err = capsys.readouterr().err
    return rc, err


def test_bad_input(tmp_path, capsys):
    p = make_fanout(tmp_path / "clean.gds")
    txt = tmp_path / "x.gds"
    txt.write_text("not a layout\n")
    cases = [
        ("/nonexistent/x.gds", "--pair", PAIR),
        (txt, "--pair", PAIR),
        (p, "--cell", "nosuch", "--pair", PAIR),
        (p, "--pair", "A:vm_in,A:nosuch"),
        (p, "--pair", "nosuch:vm_in,A:isrc_in"),
        (p, "--pair", "A:vm_in"),
        (p, "--pair", "A:gate@nosuch,A:vm_in"),
        (p,),
    ]
    for argv in cases:
        rc, err = _cli(capsys, *argv)
        assert rc == 2, argv
        assert "Traceback" not in err and len(err.strip().splitlines()) == 1, (argv, err)


def test_ambiguous_label(capsys):
    """'gate' is the label of both clamp cells: it must be qualified."""
    rc, err = _cli(capsys, kit_path(PAD_GDS), "--cell", "sg13g2_IOPadOut30mA", "--pair",
                   "c2p:gate@gate,c2p:gate@pgate")
    assert rc == 2 and "CELL/LABEL" in err


def test_cli_clean_and_fault(tmp_path, capsys):
    clean = make_fanout(tmp_path / "c.gds")
    bad = make_fanout(tmp_path / "d.gds", detour=DETOUR)
    out = tmp_path / "d.lyrdb"
    assert main(["skew", str(clean), "--pair", PAIR]) == 0
    assert main(["skew", str(bad), "--pair", PAIR, "-o", str(out)]) == 1
    assert "delay_mismatch" in capsys.readouterr().out
    assert out.is_file() and "delay_mismatch" in out.read_text()


def test_shared_netlist(monkeypatch):
    """One extraction handed to sym, domains and skew gives what each deck finds on its own, and is not redone."""
    from asdrvck import netlist as N
    from asdrvck.domains import check_domains
    from asdrvck.markers import InputError
    from asdrvck.sym import check_symmetry
    ly = kdb.Layout()
    ly.read(str(kit_path(PAD_GDS)))
    cell, pair = "sg13g2_IOPadOut30mA", ["c2p:gate@ngate,c2p:gate@pgate"]
    alone = (analyse(ly, cell, pairs=pair), check_symmetry(ly, cell, "y"),
             check_domains(ly, cell, vdd33="iovdd", vdd12="vdd", gnd=("iovss", "vss")))
    nl = N.extract(ly, cell)

    def no_extraction(*a, **k):
        raise AssertionError("extracted again")
    monkeypatch.setattr(N, "_extract_new", no_extraction)
    shared = (analyse(ly, cell, pairs=pair, netlist=nl), check_symmetry(ly, cell, "y", netlist=nl),
              check_domains(ly, cell, vdd33="iovdd", vdd12="vdd", gnd=("iovss", "vss"), netlist=nl))
    (db_a, res_a), (db_s, res_s) = alone[0], shared[0]
    assert [r.delay for r in res_s[0][:2]] == pytest.approx([r.delay for r in res_a[0][:2]])
    assert res_s[0][0].delay > 0
    for x, y in ((db_a, db_s), (alone[1], shared[1]), (alone[2], shared[2])):
        assert counts(x) == counts(y)
        assert sorted(t for _, t, _ in markers(x)) == sorted(t for _, t, _ in markers(y))
    with pytest.raises(InputError):       # a netlist of another cell is refused
        analyse(ly, "sg13g2_IOPadOut4mA", pairs=pair, netlist=nl)
