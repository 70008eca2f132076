"""Kit LVS of the routed rowblock (reports/rowblock.md), as `python -m asdrvck.flow.chip lvs` does for the chip:
reference = OpenROAD write_cdl of 6_final.odb + the masters' CDL (kit stdcell CDL of the platform, our cells'
schematic CDL <build>/<cell>.sch.cdl from `python -m asdrvck.signoff --netgen`), layout = the merged 6_final.gds,
compared by the kit deck (run_lvs.py, deep). No black boxes.

    python tests/cases/rowblock/lvs_block.py WORK [--build BUILD]     (WORK: the folder run with config.mk)
Exit 0 on "Netlists match", 1 otherwise; WORK/lvs.json with the circuits the deck matched or not."""
import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

from asdrvck import tech
from asdrvck.flow.chip import _env, lvsdb_circuits, merge_cdl

PLATFORM = Path("/opt/orfs/flow/platforms/ihp-sg13g2")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("work")
    ap.add_argument("--build", default="build")
    a = ap.parse_args()
    work = Path(a.work).resolve()
    res = work / "orfs/results/ihp-sg13g2/rowblock/base"
    out = work / "lvs"
    out.mkdir(exist_ok=True)
    t0 = time.time()
    ours = [Path(a.build) / f"{c}.sch.cdl" for c in ("ls_up", "ls_dn")]
    masters = out / "masters.cdl"
    masters.write_text(merge_cdl([*ours, PLATFORM / "cdl/sg13g2_stdcell.cdl"], prefixed=set(ours)))
    top = out / "rowblock.ref.cdl"
    tcl = out / "write_cdl.tcl"
    tcl.write_text(f"read_db {res / '6_final.odb'}\nwrite_cdl -include_fillers -masters {{{masters}}} {top}\n")
    r = subprocess.run(["openroad", "-exit", "-no_splash", "-no_init", str(tcl)], capture_output=True, text=True)
    (out / "write_cdl.log").write_text(r.stdout + r.stderr)
    ref = out / "rowblock.cdl"
    ref.write_text(top.read_text() + masters.read_text())
    r = subprocess.run([sys.executable, str(tech.kit_path(tech.RUN_LVS)), f"--layout={res / '6_final.gds'}",
                        f"--netlist={ref}", "--topcell=rowblock", "--run_mode=deep", f"--run_dir={out / 'run'}"],
                       capture_output=True, text=True, env=_env())
    log = r.stdout + r.stderr
    (out / "run_lvs.log").write_text(log)
    info = {"seconds": round(time.time() - t0, 1), "match": "Congratulations! Netlists match" in log,
            "circuits": lvsdb_circuits(next(iter((out / "run").glob("*.lvsdb")), None))}
    (work / "lvs.json").write_text(json.dumps(info, indent=1))
    print(json.dumps(info, indent=1))
    return 0 if info["match"] else 1


if __name__ == "__main__":
    sys.exit(main())
