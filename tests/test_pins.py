"""Pin deck: clean/fault LEF and GDS cases built from the kit's track numbers, the kit's pad LEF, bad input."""
from pathlib import Path

import klayout.db as kdb
import pytest

from asdrvck import check_pins
from asdrvck.cli import main
from asdrvck.lef import read_lef
from asdrvck.markers import counts, markers
from asdrvck.tech import PAD_LEF, kit_path, layer, tech_lef

CASES = Path(__file__).parent / "cases"
FINDINGS = ("off_track", "off_track_wide", "too_narrow", "unreachable")


def tracks():
    L = tech_lef().layers
    return L["Metal1"], L["Metal2"]


def nfind(db):
    c = counts(db)
    return {k: c.get(k, 0) for k in FINDINGS}


def bb(v) -> kdb.DBox:
    """Bounding box of a marker value (box or polygon)."""
    if v.is_box():
        return v.box()
    if v.is_polygon():
        return v.polygon().bbox()
    raise AssertionError(f"unexpected marker value {v}")


def geoms(db, cat):
    return [(t, g) for c, t, g in markers(db) if c == cat]


def _rect(layer_name, x1, y1, x2, y2):
    return f"      LAYER {layer_name} ;\n        RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;\n"


def make_lef(path, b_shift=0.0, b_height=None, block_m1=False, block_m2=False):
    """Cell 20 Metal2 pitches x 20 Metal1 pitches; A on Metal1 at the left edge, B on Metal1 inside,
    C on Metal2 inside. Faults: B shifted across its track, B too narrow, B boxed in by OBS."""
    m1, m2 = tracks()
    W, H = 20 * m2.pitch, 20 * m1.pitch
    ya = m1.offset + 5 * m1.pitch
    yb = m1.offset + 10 * m1.pitch + b_shift
    hb = b_height if b_height is not None else m1.width
    xc = m2.offset + 12 * m2.pitch
    b = (4 * m2.pitch, yb - hb / 2, 6 * m2.pitch, yb + hb / 2)
    obs = _rect("Metal1", 14 * m2.pitch, 2 * m1.pitch, 16 * m2.pitch, 3 * m1.pitch)
    if block_m1:
        obs += _rect("Metal1", 1 * m2.pitch, yb - m1.pitch, 2 * m2.pitch, yb + m1.pitch)
        obs += _rect("Metal1", 8 * m2.pitch, yb - m1.pitch, 9 * m2.pitch, yb + m1.pitch)
    if block_m2:
        obs += _rect("Metal2", 0, 0, W, H)
    text = f"""VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MACRO tcell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE {W:.3f} BY {H:.3f} ;
  PIN A
    DIRECTION INPUT ;
    PORT
{_rect("Metal1", 0, ya - m1.width / 2, 2 * m2.pitch, ya + m1.width / 2)}    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    PORT
{_rect("Metal1", *b)}    END
  END B
  PIN C
    DIRECTION INPUT ;
    PORT
{_rect("Metal2", xc - m2.width / 2, 6 * m1.pitch, xc + m2.width / 2, 8 * m1.pitch)}    END
  END C
  PIN VDD
    USE POWER ;
    PORT
{_rect("Metal3", 0, H - 1, W, H)}    END
  END VDD
  OBS
{obs}  END
END tcell
END LIBRARY
"""
    path.write_text(text)
    return path, b


def test_lef_clean(tmp_path):
    p, _ = make_lef(tmp_path / "clean.lef")
    db = check_pins(p)
    assert nfind(db) == dict.fromkeys(FINDINGS, 0)
    # the Metal3-only power pin is reported as info, not silently skipped
    info = geoms(db, "other_layer")
    assert len(info) == 1 and "VDD" in info[0][0] and "Metal3" in info[0][0]


