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
        assert decks.count(deck) >= 2, (deck, decks)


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
