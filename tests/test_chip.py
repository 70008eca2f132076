"""The OpenROAD chip of `make chip` (issue 8 section 3), checked on its results under build/chip.

What is checked, on the results of the last `make chip` (build/chip/orfs/.../6_final.def, build/chip/drc.json,
build/chip/lvs.json; written by asdrvck/flow/chip.py):
- every cell of ours (cells/*.py, as the Makefile's CELLS) is instanced in the routed DEF, each by its own
  master name;
- the routed DEF is routed: detailed routing left 0 violations (ORFS 5_route_drc.rpt empty);
- kit DRC (run_drc.py --no_density) on the merged GDS finished with 0 markers;
- kit LVS (run_lvs.py, kit IO cells black-boxed on both sides) reports "Netlists match".

Skipped unless the results exist, or ASDRVCK_CHIP=1 (then a missing result runs `make chip` first, which
takes the run time stated in reports/chip.md). On existing results the tests take about a second.
"""
import json
import os
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, SIGNOFF_CELLS

CHIP = ROOT / "build" / "chip"
RES = CHIP / "orfs" / "results" / "ihp-sg13g2" / "asdrvck_chip" / "base"
REP = CHIP / "orfs" / "reports" / "ihp-sg13g2" / "asdrvck_chip" / "base"
DEF = RES / "6_final.def"


@pytest.fixture(scope="module")
def chip():
    if not DEF.exists():
        if os.environ.get("ASDRVCK_CHIP") != "1":
            pytest.skip("no build/chip results (run `make chip`, or set ASDRVCK_CHIP=1)")
        subprocess.run(["make", "chip"], cwd=ROOT, check=False)
    assert DEF.exists(), "make chip wrote no routed DEF"
    return CHIP


def test_every_cell_instanced(chip):
    from asdrvck.flow.chip import def_components
    masters = set(def_components(DEF).values())
    missing = [c for c in SIGNOFF_CELLS if c not in masters]
    assert not missing, f"cells of ours not in the routed DEF: {missing}"


def test_routed_without_violations(chip):
    rpt = REP / "5_route_drc.rpt"
    assert rpt.exists(), "no detailed-route DRC report"
    text = rpt.read_text()
    n = text.count("violation type")
    assert n == 0, f"detailed routing left {n} violations ({rpt})"
    assert "\nNETS" in DEF.read_text() or "NETS " in DEF.read_text()


def test_kit_drc_clean(chip):
    f = chip / "drc.json"
    assert f.exists(), "kit DRC of the chip was not run (build/chip/drc.json)"
    r = json.loads(f.read_text())
    assert r["finished"], "kit DRC wrote no marker database"
    assert r["markers"] == 0, f"kit DRC markers on the merged GDS: {r['rules']}"


def test_kit_lvs_match(chip):
    f = chip / "lvs.json"
    assert f.exists(), "kit LVS of the chip was not run (build/chip/lvs.json)"
    r = json.loads(f.read_text())
    assert r.get("finished"), "kit LVS did not finish"
    assert r.get("match"), "kit LVS: netlists do not match (build/chip/lvs/compare.log)"
