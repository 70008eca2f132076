"""lshift sizing study: a parametrised lshift netlist with lumped wiring capacitances in the Measure 7 bench.

Runs sim/proof_lshift.spice (the bench of asdrvck.proof, with the kit's LevelUp beside it) on a netlist written
here instead of the built one, so sizes, topology and per-node wiring C can be varied without drawing a layout:

    .venv/bin/python sim/lshift_sizing.py --corner tt                       # the drawn sizes, no wiring C
    .venv/bin/python sim/lshift_sizing.py --cx 24 --cy 16 --co 34 --cinb 26 # + the Magic-extracted node C
    .venv/bin/python sim/lshift_sizing.py --topo direct --wpd 8 --wld 0.5 --ngld 1 --won 1.5 --wop 1.5 \
        --ngo 1 --wpi 4.75 --wni 2.75 --cx 7 --co 8 --cinb 6 --corner ss
    ... --split      # energy per transition per VDDIO stage (latch / buffers / outputs) and VDD, 10 and 50 fF

Topologies: `buffered` (the drawn cell: latch -> hv buffer inverter -> output inverter, per side) and `direct`
(latch node straight into the output inverter: OUT = not XB, OUTB = not X, as the kit's LevelUp). Widths are
totals (um), ng the finger count. Wiring C (fF, to VSSIO): cx on X and XB, cy on Y and YB, co on OUT and OUTB,
cinb on INB. Prints the PROOF lines (d1/d2 ours at 10/50 fF, d3/d4 the kit) and the Measure 7 verdict.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from asdrvck import proof  # noqa: E402

# the corners of asdrvck.proof's lshift bench (mos, VDDIO, temperature): nominal, the two combined extremes (named
# ss / ff here), and one factor at a time
CORNERS = {"tt": ("tt", 3.3, 27), "ss": ("ss", 2.97, 125), "ff": ("ff", 3.63, -40),
           "mos_ss": ("ss", 3.3, 27), "mos_ff": ("ff", 3.3, 27), "mos_sf": ("sf", 3.3, 27), "mos_fs": ("fs", 3.3, 27),
           "vio_2.97": ("tt", 2.97, 27), "vio_3.63": ("tt", 3.63, 27), "temp_m40": ("tt", 3.3, -40),
           "temp_125": ("tt", 3.3, 125)}


def dev(name, d, g, s, b, model, w, l, ng):
    return f"XM{name} {d} {g} {s} {b} {model} w={w:.4g}u l={l:g}u ng={ng} m=1"


def netlist(a, split=False) -> str:
    hn, hp = "sg13_hv_nmos", "sg13_hv_pmos"
    vl, vb = ("VL", "VB") if split else ("VDDIO", "VDDIO")
    L = [f".subckt lshift VDDIO VSSIO VDD VSS IN OUT OUTB{' VL VB' if split else ''}",
         dev("PI", "INB", "IN", "VDD", "VDD", "sg13_lv_pmos", a.wpi, 0.13, 2),
         dev("NI", "INB", "IN", "VSS", "VSSIO", "sg13_lv_nmos", a.wni, 0.13, 2),
         dev("N1", "XB", "IN", "VSSIO", "VSSIO", hn, a.wpd, 0.45, a.ngpd),
         dev("N2", "X", "INB", "VSSIO", "VSSIO", hn, a.wpd, 0.45, a.ngpd),
         dev("P1", "XB", "X", vl, vl, hp, a.wld, a.lld, a.ngld),
         dev("P2", "X", "XB", vl, vl, hp, a.wld, a.lld, a.ngld)]
    if a.topo == "buffered":
        L += [dev("N3", "Y", "X", "VSSIO", "VSSIO", hn, a.wbn, 0.45, 2), dev("P3", "Y", "X", vb, vb, hp, a.wbp, 0.4, 2),
              dev("N4", "YB", "XB", "VSSIO", "VSSIO", hn, a.wbn, 0.45, 2),
              dev("P4", "YB", "XB", vb, vb, hp, a.wbp, 0.4, 2),
              f"CY Y VSSIO {a.cy}f", f"CYB YB VSSIO {a.cy}f"]
        go, gob = "Y", "YB"
    else:
        go, gob = "XB", "X"
    L += [dev("NO", "OUT", go, "VSSIO", "VSSIO", hn, a.won, 0.45, a.ngo),
          dev("PO", "OUT", go, "VDDIO", "VDDIO", hp, a.wop, 0.4, a.ngo),
          dev("NB", "OUTB", gob, "VSSIO", "VSSIO", hn, a.won, 0.45, a.ngo),
          dev("PB", "OUTB", gob, "VDDIO", "VDDIO", hp, a.wop, 0.4, a.ngo),
          f"CX X VSSIO {a.cx}f", f"CXB XB VSSIO {a.cx}f", f"CO OUT VSSIO {a.co}f", f"COB OUTB VSSIO {a.co}f",
          f"CINB INB VSSIO {a.cinb}f", ".ends"]
    return "\n".join(L) + "\n"


SPLIT = """* lshift stage energies: separate VDDIO sources for the latch loads (VL), the buffers (VB), the output stage (VO)
.include setup.inc
.options klu
VIN IN 0 PULSE(0 {vd} 1n 50p 50p 1.95n 4n)
VO VIO 0 {vio}
VL VL 0 {vio}
VB VB 0 {vio}
VD VDL 0 {vd}
X1 VIO 0 VDL 0 IN OUT OUTB VL VB lshift
C1 OUT 0 @CL@f
C2 OUTB 0 @CL@f
.control
tran 2p 9n
foreach s VO VL VB VD
  meas tran q INTEG i($s) FROM=4.9n TO=8.9n
  echo "SPLIT $s $&q"
