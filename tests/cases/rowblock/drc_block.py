"""Kit DRC (run_drc.py --no_density) of the routed rowblock, each marker attributed to the instance under it
(asdrvck.flow.chip helpers: 'ours:<cell>', 'stdcell', 'top-level wiring'); reports/rowblock.md.

    python tests/cases/rowblock/drc_block.py WORK [--attr]     (WORK: the folder run with config.mk, holding the
                                                               ls_up/ls_dn LEF; --attr: recount the last run)
Writes WORK/drc/*.lyrdb and WORK/drc.json; prints the counts per rule and where."""
import json
import subprocess
import sys
import time
from pathlib import Path

from asdrvck import tech
from asdrvck.flow.chip import _env, attribute_markers, lyrdb_counts, placed_boxes

work = Path(sys.argv[1]).resolve()
res = work / "orfs/results/ihp-sg13g2/rowblock/base"
run = work / "drc"
run.mkdir(exist_ok=True)
t0 = time.time()
if "--attr" not in sys.argv:
    r = subprocess.run([sys.executable, str(tech.kit_path(tech.RUN_DRC)), f"--path={res / '6_final.gds'}",
                        "--topcell=rowblock", f"--run_dir={run}", "--mp=2", "--no_density"],
                       capture_output=True, text=True, env=_env())
    (run / "run_drc.log").write_text(r.stdout + r.stderr)
dbs = sorted(run.glob("*.lyrdb"))
if not dbs:
    sys.exit(f"no marker database in {run} (see run_drc.log)")
lefs = [work / "ls_up.lef", work / "ls_dn.lef", Path("/opt/orfs/flow/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef")]
out = {"seconds": round(time.time() - t0, 1), "rules": lyrdb_counts(dbs),
       "where": attribute_markers(dbs, placed_boxes(res / "6_final.def", lefs), {"ls_up", "ls_dn"})}
(work / "drc.json").write_text(json.dumps(out, indent=1))
print(json.dumps(out, indent=1))
