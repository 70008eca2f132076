"""Sign-off in the kit's own decks: run_drc.py (full rule set, --no_density), run_lvs.py (deep), and Magic
extraction + netgen as a second opinion. `python -m asdrvck.signoff --drc --lvs CELL...` writes
reports/signoff.md."""
from __future__ import annotations

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import schematic, tech


def _env():
    env = dict(os.environ)
    # the kit scripts need the klayout module of this interpreter and the klayout binary on PATH
    env["PATH"] = f"{Path(sys.executable).parent}:{env.get('PATH', '')}"
    return env


DRC_THREADS = 1     # KLayout threads per kit DRC deck (see run_drc)


def run_drc(gds: Path, cell: str, run_dir: Path, timeout=1800) -> dict:
    """Kit DRC with every rule but density (density is a chip-level, fill-dependent rule)."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    # One KLayout thread per deck (run_drc.py passes --density_thr to every deck as `threads`): KLayout 0.30.8 in
    # deep mode with 8 threads gave, on one byte-identical rterm_rppd GDS, 2 false LU.d1 markers in 1 of 12 runs
    # of the sg13g2_maximal deck and a SIGSEGV in a worker thread in another; with 1 thread 0 markers every run
    # (reports/faults.md, "Kit DRC flake").
    r = subprocess.run([sys.executable, str(tech.kit_path(tech.RUN_DRC)), f"--path={gds}", f"--topcell={cell}",
                        f"--run_dir={run_dir}", "--no_density", f"--density_thr={DRC_THREADS}"],
                       capture_output=True, text=True, env=_env(), timeout=timeout)
    log = r.stdout + r.stderr
    (run_dir / "run_drc.log").write_text(log)
    # run_drc.py logs a deck that crashed and goes on with the others' results: never count that as clean
    crash = re.search(r"generated an exception|Signal number|Traceback|Segmentation fault", log)
    if crash:
        raise RuntimeError(f"kit DRC of {cell} did not complete ({crash.group(0)!r}; see {run_dir}/run_drc.log)")
    rules = {}
    import klayout.rdb as rdb
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise RuntimeError(f"kit DRC wrote no marker database for {cell} (see {run_dir}/run_drc.log)")
    for f in dbs:
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for cat in db.each_category():
            if cat.num_items():
                rules[cat.name()] = rules.get(cat.name(), 0) + cat.num_items()
    if r.returncode != 0 and not rules:
        raise RuntimeError(f"kit DRC of {cell} exited {r.returncode} with no marker (see {run_dir}/run_drc.log)")
    return {"markers": sum(rules.values()), "rules": rules, "seconds": time.time() - t0, "exit": r.returncode}


def run_lvs(gds: Path, cdl: Path, cell: str, run_dir: Path, timeout=1800) -> dict:
    """Kit LVS in deep mode. The script exits 0 even on a mismatch, so the result is read from its log."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    r = subprocess.run([sys.executable, str(tech.kit_path(tech.RUN_LVS)), f"--layout={gds}", f"--netlist={cdl}",
                        f"--topcell={cell}", f"--run_dir={run_dir}", "--run_mode=deep"],
                       capture_output=True, text=True, env=_env(), timeout=timeout)
    log = r.stdout + r.stderr
    (run_dir / "run_lvs.log").write_text(log)
    if "Congratulations! Netlists match" in log:
        result = "match"
    elif re.search(r"ERROR : Netlists don't match|Netlists don't match", log):
        result = "mismatch"
    else:
        result = "error"
    return {"result": result, "seconds": time.time() - t0, "exit": r.returncode}


