"""Shared helpers of the planted-fault scripts (tests/cases/fault_*.py).

Each fault script derives a faulty copy of a CLEAN BUILT cell (`asdrvck build cells/<cell>.py`) with klayout.db
(or, for a LEF, by editing the LEF text the build wrote); nothing is hand-edited. A fault script defines

    CELL, DECK           the shipped cell and the deck that must catch the fault
    TITLE                one line: what a designer did wrong
    derive(clean, out)   clean: {'gds': Path, 'lef': Path, ...} of the built cell; writes the faulty copy into the
                         folder `out` and returns its path
    deck_args(path)      the deck's command line (after `asdrvck DECK`) for a clean or faulty file
    EXPECT               {'category': marker category, 'at': (x, y) in µm inside a marker shape,
                          'words': [words the marker text must contain]}

`python tests/cases/fault_<name>.py build/` derives the faulty copy from build/<cell>.* into build/faults/.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from asdrvck import tech  # noqa: E402


def read(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly


def li(ly, name):
    return ly.layer(*tech.layer(name))


def top_region(ly, cell, name, rec=True):
    i = li(ly, name)
    return kdb.Region(cell.begin_shapes_rec(i)) if rec else kdb.Region(cell.shapes(i))


def find_top_shape(ly, cell, name, box: kdb.DBox):
    """The one shape of the cell itself on layer `name` whose box is `box` (µm, 1 nm tolerance)."""
    hits = [s for s in cell.shapes(li(ly, name)).each() if not s.is_text() and
            all(abs(a - b) <= 0.001 for a, b in zip(_edges(s.dbbox()), _edges(box)))]
    if len(hits) != 1:
        raise RuntimeError(f"{cell.name}: expected one {name} shape at {box}, found {len(hits)}: "
                           "the clean cell changed; update the fault script")
    return hits[0]


def _edges(b):
    return (b.left, b.bottom, b.right, b.top)


def box(ly, cell, name, b: kdb.DBox):
    cell.shapes(li(ly, name)).insert(b)


def cuts(ly, cell, name, x, y, n=2, pitch=0.48):
    """n square cuts of the kit's cut size centred on a row at (x, y)."""
    size = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Cont": 0.16}[name]
    x0 = x - (n - 1) * pitch / 2
    for k in range(n):
        cx = x0 + k * pitch
        box(ly, cell, name, kdb.DBox(cx - size / 2, y - size / 2, cx + size / 2, y + size / 2))


def write(ly, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def move_lef_pin(text: str, pin: str, new_rect) -> tuple[str, tuple]:
    """LEF text with the one RECT of PIN `pin` replaced by new_rect(x1, y1, x2, y2) -> (x1, y1, x2, y2) (µm);
    returns the new text and the pin's original rect."""
    m = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    if not m:
        raise RuntimeError(f"PIN {pin} not in the LEF")
    rects = re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", m.group(0))
    assert len(rects) == 1, f"PIN {pin}: expected one RECT"
    old = tuple(map(float, rects[0]))
    new = m.group(0).replace(" ".join(rects[0]), " ".join(f"{v:.3f}" for v in new_rect(*old)))
    return text[:m.start()] + new + text[m.end():], old


def write_text(text: str, path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def cli_main(mod):
    """`python tests/cases/fault_X.py [BUILD_DIR [OUT_DIR]]`: derive the faulty copy from the built cell."""
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else build / "faults")
    clean = {ext: build / f"{mod.CELL}.{ext}" for ext in ("gds", "lef", "cdl", "spice")}
    path = mod.derive(clean, out)
    print(f"{mod.TITLE}\n  faulty copy: {path}\n  check: asdrvck {mod.DECK} {' '.join(map(str, mod.deck_args(path)))}")


def free(ly, cell, b: kdb.DBox, layers=("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell")):
    """True if nothing of `layers` (whole hierarchy) lies in box b (µm)."""
    probe = kdb.Region(b.to_itype(ly.dbu))
    return all((top_region(ly, cell, n) & probe).is_empty() for n in layers)


def place_kit_device(ly, cell, model, params, at, name):
    """Place one device from the kit's Magic generator (asdrvck.build.generate_device) at `at` (µm, its
    wrapper's origin); returns {label: DPoint} of the device's terminal labels in `cell` coordinates."""
    from asdrvck.build import generate_device
    src = read(generate_device(model, params))
    wrapper = src.top_cell()
    new = ly.create_cell(name)
    new.copy_tree(wrapper)
    t = kdb.DCplxTrans(kdb.DVector(*at))
    cell.insert(kdb.DCellInstArray(new.cell_index(), t))
    labels = {}
    i = li(ly, "Metal1.text")
    it = new.begin_shapes_rec(i)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            labels.setdefault(s.text.string, t * (it.dtrans() * kdb.DPoint(s.text.x * ly.dbu, s.text.y * ly.dbu)))
        it.next()
    return labels
