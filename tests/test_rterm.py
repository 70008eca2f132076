"""The series terminations after extraction: Magic R+C netlist of each rterm cell, sim/rterm_r.spice at res_typ.

Band: DP->PADP and DN->PADN each R_TERM_OHM +/- 5 % (cells/_rterm.py: 50 ohm minus the lane's R_out at the pad,
3.17 ohm measured on the extracted vm_driver, so ~46.8 ohm). Reason: the lane must present 50 ohm +/- 5 % (issue 11's
acceptance) = driver output resistance + termination; the 5 % band is the lane's tolerance applied to the
termination alone. PADP/PADN are the pad-edge pins (y 0), where vm_driver's bond-pad slot meets the trunks.
A damaged copy (rterm_rppd drawn for 30 ohm, from a derived cell file in tmp) must fall out of the band.
"""
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import ROOT, pdk

def _r_term() -> float:
    sys.path.insert(0, str(ROOT / "cells"))
    try:
        import _rterm
        return _rterm.R_TERM_OHM
    finally:
        sys.path.remove(str(ROOT / "cells"))


R_NOM, TOL = _r_term(), 0.05
BAND = (R_NOM * (1 - TOL), R_NOM * (1 + TOL))
CELLS = ("rterm_rppd", "rterm_rsil")

pytestmark = pytest.mark.skipif(shutil.which("magic") is None or shutil.which("ngspice") is None,
                                reason="magic and ngspice are needed")


def build_and_extract(cell_file: Path, build_dir: Path) -> Path:
    from asdrvck.pex import extract
    r = subprocess.run([str(Path(sys.executable).parent / "asdrvck"), "build", str(cell_file), "-o", str(build_dir)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    # subcell labels stripped: with them Magic ties the generator's terminal labels to the pin and leaves the
    # head wiring out (measured 45.0 with vs 48.0 ohm without on the same rterm_rppd; asdrvck.pex.extract)
    return extract(cell_file.stem, "magic", build_dir, top_labels_only=True)


def bench(build_dir: Path, corner: str = "res_typ") -> dict:
    """sim/rterm_r.spice run inside build_dir (its includes made relative to build_dir), at `corner`. {cell: (R DP->PADP, R DN->PADN)}"""
    text = (ROOT / "sim" / "rterm_r.spice").read_text()
    assert ".lib cornerRES.lib res_typ" in text
    deck = build_dir / f"rterm_r_{corner}.spice"
    assert ".include ../build/pex/" in text
    deck.write_text(text.replace(".lib cornerRES.lib res_typ", f".lib cornerRES.lib {corner}")
                    .replace(".include ../build/pex/", ".include pex/"))     # the deck runs inside build_dir
    shutil.copy(pdk() / "libs.tech" / "ngspice" / ".spiceinit", build_dir / ".spiceinit")
    import os
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk().parent))
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=build_dir, capture_output=True, text=True, env=env,
                       timeout=120)
    out = {}
    for ln in r.stdout.splitlines():
        t = ln.split()
        if t[:1] == ["RESULT"]:
            out[t[1]] = (float(t[3]) / 1e-3, float(t[5]) / 1e-3)     # V at 1 mA -> ohm
    assert set(out) == set(CELLS), r.stdout[-2000:] + r.stderr[-2000:]
    return out


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    b = tmp_path_factory.mktemp("rterm")
    with ThreadPoolExecutor(2) as ex:
        list(ex.map(lambda c: build_and_extract(ROOT / "cells" / f"{c}.py", b), CELLS))
    return b


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_termination_in_band(extracted, cell):
    rp, rn = bench(extracted)[cell]
    for name, r in (("DP->PADP", rp), ("DN->PADN", rn)):
        assert BAND[0] <= r <= BAND[1], f"{cell} {name} {r:.2f} ohm outside {BAND[0]:.2f}..{BAND[1]:.2f}"


def damaged(work: Path, good: Path) -> tuple:
    """R DP->PADP, DN->PADN at res_typ of rterm_rppd drawn for 30 ohm (derived cell file in `work`)."""
    src = (ROOT / "cells" / "rterm_rppd.py").read_text()
    import re
    cells = work / "cells"
    cells.mkdir(parents=True)
    # derived cell: same file, resistor drawn for 30 ohm; template and _rterm from the project's cells/
    (cells / "rterm_rppd.py").write_text(f"import sys\nsys.path.append({str(ROOT / 'cells')!r})\n"
                                         + re.sub(r"^R_OHM = .*$", "R_OHM = 30.0", src, count=1, flags=re.M))
    b = work / "build"
    build_and_extract(cells / "rterm_rppd.py", b)
    # the bench includes both cells: the good rsil netlist beside the damaged rppd
    (b / "pex" / "rterm_rsil").mkdir(parents=True)
    shutil.copy(good / "pex" / "rterm_rsil" / "rterm_rsil.magic_rc.spice", b / "pex" / "rterm_rsil")
    return bench(b)["rterm_rppd"]


def test_shortened_resistor_falls_out(extracted, tmp_path):
    rp, rn = damaged(tmp_path, extracted)
    assert rp < BAND[0] and rn < BAND[0], (rp, rn)


def proof_table(build_dir: Path) -> str:
    """The 'Termination' table of reports/proof.md: `python tests/test_rterm.py [build_dir]`."""
    import time
    build_dir.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    with ThreadPoolExecutor(2) as ex:
        list(ex.map(lambda c: build_and_extract(ROOT / "cells" / f"{c}.py", build_dir), CELLS))
    res = {corner: bench(build_dir, corner) for corner in ("res_typ", "res_bcs", "res_wcs")}
    import importlib
    sys.path.insert(0, str(ROOT / "cells"))
    r_out = importlib.import_module("_rterm").R_OUT_LANE
    rows = [f"| cell | side | res_typ | res_bcs | res_wcs | + R_out {r_out:g} at res_typ | in {R_NOM:g} ohm +/- 5 % at res_typ |",
            "|---|---|---|---|---|---|---|"]
    for cell in CELLS:
        for i, side in enumerate(("DP->PADP", "DN->PADN")):
            v = [res[c][cell][i] for c in ("res_typ", "res_bcs", "res_wcs")]
            rows.append(f"| {cell} | {side} | {v[0]:.2f} | {v[1]:.2f} | {v[2]:.2f} | {v[0] + r_out:.2f} | "
                        f"{'yes' if BAND[0] <= v[0] <= BAND[1] else 'NO'} |")
    d = build_dir / "damaged"
    shutil.rmtree(d, ignore_errors=True)
    rp, rn = damaged(d, build_dir)
    rows.append(f"| rterm_rppd drawn for 30 ohm (damaged copy) | DP->PADP / DN->PADN | {rp:.2f} / {rn:.2f} | | | | "
                f"{'yes' if BAND[0] <= rp <= BAND[1] else 'NO'} |")
    return "\n".join(rows) + f"\n\n({time.time() - t0:.0f} s: build, Magic R+C extraction, ngspice at three corners)\n"


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "tests"))
    print(proof_table(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "rterm_proof"))