def run_netgen(gds: Path, spice: Path, cell: str, run_dir: Path, timeout=1800) -> dict:
    """Magic extraction of the GDS and netgen against the X-style SPICE, with the kit's netgen setup."""
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    t0 = time.time()
    # the kit's fixed-layout ESD diodes (asdrvck.build ESD_MODELS, placed by Cell.esd as cells named by the model):
    # the kit's Magic tech has no extraction rule for them, so Magic keeps each as a black-box device of that name
    # with the kit symbol's pin order (vdd pad vss); the kit KLayout LVS extracts and compares them in full
    from .build import ESD_MODELS
    esd = "".join(f"if {{[cellname list exists {m}] != 0}} {{load {m}\nbox 0 0 0 0\nproperty device primitive\n"
                  f"port VDD index 1\nport PAD index 2\nport VSS index 3}}\n" for m in ESD_MODELS)
    (run_dir / "extract.tcl").write_text(
        f"gds read {gds.resolve()}\n{esd}load {cell}\nselect top cell\nextract all\next2spice lvs\n"
        f"ext2spice -o {cell}.ext.spice\nquit -noprompt\n")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.kit_path(tech.MAGICRC)),
                        "extract.tcl"], cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    (run_dir / "magic.log").write_text(r.stdout + r.stderr)
    ext = run_dir / f"{cell}.ext.spice"
    if not ext.exists():
        return {"result": "error (extraction)", "seconds": time.time() - t0}
    r = subprocess.run(["netgen", "-batch", "lvs", f"{ext.name} {cell}", f"{spice.resolve()} {cell}",
                        str(tech.kit_path(tech.NETGEN_SETUP)), "netgen.out"],
                       cwd=run_dir, capture_output=True, text=True, timeout=timeout)
    (run_dir / "netgen.log").write_text(r.stdout + r.stderr)
    out = (run_dir / "netgen.out").read_text() if (run_dir / "netgen.out").exists() else ""
    if "Property errors were found" in out or "Property errors were found" in r.stdout:
        result = "mismatch"  # topology matches but a device size (W, L, ...) differs: netgen says "match uniquely"
    elif "Circuits match uniquely" in out or "Circuits match uniquely" in r.stdout:
        result = "match"
    elif "Netlists do not match" in out or "Netlists do not match" in r.stdout:
        result = "mismatch"
    else:
        result = "error"
    return {"result": result, "seconds": time.time() - t0}


def run_decks(cell: str, build_dir: Path, cells_dir: Path = Path("cells")) -> dict:
    """Our own decks on one built cell: domains on the GDS, pins on the LEF, sym where the cell file declares a
    SYMMETRY axis. Findings (information categories not counted) per deck; lyrdb files beside the GDS."""
    import asdrvck
    from .build import load_cell_file
    from .markers import errors
    gds, lef = build_dir / f"{cell}.gds", build_dir / f"{cell}.lef"
    out = {}
    if "PIN VDDIO" in lef.read_text():
        db = asdrvck.check_domains(str(gds), cell)
        db.save(str(build_dir / f"{cell}.domains.lyrdb"))
        out["domains"] = errors(db)
    else:
        out["domains"] = 0          # one supply domain only (e.g. ls_dn runs from VDD): nothing to cross
    db = asdrvck.check_pins(str(lef), "m1m2")
    db.save(str(build_dir / f"{cell}.pins.lyrdb"))
    out["pins"] = errors(db)
    axis = getattr(load_cell_file(cells_dir / f"{cell}.py"), "SYMMETRY", None)
    if axis:
        db = asdrvck.check_symmetry(str(gds), cell, axis)
        db.save(str(build_dir / f"{cell}.sym.lyrdb"))
        out["sym"] = errors(db)
    else:
        out["sym"] = None
    return out


