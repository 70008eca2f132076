"""asdrvck sym: mirror symmetry. Inputs are drawn at test time by tests/cases/sym_diffpair.py."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import sym_diffpair  # noqa: E402

from asdrvck import check_symmetry  # noqa: E402
from asdrvck.cli import main  # noqa: E402
from asdrvck.markers import InputError, counts, markers  # noqa: E402
from helpers import geom_boxes  # noqa: E402

CATS = ("unmatched_device", "device_mismatch", "wiring_asymmetry", "net_pairing")


def _close(box, x1, y1, x2, y2, tol=1e-3):
    return all(abs(a - b) <= tol for a, b in zip((box.left, box.bottom, box.right, box.top), (x1, y1, x2, y2)))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    d = tmp_path_factory.mktemp("sym")
    return {
        "ok": sym_diffpair.make(d / "dp_ok.gds"),
        "bad": sym_diffpair.make(d / "dp_bad.gds", nf_p=3, nf_n=4),
        "ok90": sym_diffpair.make(d / "dp_ok90.gds", rot90=True),
        "extra": sym_diffpair.make(d / "dp_extra.gds", extra=True),
        "bad90": sym_diffpair.make(d / "dp_bad90.gds", nf_p=3, nf_n=4, rot90=True),
    }


def test_clean_pair_passes(cases):
    db = check_symmetry(cases["ok"])
    c = counts(db)
    assert all(c.get(k, 0) == 0 for k in CATS), c
    assert "x = 0 µm" in db.description  # centre line from prBoundary


def test_finger_removed_from_p_half(cases):
    db = check_symmetry(cases["bad"])
    c = counts(db)
    assert c["device_mismatch"] == 1
    assert c["unmatched_device"] == 0
    found = {k: [(t, geom_boxes(g)) for cat, t, g in markers(db) if cat == k] for k in CATS}
    text, boxes = found["device_mismatch"][0]
    assert "nf 3 vs 4" in text and "W 6 vs 8" in text
    # P half (3 fingers) at x 1.0 .. 1.0 + 3*0.7 + 0.5, N half (4 fingers) mirrored at -4.3 .. -1.0
    p_right = sym_diffpair.half_right(3)
    assert any(_close(b, 1.0, 0.0, p_right, 2.0) for b in boxes), boxes
    assert any(_close(b, -sym_diffpair.half_right(4), 0.0, -1.0, 2.0) for b in boxes), boxes
    # the N half's outermost source strip (Metal1 at x -4.25..-3.85) has no mirror image
    wires = [b for t, bs in found["wiring_asymmetry"] for b in bs if t.startswith("Metal1")]
    assert any(_close(b, -4.25, 0.0, -3.85, 2.2) for b in wires), wires
    pairs = " ".join(t for t, _ in found["net_pairing"])
    assert "outp/outn" in pairs and "inp/inn" in pairs


def test_unmatched_device(cases):
    db = check_symmetry(cases["extra"])
    c = counts(db)
    assert c["unmatched_device"] == 1 and c["device_mismatch"] == 0
    (text, boxes), = [(t, geom_boxes(g)) for cat, t, g in markers(db) if cat == "unmatched_device"]
    assert "sg13_lv_nmos" in text and "right" in text
    assert _close(boxes[0], 2.0, 5.0, 3.13, 6.0), boxes


def test_axis_x(cases):
    assert all(counts(check_symmetry(cases["ok90"], axis="x")).get(k, 0) == 0 for k in CATS)
    db = check_symmetry(cases["bad90"], axis="x")
    assert counts(db)["device_mismatch"] == 1
    boxes = [b for cat, _t, g in markers(db) if cat == "device_mismatch" for b in geom_boxes(g)]
    # rotated by 90°: (x, y) -> (-y, x)
    assert any(_close(b, -2.0, 1.0, 0.0, sym_diffpair.half_right(3)) for b in boxes), boxes


def test_wrong_axis_finds_asymmetry(cases):
    """The clean pair is not symmetric about its horizontal centre line, nor about x = 0.5."""
    assert sum(counts(check_symmetry(cases["ok"], axis="x")).values()) > 0
    db = check_symmetry(cases["ok"], at=0.5)
    assert counts(db)["device_mismatch"] + counts(db)["unmatched_device"] >= 1


def test_explicit_pairs(cases):
    assert sum(counts(check_symmetry(cases["ok"], pairs=[("tail", "tail")])).values()) == 0
    db = check_symmetry(cases["ok"], pairs=["inp:outn"])
    texts = [t for cat, t, _ in markers(db) if cat == "net_pairing"]
    assert any(t.startswith("nets inp/outn") for t in texts), texts
    with pytest.raises(InputError):
        check_symmetry(cases["ok"], pairs=[("inp", "nosuchnet")])


def test_cli_default_output_and_summary(cases, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["sym", str(cases["ok"]), "--axis", "y"]) == 0
    assert (tmp_path / "build" / "dp_ok.sym.lyrdb").is_file()
    assert main(["sym", str(cases["bad"]), "-o", str(tmp_path / "b.lyrdb")]) == 1
    out = capsys.readouterr().out
    assert "device_mismatch" in out and (tmp_path / "b.lyrdb").is_file()


# ---------------------------------------------------------------- bad input: exit 2, one line, no traceback

def _bad(capsys, argv):
    rc = main(argv)
    err = capsys.readouterr().err.strip()
    assert rc == 2
    assert len(err.splitlines()) == 1 and "Traceback" not in err, err
    return err


def test_bad_inputs(cases, tmp_path, capsys):
    assert "no such file" in _bad(capsys, ["sym", str(tmp_path / "missing.gds")])
    txt = tmp_path / "notgds.gds"
    txt.write_text("this is not a layout\n")
    assert "cannot read" in _bad(capsys, ["sym", str(txt)])
    assert "NOPE" in _bad(capsys, ["sym", str(cases["ok"]), "--cell", "NOPE"])
    assert "nosuch" in _bad(capsys, ["sym", str(cases["ok"]), "--pairs", "inp:nosuch"])
    assert "P:N" in _bad(capsys, ["sym", str(cases["ok"]), "--pairs", "inp"])


def test_cli_entry_point_subprocess(cases, tmp_path):
    exe = Path(sys.executable).with_name("asdrvck")
    cmd = [str(exe)] if exe.exists() else [sys.executable, "-m", "asdrvck.cli"]
    r = subprocess.run(cmd + ["sym", str(cases["ok"]), "--cell", "NOPE"], capture_output=True, text=True,
                       cwd=tmp_path, env={**os.environ})
    assert r.returncode == 2 and len(r.stderr.strip().splitlines()) == 1 and "Traceback" not in r.stderr
