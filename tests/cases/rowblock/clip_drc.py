"""Kit DRC (--no_density) of a clip of a merged GDS (6_final.gds) 15 um around our row cells, markers sorted into
on/near a row cell (within 1 um), inner (more than 3 um inside the clip) and clip-edge (cut shapes; not real).
The whole chip's kit DRC takes ~45 min; this one ~2 min (reports/rowblock.md, chip section).

    python tests/cases/rowblock/clip_drc.py RESULTS_DIR OUT_DIR INSTS [LEF_DIR] [--reuse]
INSTS: lines "name master status x y orient" (DEF units, 1000/um) of the ls_up/ls_dn instances, e.g. from
`openroad` on 6_final.odb printing [$i getName] [master] [$i getPlacementStatus] [$i getLocation] [$i getOrient]."""
import sys, time
from pathlib import Path
import klayout.db as kdb, klayout.rdb as rdb
from asdrvck.signoff import run_drc
REUSE = "--reuse" in sys.argv          # sort the markers of the last run again, no DRC
sys.argv = [a for a in sys.argv if a != "--reuse"]
res = Path(sys.argv[1]); out = Path(sys.argv[2]); out.mkdir(parents=True, exist_ok=True)
cells = [l.split() for l in Path(sys.argv[3]).read_text().splitlines() if l.strip()]   # name master x y (dbu 1000)
from asdrvck.lef import read_lef
lefdir = Path(sys.argv[4]) if len(sys.argv) > 4 else Path(__file__).resolve().parents[3] / "lef"
size = {m: read_lef(lefdir / f"{m}.lef").macros[m].size for m in {c[1] for c in cells}}
boxes = [kdb.DBox(int(x) / 1000, int(y) / 1000, int(x) / 1000 + size[m][0], int(y) / 1000 + size[m][1])
         for n, m, s, x, y, o in cells]
allb = kdb.DBox()
for b in boxes: allb += b
win = allb.enlarged(15, 15)
if not REUSE:
    ly = kdb.Layout(); ly.read(str(res / "6_final.gds"))
    top = ly.top_cell()
    ci = ly.clip(top.cell_index(), win.to_itype(ly.dbu))
    ly.rename_cell(ci, "ls_clip")
    opt = kdb.SaveLayoutOptions(); opt.select_cell(ci)
    g = out / "ls_clip.gds"; ly.write(str(g), opt)
if not REUSE:
    t = time.time(); r = run_drc(g, "ls_clip", out / "drc")
    print("window", win, "markers", r["markers"], "rules", r["rules"], f"{time.time()-t:.0f} s")
near = {}
inner = win.enlarged(-3, -3)
for f in (out / "drc").glob("*.lyrdb"):
    db = rdb.ReportDatabase(""); db.load(str(f))
    for it in db.each_item():
        cat = db.category_by_id(it.category_id()).name()
        for v in it.each_value():
            bb = None
            for kind in ("box", "polygon", "edge_pair", "edge", "path"):
                if getattr(v, f"is_{kind}")():
                    bb = getattr(v, kind)().bbox()
                    break
            if bb is None:
                near[(cat, "no geometry")] = near.get((cat, "no geometry"), 0) + 1
                continue
            where = "ls" if any(bb.overlaps(b.enlarged(1, 1)) or bb.inside(b.enlarged(1,1)) for b in boxes) else ("inner" if bb.overlaps(inner) or bb.inside(inner) else "clip-edge")
            near[(cat, where)] = near.get((cat, where), 0) + 1
for k, n in sorted(near.items()): print(k, n)