def write_if_changed(path: Path, text: str) -> bool:
    """Write `text` unless the file already holds exactly it (an unchanged result keeps the file untouched)."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True


def report_text(rows, drc=False, lvs=False, netgen=False, decks=False):
    """(report, timing, ok): the sign-off table without volatile content (no date, no run times) for
    reports/signoff.md, and the run times per cell as a separate table."""
    head = ["cell"] + (["DRC markers", "DRC rules hit"] if drc else []) + (["LVS (kit, deep)"] if lvs else []) + \
        (["netgen"] if netgen else []) + (["domains", "pins", "sym"] if decks else [])
    what = (["kit DRC (run_drc.py, all rules but density)"] if drc else []) + \
        (["kit LVS (run_lvs.py, deep)"] if lvs else []) + (["Magic extraction + netgen"] if netgen else []) + \
        (["our decks (findings; sym on the cells that declare SYMMETRY)"] if decks else [])
    flags = " ".join(f for f, on in (("--drc", drc), ("--lvs", lvs), ("--netgen", netgen), ("--decks", decks)) if on)
    lines = ["# Sign-off: " + ", ".join(what), "",
             f"Measured by `python -m asdrvck.signoff {flags} CELL...` (`make signoff`); run times per cell in "
             "build/signoff/timing.md.", "",
             "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    thead = ["cell"] + (["DRC s"] if drc else []) + (["LVS s"] if lvs else []) + (["netgen s"] if netgen else [])
    tlines = ["# Sign-off run times (seconds, this run)", "",
              "| " + " | ".join(thead) + " |", "|" + "---|" * len(thead)]
    ok = True
    for r in rows:
        cells, times = [r["cell"]], [r["cell"]]
        if drc:
            d = r["drc"]
            cells += [str(d["markers"]), ", ".join(f"{k}:{v}" for k, v in sorted(d["rules"].items())) or "-"]
            times.append(f"{d['seconds']:.0f}")
            ok &= d["markers"] == 0
        if lvs:
            cells.append(r["lvs"]["result"])
            times.append(f"{r['lvs']['seconds']:.0f}")
            ok &= r["lvs"]["result"] == "match"
        if netgen:
            cells.append(r["netgen"]["result"])
            times.append(f"{r['netgen']['seconds']:.0f}")
            ok &= r["netgen"]["result"] == "match"
        if decks:
            d = r["decks"]
            cells += [str(d["domains"]), str(d["pins"]), "–" if d["sym"] is None else str(d["sym"])]
            ok &= d["domains"] == 0 and d["pins"] == 0 and not d["sym"]
        lines.append("| " + " | ".join(cells) + " |")
        tlines.append("| " + " | ".join(times) + " |")
    return "\n".join(lines) + "\n", "\n".join(tlines) + "\n", ok


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--drc", action="store_true")
    ap.add_argument("--lvs", action="store_true")
    ap.add_argument("--netgen", action="store_true")
    ap.add_argument("--decks", action="store_true", help="also run asdrvck domains, pins and sym on each cell")
    ap.add_argument("--build-dir", default="build")
    ap.add_argument("--report", default="reports/signoff.md")
    ap.add_argument("-j", "--jobs", type=int, default=max(1, min(4, len(os.sched_getaffinity(0)))))
    a = ap.parse_args(argv)
    b = Path(a.build_dir)

    def one(cell):
        gds = b / f"{cell}.gds"
        row = {"cell": cell}
        if a.drc:
            row["drc"] = run_drc(gds, cell, b / "signoff" / cell / "drc")
        # the LVS reference is the cell's schematic (xschem/<cell>.sch -> `make schematics` -> build/<cell>.sch.*),
        # never the netlist `asdrvck build` writes from the cell file's own device list
        ref_cdl, ref_spice = schematic.reference(cell, b)
        has_sch = (schematic.PROJECT_XSCHEM / f"{cell}.sch").exists()
        why = "no schematic"
        if has_sch and (a.lvs or a.netgen):
            try:
                schematic.views(cell, schematic.PROJECT_XSCHEM, b)   # re-netlisted every run: never stale (~0.2 s)
            except schematic.SchematicError as e:
                has_sch, why = False, "schematic error"
                print(f"{cell}: {e}", file=sys.stderr)
        if a.lvs:
            row["lvs"] = (run_lvs(gds, ref_cdl, cell, b / "signoff" / cell / "lvs") if has_sch
                          else {"result": why, "seconds": 0.0})
        if a.netgen:
            row["netgen"] = (run_netgen(gds, ref_spice, cell, b / "signoff" / cell / "netgen") if has_sch
                             else {"result": why, "seconds": 0.0})
        if a.decks:
            row["decks"] = run_decks(cell, b)
        return row

    with ThreadPoolExecutor(a.jobs) as ex:
        rows = list(ex.map(one, a.cells))
    text, timing, ok = report_text(rows, drc=a.drc, lvs=a.lvs, netgen=a.netgen, decks=a.decks)
    if a.report and (a.drc and a.lvs):
        write_if_changed(Path(a.report), text)
        # run times change from run to run: kept out of the tracked report, beside the other build outputs
        write_if_changed(b / "signoff" / "timing.md", timing)
    print(text)
    print(timing)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
