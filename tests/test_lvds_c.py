"""lvds_c: the two-port current-reuse LVDS driver (paper 001 driver C) as a pad cell with its own common-mode loops.

Limits, from the paper (shared/seeds/001_*, section 3), fixed before any run: |V_OD| >= 200 mV on each port (the
paper's V_OD target), the feedback error V_cmd.err = |V_CM - V_R| / V_R <= 10 % on each port with V_RU = 3 VDDIO / 4
and V_RD = VDDIO / 4 (the paper's V_DD,cmerr criterion and Table I references), eta_R = I_out / I_total >= 68 %
(the paper's level for C and D over 1.4-2.6 V). Operating point at mos_tt / res_typ, VDDIO 3.3 V, DP high, 100 ohm
per port (paper R_L), VBP from the bias cell (IREF 100 uA, its schematic netlist): lvds_c's xschem netlist and its
Magic R+C extraction.
Broken copies of the schematic netlist must fail: the down-side follower's gate grounded (loop open), and the ladder's
top resistor to VSSIO (V_RU moves: the U port follows its wrong reference). The full corner / VDDIO sweep and the eyes
are `python sim/lvds_c_bench.py dc|eye` (reports/lvds_c.md).
"""
import shutil
import subprocess
import sys

import pytest

from conftest import CELLS, ROOT

sys.path.insert(0, str(ROOT / "sim"))
sys.path.insert(0, str(CELLS))
import lvds_c_bench as bench  # noqa: E402
import template  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("magic") is None or shutil.which("ngspice") is None,
                                reason="magic and ngspice are needed")

VOD_MIN = 0.200
CMERR_MAX = 0.10
ETA_MIN = 0.68
PINS = ["VDDIO", "VSSIO", "VDD", "VSS", "OUTUP", "OUTUN", "OUTDP", "OUTDN", "DN", "DP", "VBP"]


def test_limits_are_the_papers():
    assert bench.V_OD_TARGET == VOD_MIN and bench.CMERR_LIMIT == CMERR_MAX


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from asdrvck.build import build
    from asdrvck.pex import extract
    b = tmp_path_factory.mktemp("lvds_c")
    for c in ("lvds_c", "bias"):
        build(CELLS / f"{c}.py", b)
    for c in ("lvds_c", "bias"):
        r = subprocess.run([sys.executable, "-m", "asdrvck.schematic", "--build-dir", str(b), c], cwd=ROOT,
                           capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
    extract("lvds_c", "magic", b)
    return b


def test_pad_cell_lef(built):
    """four 80 um slots, CLASS PAD, one kit-position pad pin per output in slots 0..3, the pins of the views"""
    text = (built / "lvds_c.lef").read_text()
    assert "CLASS PAD OUTPUT ;" in text and "SITE sg13g2_ioSite ;" in text
    assert f"SIZE {4 * template.WIDTH:g} BY {template.HEIGHT:g} ;" in text
    pins = [ln.split()[1] for ln in text.splitlines() if ln.strip().startswith("PIN ")]
    assert pins == PINS
    x1, y1, x2, y2 = template.PAD_PIN_BOX
    for slot, net in enumerate(("OUTUP", "OUTUN", "OUTDP", "OUTDN")):
        block = text[text.index(f"PIN {net}"):text.index(f"END {net}")]
        rects = [tuple(float(v) for v in ln.split()[1:5]) for ln in block.splitlines() if ln.strip().startswith("RECT")]
        assert any(abs(r[1] - y1) < 1e-6 and abs(r[3] - y2) < 1e-6 and slot * template.WIDTH + x1 - 1e-6 <= r[0]
                   and r[2] <= slot * template.WIDTH + x2 + 1e-6 for r in rects), (net, rects)


def _op(built, kind, lvds_c_text=None, tmp=None):
    if kind == "magic":
        nets = {"bias": built / "bias.sch.spice", "lvds_c": bench.netlist(built, "lvds_c")}
    else:
        nets = {"bias": built / "bias.sch.spice", "lvds_c": built / "lvds_c.sch.spice"}
        if lvds_c_text is not None:
            p = tmp / "lvds_c.broken.spice"
            p.write_text(lvds_c_text)
            nets["lvds_c"] = p
    return bench.op(built, "mos_tt", 3.3, nets)


@pytest.mark.parametrize("kind", ["sch", "magic"])
def test_operating_point_in_the_papers_limits(built, kind):
    r = _op(built, kind)
    assert r["vod_u"] >= VOD_MIN and r["vod_d"] >= VOD_MIN, r
    assert r["err_u"] <= CMERR_MAX and r["err_d"] <= CMERR_MAX, r
    assert r["eta"] >= ETA_MIN, r


@pytest.mark.parametrize("old,new,port", [
    ("XMSF VDDIO VCMD MIDD VSSIO", "XMSF VDDIO VSSIO MIDD VSSIO", "err_d"),     # down-side loop opened
    ("XR1 VDDIO VRU VSSIO", "XR1 VSSIO VRU VSSIO", "err_u"),                    # wrong up-side reference
])
def test_broken_copies_fail(built, tmp_path, old, new, port):
    text = (built / "lvds_c.sch.spice").read_text()
    assert text.count(old) == 1
    r = _op(built, "sch", text.replace(old, new), tmp_path)
    assert r[port] > CMERR_MAX, r
