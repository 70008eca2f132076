"""asdrvck domains (and the shared extraction in asdrvck.netlist).

Inputs are drawn at test time by tests/cases/domains_outstage.py; two tests read the kit's I/O cells in
place, one generates a device with the kit's Magic generator (skipped where Magic is missing).
"""
from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import domains_outstage as outstage  # noqa: E402

from asdrvck import check_domains, netlist  # noqa: E402
from asdrvck.cli import main  # noqa: E402
from asdrvck.markers import InputError, counts, markers  # noqa: E402
from asdrvck.tech import PAD_GDS, kit_path, layer, pdk_root  # noqa: E402


def _boxes(geoms):
    return [g.box() if g.is_box() else g.polygon().bbox() for g in geoms if g.is_box() or g.is_polygon()]


def _close(box, x1, y1, x2, y2, tol=1e-3):
    return all(abs(a - b) <= tol for a, b in zip((box.left, box.bottom, box.right, box.top), (x1, y1, x2, y2)))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    d = tmp_path_factory.mktemp("domains")
    return {v: outstage.make(d / f"{v}.gds", v) for v in ("clean", "lv_on_out", "lv_gate_via_rppd")}


def test_extraction_of_drawn_devices(cases):
    nl = netlist.extract(cases["clean"])
    types = sorted(d.type for d in nl.devices)
    assert types == sorted(["sg13_hv_pmos", "sg13_hv_nmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos",
                            "sg13_hv_nmos", "sg13_hv_nmos", "sg13_hv_nmos", "rppd"])
    p1 = next(d for d in nl.devices if d.type == "sg13_hv_pmos")
    assert {p1.terminals["S"], p1.terminals["D"]} == {"VDDIO", "OUT"} and p1.terminals["G"] == "pg"
    assert (p1.W, p1.L, p1.nf) == (2.0, 0.45, 1)
    r = next(d for d in nl.devices if d.type == "rppd")
    assert {r.terminals["A"], r.terminals["B"]} >= {"VDDIO"}
    assert abs(r.W - 0.5) < 1e-3 and abs(r.L - 1.5) < 1e-3


def test_clean_passes_with_info(cases):
    db = check_domains(cases["clean"])
    c = counts(db)
    assert c["lv_device_on_3v3"] == 0
    # Y is reached from VDDIO (N3) and VDD (N4): info only
    assert c["domain_crossing"] == 1
    (text, geoms), = [(t, g) for cat, t, g in markers(db) if cat == "domain_crossing"]
    assert "VDDIO" in text and "VDD " in text
    y = outstage.RAILS["Y"]
    assert any(_close(b, outstage.X_LEFT, y - 0.2, outstage.X_RIGHT, y + 0.2) for b in _boxes(geoms))
    assert main(["domains", str(cases["clean"]), "-o", str(Path(cases["clean"]).with_suffix(".lyrdb"))]) == 0


def test_lv_nmos_on_3v3_output(cases):
    db = check_domains(cases["lv_on_out"])
    hits = [(t, _boxes(g)) for cat, t, g in markers(db) if cat == "lv_device_on_3v3"]
    assert len(hits) == 1
    text, boxes = hits[0]
    assert "sg13_lv_nmos" in text and "D=OUT" in text and "VDDIO" in text
    assert _close(boxes[0], *outstage.device_box("C", "lv_on_out"))
    assert main(["domains", str(cases["lv_on_out"]), "--vdd33", "VDDIO", "--vdd12", "VDD", "--gnd", "VSS",
                 "-o", str(Path(cases["lv_on_out"]).with_suffix(".lyrdb"))]) == 1


def test_gate_on_3v3_through_rppd(cases):
    db = check_domains(cases["lv_gate_via_rppd"])
    hits = [(t, _boxes(g)) for cat, t, g in markers(db) if cat == "lv_device_on_3v3"]
    assert len(hits) == 1 and "G=" in hits[0][0] and "rppd" in hits[0][0]
    assert _close(hits[0][1][0], *outstage.device_box("N5", "lv_gate_via_rppd"))


