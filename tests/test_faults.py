"""Planted faults on REAL shipped cells (issue 9): each tests/cases/fault_*.py derives a faulty copy of a clean
built cell; the deck must exit 1 with a marker of the expected category at the fault, and pass the clean cell."""
from __future__ import annotations

import importlib
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from asdrvck.cli import main  # noqa: E402
from asdrvck.markers import markers  # noqa: E402
from helpers import geom_boxes, geom_polys  # noqa: E402

FAULTS = sorted(p.stem for p in (Path(__file__).parent / "cases").glob("fault_*.py")
                if p.stem not in ("fault_common", "fault_report"))


def _mod(name):
    return importlib.import_module(name)


def run_deck(mod, path, out):
    rc = main([mod.DECK, *map(str, mod.deck_args(path)), "-o", str(out)])
    db = rdb.ReportDatabase("")
    db.load(str(out))
    return rc, list(markers(db))


def test_there_are_faults_for_every_deck():
    decks = [_mod(n).DECK for n in FAULTS]
    for deck in ("sym", "domains", "pins", "skew"):
        assert decks.count(deck) >= 3, (deck, decks)      # the fault and at least two more


@pytest.mark.parametrize("name", FAULTS)
def test_clean_cell_passes(name, built_cells, tmp_path, capsys):
    mod = _mod(name)
    clean = built_cells[mod.CELL]
    path = clean["lef"] if mod.DECK == "pins" else clean["gds"]
    rc, ms = run_deck(mod, path, tmp_path / "clean.lyrdb")
    assert rc == 0, [m[:2] for m in ms if m[0] == mod.EXPECT["category"]]
    assert not [m for m in ms if m[0] == mod.EXPECT["category"]]


@pytest.mark.parametrize("name", FAULTS)
def test_fault_is_caught_at_its_place(name, built_cells, tmp_path, capsys):
    mod = _mod(name)
    path = mod.derive(built_cells[mod.CELL], tmp_path)
    rc, ms = run_deck(mod, path, tmp_path / "fault.lyrdb")
    assert rc == 1, capsys.readouterr()
    exp = mod.EXPECT
    hits = [(t, g) for c, t, g in ms if c == exp["category"]]
    assert hits, f"no {exp['category']} marker; got {sorted({c for c, _, _ in ms})}"
    x, y = exp["at"]
    at = [(t, g) for t, g in hits if any(p.inside(kdb.DPoint(x, y)) for p in geom_polys(g))]
    assert at, f"no {exp['category']} marker covers ({x}, {y}): " + "; ".join(
        f"{t[:80]} {[str(b) for b in geom_boxes(g)][:4]}" for t, g in hits)
    text = " ".join(t for t, _ in at)
    for w in exp["words"]:
        assert w in text, (w, text)


# ---------------------------------------------------------------- fault 4, second half: the glitch bench's measures
# (the bench itself, ngspice on two extracted hybrid_tx, runs ~25 min: `make fault-glitch`, reports/faults.md)

def test_glitch_dropout_measure():
    import numpy as np
    det = _mod("fault_skew_detour")
    t = np.linspace(0, 12e-9, 12001)
    i = np.full_like(t, -11e-3)
    i[t >= 4.2e-9] = -14e-3                                     # settles lower after the edge at 4 ns
    i[(t >= 4.05e-9) & (t < 4.15e-9)] = -8e-3                   # 3 mA less sink current for 100 ps
    g = det.glitch_metrics(t, i, edges=(4e-9,))[0]
    assert abs(g["peak"] - 3e-3) < 1e-6 and abs(g["area"] - 0.3e-12) < 0.01e-12
    assert 4.05e-9 <= g["t_peak"] < 4.15e-9
    i2 = np.where(t >= 4.1e-9, -14e-3, -11e-3)                  # a clean step: no dropout
    assert det.glitch_metrics(t, i2, edges=(4e-9,))[0]["peak"] == 0.0
    assert abs(det.crossing(t, np.where(t >= 4.1e-9, 1.0, -1.0), 4e-9) - 4.1e-9) < 2e-12


def test_terminal_resistance(tmp_path):
    det = _mod("fault_skew_detour")
    net = tmp_path / "n.spice"
    net.write_text("R1 A A.n1 10\nR2 A.n1 A.t1 20\nR3 A.n1 A.t1 20\nR4 A A.t2 5\nR5 B B.t1 1\n"
                   "X1 D A.t1 S 0 sg13_hv_nmos w=1u l=0.45u\nX2 D A.t2 S 0 sg13_hv_nmos w=1u l=0.45u\n"
                   "X3 D B.t1 S 0 sg13_hv_nmos w=1u l=0.45u\n")
    r = det.terminal_resistance(net, "A")
    assert set(r) == {"X1", "X2"} and abs(r["X1"] - 20.0) < 1e-9 and abs(r["X2"] - 5.0) < 1e-9
