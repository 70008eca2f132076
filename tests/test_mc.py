"""`make mc` in small: 20 Monte Carlo samples (kit mismatch sections, fixed seed) of lvds_tx on its Magic R+C netlist,
built and extracted here in a scratch folder (asdrvck/mc.py, sim/mc_lvds_tx.cir).

Asserts: every sample gives every measure; the mismatch draws move the results (sigma of the skew and of |V_OD| is
not zero: with the nominal models, or with mm_ok=0 on the cell, they would be exactly zero); the P/N skew's 3-sigma
bound, both edges, stays inside the budget asdrvck.mc.skew_budget states (5 % of the 1 ns UI, reasoning in
reports/mc.md). And the stat (global) sections move |V_OD| / V_OS but give no P/N asymmetry between the two data
states (delta |V_OD| = 0 in every sample: a global draw shifts both halves of the bridge alike), run with 3 samples.
Measured: 3 passed in 4 min 4 s with 3 ngspice processes on this machine under a load average of ~35 (other jobs);
the 20 lvds_tx samples are ~8 s of ngspice each when the machine is idle.
"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

pytestmark = pytest.mark.skipif(shutil.which("magic") is None or shutil.which("ngspice") is None,
                                reason="magic and ngspice are needed")

N = 20
SEED = 7


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("mcbuild")
    exe = Path(sys.executable).parent / "asdrvck"
    r = subprocess.run([str(exe), "build", str(ROOT / "cells" / "lvds_tx.py"), "-o", str(b)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr[-2000:]
    return b


@pytest.fixture(scope="module")
def mismatch(build):
    from asdrvck import mc
    return mc.run("lvds_tx", "mismatch", N, build=build, procs=3, seed=SEED)


def test_every_sample_measured(mismatch):
    from asdrvck import mc
    assert len(mismatch["samples"]) == N, mismatch["chunks"]
    for s in mismatch["samples"]:
        d = mc.measures("lvds_tx", s)
        assert d and not any(math.isnan(v) for v in d.values()), s


def test_sigma_nonzero_and_skew_inside_budget(mismatch):
    from asdrvck import mc
    der = [mc.measures("lvds_tx", s) for s in mismatch["samples"]]
    budget = mc.skew_budget("lvds_tx")
    assert budget == pytest.approx(50e-12)
    for key in ("skr", "skf"):
        st = mc.stats([d[key] for d in der])
        assert st["sigma"] > 0, key
        assert st["worst"] <= budget, (key, st)
    for key in ("vod", "dvod", "vos"):
        assert mc.stats([d[key] for d in der])["sigma"] > 0, key


def test_stat_sections_symmetric(build):
    from asdrvck import mc
    r = mc.run("lvds_tx", "stat", 3, build=build, procs=3, seed=SEED)
    der = [mc.measures("lvds_tx", s) for s in r["samples"]]
    assert len(der) == 3
    assert mc.stats([d["vod"] for d in der])["sigma"] > 0
    assert all(abs(d["dvod"]) < 1e-5 for d in der), der