end
.endc
.end
"""


def run(a) -> str:
    m, vio, temp = CORNERS[a.corner]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    out = []
    with tempfile.TemporaryDirectory(prefix="lshift_sizing_") as d:
        d = Path(d)
        shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", d / ".spiceinit")
        setup = (f".lib cornerMOShv.lib mos_{m}\n.lib cornerMOSlv.lib mos_{m}\n.lib cornerRES.lib res_typ\n"
                 f".lib cornerCAP.lib cap_typ\n.temp {temp}\n.param vio={vio} vd={proof.VD_NOM}\n"
                 f".csparam vio={vio} vd={proof.VD_NOM}\n.include dut.spice\n")
        (d / "setup.inc").write_text(setup)
        (d / "kit_levelup.spice").write_text(proof.kit_levelup())
        if a.split:
            (d / "dut.spice").write_text(netlist(a, split=True))
            for cl in (10, 50):
                (d / "split.spice").write_text(SPLIT.replace("@CL@", str(cl)))
                log = subprocess.run(["ngspice", "-b", "split.spice"], cwd=d, capture_output=True, text=True,
                                     env=env).stdout
                q = {k.upper(): -float(v) for k, v in re.findall(r"^SPLIT (\S+) (\S+)", log, re.M)}
                if len(q) < 4:
                    raise RuntimeError("split bench failed:\n" + log[-2000:])
                e = {"outputs": q["VO"] * vio / 2, "latch": q["VL"] * vio / 2, "buffers": q["VB"] * vio / 2,
                     "VDD (lv inverter)": q["VD"] * proof.VD_NOM / 2}
                out.append(f"{cl} fF, pJ per transition: " + ", ".join(f"{k} {v * 1e12:.3f}" for k, v in e.items())
                           + f", sum {sum(e.values()) * 1e12:.3f}")
            return "\n".join(out)
        (d / "dut.spice").write_text(netlist(a))
        shutil.copy(ROOT / "sim/proof_lshift.spice", d / "proof_lshift.spice")
        log = subprocess.run(["ngspice", "-b", "proof_lshift.spice"], cwd=d, capture_output=True, text=True,
                             env=env).stdout
    v = {k: float(x) for k, x in re.findall(r"^PROOF (\S+) (\S+)", log, re.M)}
    for k in sorted(v):
        out.append(f"PROOF {k} {v[k]:.4g}")
    for lab, o, kt in (("10 fF", "1", "3"), ("50 fF", "2", "4")):
        d_o, d_k = max(v[f"tr_d{o}"], v[f"tf_d{o}"]), max(v[f"tr_d{kt}"], v[f"tf_d{kt}"])
        e_o, e_k = v[f"e_d{o}"], v[f"e_d{kt}"]
        out.append(f"{a.corner} {lab}: delay {d_o * 1e9:.3f} ns (band <= kit {d_k * 1e9:.3f}: "
                   f"{'in' if d_o <= d_k else 'OUT'}), energy {e_o * 1e12:.3f} pJ (band <= 2 x kit "
                   f"{2 * e_k * 1e12:.3f}: {'in' if e_o <= 2 * e_k else 'OUT'})")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--topo", choices=("buffered", "direct"), default="buffered")
    ap.add_argument("--corner", choices=list(CORNERS), default="tt")
    # defaults: the drawn cell (cells/lshift.py, 2026-12-16)
    for k, v in dict(wpi=3.0, wni=2.0, wpd=16.0, wld=2.0, lld=0.6, wbn=2.0, wbp=3.0, won=4.0, wop=8.0,
                     cx=0.0, cy=0.0, co=0.0, cinb=0.0).items():
        ap.add_argument(f"--{k}", type=float, default=v)
    for k in ("ngpd", "ngld", "ngo"):
        ap.add_argument(f"--{k}", type=int, default=2)
    ap.add_argument("--split", action="store_true", help="energy per VDDIO stage instead of the Measure 7 bench")
    print(run(ap.parse_args(argv)))


if __name__ == "__main__":
    main()
