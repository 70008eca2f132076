"""The proof benches (asdrvck/proof.py, sim/proof_*.spice) at tt / res_typ / 3.3 V / 27 C on the Magic R+C netlists
of the driver cells (built and extracted here, in a scratch folder), each measure against its band in
asdrvck.proof.MEASURES (bands and reasons there, written with the benches). Eq. 8's prediction needs the schematic
operating point (proof_vm_gm, schematic netlist). The eye benches (transients of the extracted lanes, minutes each)
run only in `make proof`.

Two damaged netlists must leave their bands: the vm_driver Magic netlist with its termination resistors drawn
shorter (l x 0.6: ~27 ohm instead of 45) and one with a broken bias (VBP_A, the tail gate of half A's error amplifier,
tied to VDDIO: that amplifier has no tail current).
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

pytestmark = pytest.mark.skipif(shutil.which("magic") is None or shutil.which("ngspice") is None,
                                reason="magic and ngspice are needed")

CELLS = ("vm_driver", "hybrid_tx", "hyb_isrc", "lvds_c", "lshift", "lvds_rx", "rterm_rppd", "lvds_tx", "bias",
         "lvds_cmfb")
BENCHES = ("vm_dc", "vm_gm", "rterm", "hyb_dc", "isrc_dc", "lvdsc_im", "lshift", "lvds_rx", "lvds_os")


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    b = tmp_path_factory.mktemp("proofbuild")
    exe = Path(sys.executable).parent / "asdrvck"
    r = subprocess.run([str(exe), "build", *[str(ROOT / "cells" / f"{c}.py") for c in CELLS], "-o", str(b)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr[-2000:]
    # subcell labels stripped (asdrvck.pex.extract top_labels_only): with them Magic shorts the wiring between a
    # lane pin and its slot cells' pins, and the termination reads ~3 ohm low (rterm_* are sized on the stripped figure)
    r = subprocess.run([sys.executable, "-m", "asdrvck.pex", "--build-dir", str(b), "--tools", "magic", "--top-labels-only",
                        "--report", "", "-j", "8", "--timeout", "3000", *CELLS], capture_output=True, text=True, cwd=ROOT)
    for c in CELLS:
        assert (b / "pex" / c / f"{c}.magic_rc.spice").exists(), r.stdout[-2000:] + r.stderr[-2000:]
    return b


def damaged(build: Path, name: str, edit) -> Path:
    """A copy of the build folder's vm_driver netlists with the Magic netlist edited by `edit`."""
    d = build.parent / name
    (d / "pex" / "vm_driver").mkdir(parents=True, exist_ok=True)
    shutil.copy(build / "vm_driver.spice", d / "vm_driver.spice")
    src = (build / "pex" / "vm_driver" / "vm_driver.magic_rc.spice").read_text()
    new = edit(src)
    assert new != src
    (d / "pex" / "vm_driver" / "vm_driver.magic_rc.spice").write_text(new)
    return d


def short_termination(text: str) -> str:
    # the terminations are the only rppd of the lane with the width of cells/rterm_rppd.py (WIDTH_UM)
    w = re.search(r"^WIDTH_UM = ([0-9.]+)", (ROOT / "cells" / "rterm_rppd.py").read_text(), re.M).group(1)

    def f(m):
        return m.group(0).replace(f"l={m.group(1)}u", f"l={float(m.group(1)) * 0.6:.4g}u")
    return re.sub(rf"^X\S+ .* rppd l=([\d.]+)u w={float(w):g}u.*$", f, text, flags=re.M)


def broken_bias(text: str) -> str:
    # in the wrapper's call of the extracted subcircuit, the port that carries VBP_A gets VDDIO
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("X") and ln.split()[-1] == "vm_driver__magic_rc")
    t = lines[i].split()
    t[t.index("VBP_A")] = "VDDIO"
    lines[i] = " ".join(t)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def results(build):
    from asdrvck import proof
    from concurrent.futures import ThreadPoolExecutor
    bad_r = damaged(build, "bad_rterm", short_termination)
    bad_b = damaged(build, "bad_bias", broken_bias)
    with ThreadPoolExecutor(3) as ex:
        good = ex.submit(proof.run, BENCHES, ("sch", "magic"), False, build)
        fr = ex.submit(proof.run, ("vm_dc",), ("magic",), False, bad_r)
        fb = ex.submit(proof.run, ("vm_dc",), ("magic",), False, bad_b)
        good, fr, fb = good.result(), fr.result(), fb.result()
    D = proof.design()
    # the damaged runs take eq. 8's operating point and R_term from the good runs
    gm = [r for r in good if r["bench"] in ("vm_gm", "rterm")]
    return (proof.evaluate(good, D), proof.evaluate(fr + gm, D), proof.evaluate(fb + gm, D))


def _cell(rows, name, variant="magic"):
    row = next(r for r in rows if r["m"]["name"] == name)
    return next(x for (v, cn), x in row["cells"].items() if v == variant)


def test_benches_ran(results):
    good = results[0]
    names = {r["m"]["bench"] for r in good}
    assert {"vm_dc", "hyb_dc", "isrc_dc", "lvdsc_im", "lshift", "lvds_rx", "lvds_os"} <= names


@pytest.mark.parametrize("name", [
    "vm_driver swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2)",
    "hybrid_tx swing (V pp diff, pads into 2 x 50 ohm to VDDIO/2)",
    "I_q per half (A)",
    "lvds_c max |I_out - I_M| / I_M, VDDIO 2.97..3.6 V",
    "I_A at the lane's V(PADN), A high (A)",
    "lvds_tx V_OS, DP high (V)",
    "lvds_tx V_OS, DP low (V)",
    "lvds_tx |V_OD|, smaller of DP high / low (V)",
    "lvds_tx |V_OD|, larger of DP high / low (V)",
    "lvds_tx dV_OD = ||V_OD high| - |V_OD low|| (V)",
    "lvds_tx dV_OS = |V_OS high - V_OS low| (V)",
    "lvds_rx delay, worse edge (s)",
    "lvds_rx input offset (V)",
    "lvds_rx common-mode range low end (V)",
    "lvds_rx common-mode range high end (V)",
    # the termination is sized DP -> its pad-edge pin to 50 ohm minus the lane's R_out (cells/_rterm.py): before,
    # it was sized to a core-edge pin the lane does not use and the pad saw 47.2 ohm
    "R_out (ohm) = Z_pad - R_term",
    "R_out + R_term at the pad (ohm)",
])
def test_magic_tt_in_band(results, name):
    c = _cell(results[0], name)
    assert c["ok"], (name, c)


@pytest.mark.parametrize("name", [
    "lshift delay 50 fF, worse edge (s) / kit LevelUp",
    "lshift delay 10 fF, worse edge (s) / kit LevelUp",
    "lshift energy per transition 50 fF (J) / kit LevelUp",
    "lshift energy per transition 10 fF (J) / kit LevelUp",
])
def test_magic_tt_known_out_of_band(results, name):
    """Measures out of band at tt on the Magic netlist (reports/proof.md, measured 2026-12-16): they must stay
    measured (a number, not a failed run); when a cell change brings one into band, move it up."""
    c = _cell(results[0], name)
    assert c["val"] == c["val"], (name, c)            # not NaN
    assert not c["ok"], (name, c, "now in band: move it to test_magic_tt_in_band")


def test_wrong_termination_leaves_band(results):
    c = _cell(results[1], "R_out + R_term at the pad (ohm)")
    assert not c["ok"] and c["val"] < c["lo"], c


def test_broken_bias_leaves_band(results):
    c = _cell(results[2], "I_q per half (A)")
    assert not c["ok"], c