def test_swapped_supplies_flag_the_core_inverter(cases):
    """With the supplies named the other way round the 1.2 V inverter sits on the '3.3 V' net."""
    db = check_domains(cases["clean"], vdd33="VDD", vdd12="VDDIO")
    texts = [t for cat, t, _ in markers(db) if cat == "lv_device_on_3v3"]
    assert len(texts) == 2 and all("sg13_lv_" in t for t in texts)


def test_missing_net_is_input_error(cases):
    with pytest.raises(InputError):
        check_domains(cases["clean"], vdd33="FOO")
    with pytest.raises(InputError):
        check_domains(cases["clean"], gnd=("NOGND",))


# ---------------------------------------------------------------- bad input via the CLI

def _bad(capsys, argv):
    rc = main(argv)
    err = capsys.readouterr().err.strip()
    assert rc == 2
    assert len(err.splitlines()) == 1 and "Traceback" not in err, err
    return err


def test_bad_inputs(cases, tmp_path, capsys):
    assert "no such file" in _bad(capsys, ["domains", str(tmp_path / "missing.gds")])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"\x00\x01garbage" * 10)
    assert "cannot read" in _bad(capsys, ["domains", str(junk)])
    assert "NOPE" in _bad(capsys, ["domains", str(cases["clean"]), "--cell", "NOPE"])
    assert "FOO" in _bad(capsys, ["domains", str(cases["clean"]), "--vdd33", "FOO"])
    exe = Path(sys.executable).with_name("asdrvck")
    cmd = [str(exe)] if exe.exists() else [sys.executable, "-m", "asdrvck.cli"]
    r = subprocess.run(cmd + ["domains", str(cases["clean"]), "--vdd33", "FOO"], capture_output=True, text=True,
                       cwd=tmp_path)
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "Traceback" not in r.stderr


# ---------------------------------------------------------------- the kit's own cells, read in place

def _kit_gds():
    try:
        return kit_path(PAD_GDS)
    except Exception:
        pytest.skip("IHP SG13G2 kit not installed")


KIT = dict(vdd33="iovdd", vdd12="vdd", gnd=("iovss", "vss"))


def test_kit_levelup_clean_and_without_thick_oxide():
    gds = _kit_gds()
    db = check_domains(gds, "sg13g2_LevelUp", **KIT)
    assert counts(db)["lv_device_on_3v3"] == 0
    nl = netlist.extract(gds, "sg13g2_LevelUp")
    assert sorted(d.type for d in nl.devices).count("sg13_hv_pmos") == 3
    # planted fault: the same cell with its ThickGateOx removed
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell("sg13g2_LevelUp")
    top.clear(ly.find_layer(*layer("ThickGateOx")))
    bad = check_domains(ly, "sg13g2_LevelUp", **KIT)
    flagged = [t for cat, t, _ in markers(bad) if cat == "lv_device_on_3v3"]
    # the 3 pmos on iovdd and the output nmos (drain on the 3.3 V output) become thin-oxide
    assert len(flagged) >= 4 and any("sg13_lv_pmos" in t and "iovdd" in t for t in flagged)


def test_kit_output_pad():
    db = check_domains(_kit_gds(), "sg13g2_IOPadOut30mA", **KIT)
    assert counts(db)["lv_device_on_3v3"] == 0


@pytest.mark.skipif(shutil.which("magic") is None, reason="Magic not installed")
def test_extraction_matches_kit_generator(tmp_path):
    """A device from the kit's own Magic generator extracts as the kit LVS would: 4 unstrapped fingers."""
    rc = pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"
    out = tmp_path / "m.gds"
    (tmp_path / "s.tcl").write_text(
        "load top -silent\nbox values 0 0 0 0\n"
        "magic::gencell sg13g2::sg13_hv_nmos M1 w 2.0 l 0.45 nf 4 guard 1 viagate 0 conn_gates 1\n"
        f"gds write {out}\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "s.tcl"], cwd=tmp_path,
                   capture_output=True, timeout=60)
    if not out.exists():
        pytest.skip("Magic did not write a layout")
    nl = netlist.extract(out)
    assert [d.type for d in nl.devices] == ["sg13_hv_nmos"] * 4
    assert all(abs(d.W - 2.0) < 1e-6 and abs(d.L - 0.45) < 1e-6 for d in nl.devices)
    assert len({d.terminals["G"] for d in nl.devices}) == 1  # conn_gates 1