def test_lef_half_track_off(tmp_path):
    m1, _ = tracks()
    p, b = make_lef(tmp_path / "off.lef", b_shift=m1.pitch / 2)
    db = check_pins(p)
    assert nfind(db)["off_track"] == 1
    assert sum(nfind(db).values()) == 1
    text, g = geoms(db, "off_track")[0]
    assert "pin B" in text and f"{m1.pitch / 2:.3f} um off" in text
    box = bb(g[0])
    assert box.left == pytest.approx(b[0]) and box.bottom == pytest.approx(b[1])
    assert box.right == pytest.approx(b[2]) and box.top == pytest.approx(b[3])


def test_lef_small_offset_caught(tmp_path):
    """Even 5 nm off is off."""
    p, _ = make_lef(tmp_path / "off5.lef", b_shift=0.005)
    db = check_pins(p)
    assert nfind(db)["off_track"] == 1
    assert "0.005 um off" in geoms(db, "off_track")[0][0]


def test_lef_too_narrow(tmp_path):
    m1, _ = tracks()
    p, b = make_lef(tmp_path / "narrow.lef", b_height=m1.width * 0.75)
    db = check_pins(p)
    assert nfind(db)["too_narrow"] == 1 and nfind(db)["off_track"] == 0
    box = bb(geoms(db, "too_narrow")[0][1][0])
    assert box.bottom == pytest.approx(b[1]) and box.top == pytest.approx(b[3])


def test_lef_unreachable(tmp_path):
    p, b = make_lef(tmp_path / "blocked.lef", block_m1=True, block_m2=True)
    db = check_pins(p)
    assert nfind(db)["unreachable"] == 1
    text, g = geoms(db, "unreachable")[0]
    assert "pin B" in text and "left blocked" in text and "right blocked" in text
    box = bb(g[0])
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(b)


def test_lef_reachable_through_via_up(tmp_path):
    """Boxed in on Metal1 but Metal2 is free: one via up reaches the edge."""
    p, _ = make_lef(tmp_path / "viaup.lef", block_m1=True)
    assert nfind(check_pins(p))["unreachable"] == 0


def test_lef_macro_select(tmp_path):
    p, _ = make_lef(tmp_path / "x.lef")
    db = check_pins(p, macro="tcell")
    assert db.top_cell_name == "tcell"


# ---------------------------------------------------------------------------------------- GDS

def make_gds(path, b_shift=0.0, block=False):
    m1, m2 = tracks()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("gcell")
    L = {n: ly.layer(*layer(n)) for n in ("Metal1", "Metal1.pin", "Metal1.text", "Metal2", "prBoundary.boundary")}
    W, H = 20 * m2.pitch, 20 * m1.pitch
    top.shapes(L["prBoundary.boundary"]).insert(kdb.DBox(0, 0, W, H))
    yb = m1.offset + 10 * m1.pitch + b_shift
    b = kdb.DBox(4 * m2.pitch, yb - m1.width / 2, 6 * m2.pitch, yb + m1.width / 2)
    ya = m1.offset + 5 * m1.pitch
    a = kdb.DBox(0, ya - m1.width / 2, 2 * m2.pitch, ya + m1.width / 2)
    for name, box in (("A", a), ("B", b)):
        top.shapes(L["Metal1"]).insert(box)
        top.shapes(L["Metal1.pin"]).insert(box)
        top.shapes(L["Metal1.text"]).insert(kdb.DText(name, kdb.DTrans(box.center().x, box.center().y)))
    # B's own wire continues inside the cell: never an obstruction to B
    top.shapes(L["Metal1"]).insert(kdb.DBox(b.right, b.bottom, b.right + m2.pitch, b.top))
    if block:
        # another net's metal on B's track, both sides, and Metal2 over the whole area
        top.shapes(L["Metal1"]).insert(kdb.DBox(1 * m2.pitch, yb - m1.pitch, 2 * m2.pitch, yb + m1.pitch))
        top.shapes(L["Metal1"]).insert(kdb.DBox(9 * m2.pitch, yb - m1.pitch, 10 * m2.pitch, yb + m1.pitch))
        top.shapes(L["Metal2"]).insert(kdb.DBox(0, 0, W, H))
    ly.write(str(path))
    return path, b


def test_gds_clean(tmp_path):
    p, _ = make_gds(tmp_path / "clean.gds")
    assert nfind(check_pins(p)) == dict.fromkeys(FINDINGS, 0)


def test_gds_off_track(tmp_path):
    m1, _ = tracks()
    p, b = make_gds(tmp_path / "off.gds", b_shift=m1.pitch / 2)
    db = check_pins(p)
    assert nfind(db)["off_track"] == 1
    text, g = geoms(db, "off_track")[0]
    assert "pin B" in text
    assert bb(g[0]).center().y == pytest.approx(b.center().y)
    assert bb(g[0]).left == pytest.approx(b.left)


def test_gds_unreachable(tmp_path):
    p, b = make_gds(tmp_path / "blocked.gds", block=True)
    db = check_pins(p)
    assert nfind(db)["unreachable"] == 1
    text, g = geoms(db, "unreachable")[0]
    assert "pin B" in text
    assert bb(g[0]).left == pytest.approx(b.left) and bb(g[0]).top == pytest.approx(b.top)


# ---------------------------------------------------------------------------------- kit pad LEF

def test_kit_pad_lef():
    path = kit_path(PAD_LEF)
    lef = read_lef(path)
    db = check_pins(path)
    c = nfind(db)
    # every core-side pin ends at the core edge, the pad pin at the pad edge: all reachable
    assert c["unreachable"] == 0
    assert c["too_narrow"] == 0
    m2 = tech_lef().layers["Metal2"]
    # independent expectation: Metal2 pin rects whose x-centre is not on the Metal2 grid
    expect = 0
    for m in lef.macros.values():
        for pin in m.pins.values():
            for ly, x1, y1, x2, y2 in pin.rects:
                if ly == "Metal2":
                    k = ((x1 + x2) / 2 - m2.offset) / m2.pitch
                    expect += abs(k - round(k)) > 1e-6
    assert c["off_track"] + c["off_track_wide"] == expect > 0
    # p2c of the input pad is a narrow stub off the grid: an off_track marker on its rect
    p2c = lef.macros["sg13g2_IOPadIn"].pins["p2c"].rects[0]
    hits = [g for t, g in geoms(db, "off_track") if "pin p2c" in t and
            bb(g[0]).left == pytest.approx(p2c[1]) and bb(g[0]).top == pytest.approx(p2c[4])]
    assert hits
    # rail pins only on Metal3 and above are info
    assert counts(db).get("other_layer", 0) > 0


# ------------------------------------------------------------------------------------ bad input

def _cli(capsys, *argv):
    rc = main(["pins", *map(str, argv)])
    err = capsys.readouterr().err
    return rc, err


@pytest.mark.parametrize("argv", [
    ("/nonexistent/x.lef",),
    (CASES / "pins_not_a_lef.txt",),
    (CASES / "pins_nomacro.lef",),
])
def test_bad_input(capsys, argv):
    rc, err = _cli(capsys, *argv)
    assert rc == 2
    assert "Traceback" not in err and len(err.strip().splitlines()) == 1


def test_missing_macro_and_cell(tmp_path, capsys):
    p, _ = make_lef(tmp_path / "x.lef")
    rc, err = _cli(capsys, p, "--macro", "nosuch")
    assert rc == 2 and "nosuch" in err and len(err.strip().splitlines()) == 1
    g, _ = make_gds(tmp_path / "x.gds")
    rc, err = _cli(capsys, g, "--cell", "nosuch")
    assert rc == 2 and "nosuch" in err and len(err.strip().splitlines()) == 1


def test_cli_exit_codes(tmp_path, capsys):
    m1, _ = tracks()
    clean, _ = make_lef(tmp_path / "c.lef")
    off, _ = make_lef(tmp_path / "o.lef", b_shift=m1.pitch / 2)
    out = tmp_path / "o.lyrdb"
    assert main(["pins", str(clean)]) == 0
    assert main(["pins", str(off), "-o", str(out)]) == 1
    assert out.is_file() and "off_track" in out.read_text()
    assert main(["pins", str(clean), "--grid", "bogus"]) == 2
